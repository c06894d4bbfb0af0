/* Written by afring.cell.liberty */
library (afring_katto_tt) {
  comment : "afring characterise, ngspice runs of the kit netlist with the compact model at tt";
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_voltage : 1.2;
  nom_temperature : 25;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  operating_conditions (afring_katto_tt) {
    process : 1;
    voltage : 1.2;
    temperature : 25;
  }
  default_operating_conditions : afring_katto_tt;
  lu_table_template (delay_8x10) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (mpw_constraint_1) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186");
  }
  lu_table_template (constraint_1x1) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186");
    index_2 ("0.0186");
  }
  lu_table_template (delay_7x9) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (delay_7x8) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (sg13g2_inv_1) {
    area : 5.4432;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0037403473;
      rise_capacitance : 0.0037405797;
      fall_capacitance : 0.0037401148;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_8x10) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.019524041, 0.027916958, 0.036037718, 0.051932449, 0.083284199, 0.12670189, 0.19835818, 0.31823702, 0.5179678, 0.85081037", \
                  "0.032064559, 0.043968549, 0.052451701, 0.068293911, 0.099745946, 0.14328633, 0.21505511, 0.33502049, 0.53481107, 0.86769259", \
                  "0.03957216, 0.055825158, 0.067545456, 0.085161163, 0.11650232, 0.16003207, 0.23183289, 0.35184171, 0.55167054, 0.88458023", \
                  "0.049594703, 0.072351577, 0.089024444, 0.11422505, 0.15023939, 0.19362106, 0.26534532, 0.38534563, 0.5851959, 0.91813217", \
                  "0.062272291, 0.094052591, 0.11794254, 0.15467218, 0.20756417, 0.26115141, 0.33324327, 0.45301153, 0.65274084, 0.98562966", \
                  "0.076995987, 0.12102498, 0.15466205, 0.20747434, 0.28543929, 0.36529509, 0.46396086, 0.58967595, 0.78887542, 1.1213773", \
                  "0.091920818, 0.15212246, 0.19881598, 0.27318998, 0.3852809, 0.50316483, 0.65092646, 0.83526958, 1.0626352, 1.3941854", \
                  "0.1026889, 0.18388005, 0.2477489, 0.35064139, 0.50846047, 0.6772733, 0.89417752, 1.1701637, 1.512912, 1.9348758");
        }
        cell_fall (delay_8x10) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.017916238, 0.024677172, 0.031151392, 0.043790692, 0.068713212, 0.10323891, 0.16023096, 0.25558818, 0.41447075, 0.67924682", \
                  "0.030694296, 0.04119544, 0.048622948, 0.061257525, 0.086282735, 0.1209058, 0.17797671, 0.27339133, 0.43231234, 0.697113", \
                  "0.038763381, 0.053255907, 0.06363005, 0.079083165, 0.10407612, 0.13869056, 0.19578299, 0.29122384, 0.45016667, 0.71498304", \
                  "0.050084262, 0.070616114, 0.08555436, 0.10797304, 0.13961258, 0.174295, 0.23130116, 0.32671634, 0.48565868, 0.75048163", \
                  "0.065490187, 0.094654265, 0.1163266, 0.14939545, 0.1966026, 0.24388073, 0.30321832, 0.39834731, 0.55713629, 0.82188189", \
                  "0.085829084, 0.12682046, 0.15784861, 0.20611395, 0.2765473, 0.34806496, 0.43558111, 0.54311445, 0.70116989, 0.96544751", \
                  "0.11190363, 0.16886118, 0.212584, 0.28151367, 0.38442181, 0.4912861, 0.6241323, 0.78837394, 0.98846602, 1.2540673", \
                  "0.14493739, 0.2226567, 0.28333312, 0.38028946, 0.52709772, 0.68275775, 0.88032737, 1.1293337, 1.435888, 1.8091871");
        }
        rise_transition (delay_8x10) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.010789107, 0.021698395, 0.032775194, 0.054931105, 0.099248106, 0.16097558, 0.26306314, 0.4340081, 0.71891428, 1.1937572", \
                  "0.020271431, 0.027451144, 0.035761361, 0.055398034, 0.099248203, 0.16097581, 0.26306285, 0.43400793, 0.71891441, 1.1937573", \
                  "0.028004357, 0.037700398, 0.044753989, 0.060812269, 0.10003132, 0.16097617, 0.263063, 0.43400795, 0.71891444, 1.1937572", \
                  "0.040276408, 0.054072887, 0.064031823, 0.079323884, 0.11081555, 0.16410119, 0.26306302, 0.43400795, 0.71891443, 1.1937571", \
                  "0.059470457, 0.079707742, 0.094373838, 0.11642848, 0.14860883, 0.19031949, 0.27393063, 0.43433792, 0.71891442, 1.1937571", \
                  "0.090063963, 0.11915307, 0.14081029, 0.17388196, 0.22100616, 0.26919716, 0.33572684, 0.46721149, 0.72382355, 1.1937572", \
                  "0.13973425, 0.18131475, 0.2125919, 0.2609481, 0.33193663, 0.40378972, 0.49262892, 0.60700539, 0.81142704, 1.2187564", \
                  "0.22513805, 0.2818025, 0.32630369, 0.39651631, 0.49993411, 0.60804846, 0.74223892, 0.90852648, 1.1166646, 1.4349748");
        }
        fall_transition (delay_8x10) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.0080508256, 0.015974996, 0.024232836, 0.040752855, 0.073802784, 0.11983582, 0.19596814, 0.32344815, 0.53591686, 0.89003059", \
                  "0.016748631, 0.022257591, 0.027820082, 0.041684054, 0.073802547, 0.11983632, 0.19596817, 0.32344787, 0.53591665, 0.89003062", \
                  "0.024052611, 0.031740127, 0.037276954, 0.047836576, 0.075408399, 0.11983651, 0.19596764, 0.3234483, 0.53591688, 0.89003047", \
                  "0.035947259, 0.047249808, 0.055165419, 0.067017183, 0.08785762, 0.12490829, 0.19609871, 0.32344829, 0.53591688, 0.89003047", \
                  "0.055027946, 0.072107265, 0.084147997, 0.10183703, 0.12671978, 0.1544148, 0.21134598, 0.32551263, 0.53591688, 0.89003053", \
                  "0.085738531, 0.11135138, 0.12972629, 0.15704887, 0.1950546, 0.23269487, 0.27947995, 0.36661665, 0.54687422, 0.8900305", \
                  "0.13637434, 0.17382994, 0.20137115, 0.24310498, 0.30204482, 0.36040035, 0.43065081, 0.51719678, 0.649626, 0.93097019", \
                  "0.22355833, 0.27652768, 0.31675282, 0.37875301, 0.46866632, 0.55910508, 0.6689153, 0.80190743, 0.9630088, 1.1752008");
        }
      }
    }
  }
  cell (sg13g2_dfrbp_1) {
    area : 52.6176;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0037404401;
      rise_capacitance : 0.0037404315;
      fall_capacitance : 0.0037404487;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint_1) {
          index_1 ("0.0186");
          values ("0.10436475");
        }
        fall_constraint (mpw_constraint_1) {
          index_1 ("0.0186");
          values ("0.12786401");
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0017201611;
      rise_capacitance : 0.0017202442;
      fall_capacitance : 0.001720078;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_1x1) {
          index_1 ("0.0186");
          index_2 ("0.0186");
          values ("0.11919753");
        }
        fall_constraint (constraint_1x1) {
          index_1 ("0.0186");
          index_2 ("0.0186");
          values ("0.11800503");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_1x1) {
          index_1 ("0.0186");
          index_2 ("0.0186");
          values ("-0.045147077");
        }
        fall_constraint (constraint_1x1) {
          index_1 ("0.0186");
          index_2 ("0.0186");
          values ("-0.022921851");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0038130413;
      rise_capacitance : 0.0038130391;
      fall_capacitance : 0.0038130435;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_1x1) {
          index_1 ("0.0186");
          index_2 ("0.0186");
          values ("0.12824303");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_1x1) {
          index_1 ("0.0186");
          index_2 ("0.0186");
          values ("-0.10225");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_constraint_1) {
          index_1 ("0.0186");
          values ("0.098631104");
        }
      }
    }
    pin (Q) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.17867474, 0.1918854, 0.20681464, 0.23762475, 0.28082299, 0.35231868, 0.4720716, 0.6717148, 1.0045015", \
                  "0.21237412, 0.22558163, 0.24051288, 0.27131804, 0.31451725, 0.38601379, 0.50576709, 0.70541053, 1.0381976", \
                  "0.23935086, 0.25257242, 0.26749987, 0.29830332, 0.34149943, 0.41299516, 0.53274911, 0.73239313, 1.0651804", \
                  "0.27952715, 0.29274632, 0.307665, 0.3384589, 0.38164697, 0.45314024, 0.57289406, 0.7725385, 1.1053259", \
                  "0.3370376, 0.35026624, 0.36516916, 0.39594193, 0.43912101, 0.51061014, 0.63036227, 0.83000748, 1.1627956", \
                  "0.41823471, 0.43134116, 0.44617371, 0.47688112, 0.52003127, 0.59150573, 0.71125391, 0.91089863, 1.2436873", \
                  "0.53068461, 0.54316613, 0.55774564, 0.58825138, 0.63130383, 0.70272472, 0.82244378, 1.0220738, 1.3548554");
        }
        cell_fall (delay_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.15947419, 0.17301296, 0.18589082, 0.21097733, 0.24553435, 0.30249812, 0.39781537, 0.55657664, 0.82076125", \
                  "0.19334307, 0.20687606, 0.21975343, 0.24484115, 0.27939779, 0.33636317, 0.43168341, 0.59047765, 0.85477718", \
                  "0.21999397, 0.23352382, 0.24640239, 0.27149091, 0.30604847, 0.36301447, 0.45833678, 0.61715292, 0.88154534", \
                  "0.25856729, 0.27209634, 0.28497609, 0.31006592, 0.34462488, 0.4015903, 0.49691503, 0.65575599, 0.9202848", \
                  "0.31185627, 0.32539095, 0.33827007, 0.36336108, 0.39792271, 0.45488937, 0.55021548, 0.70907216, 0.97374405", \
                  "0.38211232, 0.39564387, 0.40852037, 0.43361328, 0.46817574, 0.52514513, 0.62047118, 0.77933271, 1.044083", \
                  "0.47265809, 0.48618268, 0.49905262, 0.52413874, 0.55870117, 0.61567156, 0.71100004, 0.86986313, 1.1346275");
        }
        rise_transition (delay_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.019039583, 0.037000825, 0.057936441, 0.10154035, 0.16294335, 0.26477234, 0.43554815, 0.72038019, 1.195201", \
                  "0.019029407, 0.037000933, 0.057936999, 0.10154362, 0.16294433, 0.2647746, 0.43554906, 0.72038159, 1.1952032", \
                  "0.01905815, 0.037007829, 0.057926527, 0.10154176, 0.16294282, 0.26477504, 0.43554856, 0.72038289, 1.1952047", \
                  "0.019095994, 0.037013508, 0.0579452, 0.10154447, 0.16294515, 0.2647742, 0.4355491, 0.72038248, 1.1952044", \
                  "0.019111646, 0.037032353, 0.057950905, 0.10154526, 0.16294716, 0.2647763, 0.43554936, 0.72038265, 1.1952045", \
                  "0.019323551, 0.037122908, 0.057985419, 0.1015638, 0.16295578, 0.26478096, 0.43555014, 0.72038224, 1.1952045", \
                  "0.020271385, 0.037527432, 0.058208283, 0.10165245, 0.16300499, 0.26480724, 0.43555948, 0.72038538, 1.195205");
        }
        fall_transition (delay_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.015239654, 0.03002617, 0.04559554, 0.077730644, 0.12326899, 0.19909961, 0.32642674, 0.53885596, 0.89295832", \
                  "0.01522944, 0.0300497, 0.045590319, 0.07773672, 0.12326679, 0.19909944, 0.32643771, 0.53886222, 0.89296181", \
                  "0.015226313, 0.030050546, 0.045593394, 0.077736264, 0.12326773, 0.19909993, 0.32643775, 0.53886238, 0.89296222", \
                  "0.015229299, 0.030029177, 0.045596001, 0.077731074, 0.12326733, 0.19909859, 0.32643579, 0.53886125, 0.89296163", \
                  "0.015234169, 0.030034194, 0.045597832, 0.0777295, 0.12327111, 0.19910155, 0.32643684, 0.53886173, 0.8929613", \
                  "0.015246722, 0.030043699, 0.045581073, 0.077736131, 0.12326748, 0.19910156, 0.32643875, 0.53885977, 0.89296132", \
                  "0.015211057, 0.029994446, 0.045561897, 0.077712083, 0.12325818, 0.19909654, 0.32643616, 0.53885495, 0.89295822");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (delay_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.23728958, 0.26147633, 0.28634864, 0.320851, 0.37778183, 0.47305144, 0.63179494, 0.89603148", \
                  "0.27046908, 0.29465496, 0.31952679, 0.35402941, 0.41095999, 0.5062315, 0.66499513, 0.92930992", \
                  "0.29917329, 0.32335921, 0.34823157, 0.38273345, 0.43966338, 0.53493592, 0.69371374, 0.95809218", \
                  "0.35672892, 0.38309443, 0.40817299, 0.44275829, 0.49979312, 0.59521368, 0.75415747, 1.0187407", \
                  "0.44825811, 0.47459184, 0.49967557, 0.53427164, 0.59132593, 0.68677834, 0.84578757, 1.110572", \
                  "0.57481172, 0.60105751, 0.62613783, 0.66074203, 0.71781493, 0.81330018, 0.97237148, 1.2373454", \
                  "0.74441089, 0.77049732, 0.79555803, 0.83015804, 0.88723389, 0.98273731, 1.1418496, 1.4069394");
        }
        fall_transition (delay_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.017879752, 0.046655061, 0.078431416, 0.12374739, 0.19938633, 0.32655863, 0.53888944, 0.892968", \
                  "0.017873677, 0.046653629, 0.078428854, 0.12374742, 0.19938637, 0.32655842, 0.53889222, 0.89296975", \
                  "0.017862457, 0.046650569, 0.078427251, 0.12374708, 0.19938619, 0.32655804, 0.53889203, 0.89296946", \
                  "0.017886365, 0.046656961, 0.078436581, 0.1237471, 0.1993861, 0.32655888, 0.53889209, 0.89296969", \
                  "0.017866082, 0.046655641, 0.078437913, 0.12374933, 0.19938604, 0.32655655, 0.53889066, 0.89296892", \
                  "0.017962278, 0.046689875, 0.078454549, 0.12375868, 0.19939208, 0.32656093, 0.53888836, 0.89296858", \
                  "0.018043932, 0.046730104, 0.07847233, 0.12377291, 0.199399, 0.32656264, 0.53889252, 0.89296892");
        }
      }
    }
    pin (Q_N) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "IQN";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.1231814, 0.15029536, 0.1711936, 0.20628295, 0.25088488, 0.32293119, 0.44299516, 0.64284956, 0.97578036", \
                  "0.15706106, 0.18416186, 0.20505136, 0.24012706, 0.28471967, 0.35676429, 0.47683072, 0.67668739, 1.0096199", \
                  "0.18370942, 0.21081253, 0.23169808, 0.26676526, 0.31135123, 0.383393, 0.50346118, 0.70332204, 1.0362598", \
                  "0.22227041, 0.24938812, 0.27027322, 0.3053276, 0.34990664, 0.42194539, 0.54201521, 0.74188089, 1.0748247", \
                  "0.27555124, 0.30267999, 0.32356767, 0.35864003, 0.40322486, 0.47526235, 0.59532887, 0.79520048, 1.1281519", \
                  "0.34586513, 0.37290805, 0.39377751, 0.42885364, 0.4734503, 0.54549121, 0.66556594, 0.86544338, 1.1984007", \
                  "0.43652939, 0.463393, 0.48414145, 0.51912347, 0.56369587, 0.63572944, 0.75579674, 0.95567328, 1.2886407");
        }
        cell_fall (delay_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.13597004, 0.16879419, 0.19221881, 0.22728917, 0.26722246, 0.32710036, 0.42353358, 0.58274651, 0.84768595", \
                  "0.16965286, 0.20247998, 0.22591454, 0.26100231, 0.30094556, 0.36082947, 0.45726486, 0.6164786, 0.88141793", \
                  "0.19665133, 0.22942435, 0.25285223, 0.28795754, 0.32791519, 0.38781062, 0.48425434, 0.64347297, 0.9084151", \
                  "0.23680605, 0.26952831, 0.29297433, 0.32811773, 0.36810379, 0.4280214, 0.52448071, 0.68370944, 0.9486583", \
                  "0.29430775, 0.32693018, 0.35035019, 0.38551884, 0.42554706, 0.48550858, 0.58201166, 0.7412648, 1.0062254", \
                  "0.3749681, 0.40789061, 0.43140975, 0.46666651, 0.50675364, 0.56677307, 0.66330733, 0.82258289, 1.0875677", \
                  "0.48469078, 0.51981651, 0.54406907, 0.57982389, 0.62013924, 0.68030809, 0.77692649, 0.9362419, 1.2012406");
        }
        rise_transition (delay_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.024666586, 0.049078455, 0.069852725, 0.10975407, 0.16751203, 0.26707393, 0.4371247, 0.72188252, 1.1967066", \
                  "0.024645852, 0.049044283, 0.069829285, 0.10973995, 0.16750679, 0.26707186, 0.43713636, 0.72188944, 1.1967105", \
                  "0.024635795, 0.049037091, 0.069824475, 0.10973994, 0.16751002, 0.2670732, 0.43713631, 0.72188953, 1.1967113", \
                  "0.024643796, 0.049050968, 0.069831129, 0.10974266, 0.16750767, 0.26707537, 0.43713585, 0.72188922, 1.1967107", \
                  "0.024639982, 0.049085014, 0.069876476, 0.10979134, 0.16755025, 0.26708434, 0.43713034, 0.72188335, 1.1967108", \
                  "0.02457203, 0.049035632, 0.069871447, 0.10981649, 0.16757977, 0.26710592, 0.43713924, 0.7218832, 1.196707", \
                  "0.024605157, 0.048833647, 0.06962411, 0.10963531, 0.16749545, 0.26707054, 0.43711298, 0.721861, 1.1966977");
        }
        fall_transition (delay_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.031539375, 0.056080553, 0.07315864, 0.10154058, 0.14099315, 0.21048469, 0.33316671, 0.54329231, 0.89676102", \
                  "0.031595969, 0.056140921, 0.073204223, 0.10156351, 0.14100519, 0.21049244, 0.33316956, 0.54329369, 0.89676425", \
                  "0.031583186, 0.056171871, 0.073249189, 0.10159111, 0.14101912, 0.21049313, 0.3331714, 0.54329461, 0.89676482", \
                  "0.031744345, 0.056350113, 0.073420893, 0.10170855, 0.14107, 0.210513, 0.33317707, 0.54329633, 0.89676622", \
                  "0.032074737, 0.056585567, 0.07361442, 0.10184303, 0.14115417, 0.21057846, 0.33322394, 0.54332521, 0.89677342", \
                  "0.033841799, 0.05772011, 0.074436478, 0.10232927, 0.14142448, 0.21070457, 0.33327661, 0.5433443, 0.89679116", \
                  "0.039766604, 0.062170736, 0.07780119, 0.10442821, 0.14265821, 0.21138942, 0.33362321, 0.54349165, 0.89684778");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : preset;
        timing_sense : negative_unate;
        cell_rise (delay_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.19298297, 0.25211031, 0.2907368, 0.33737097, 0.41041268, 0.53082453, 0.73084418, 1.0638904", \
                  "0.22631829, 0.28528821, 0.32391305, 0.37054885, 0.44359437, 0.56400967, 0.7640311, 1.0970755", \
                  "0.26004203, 0.31398842, 0.35260931, 0.39924615, 0.47229698, 0.59271748, 0.79274157, 1.1257863", \
                  "0.32092155, 0.36745972, 0.40175623, 0.44617719, 0.51829075, 0.6384788, 0.83845632, 1.1715082", \
                  "0.41220845, 0.45897798, 0.49328346, 0.53769607, 0.60983738, 0.73008457, 0.93013701, 1.2632695", \
                  "0.53826445, 0.58556314, 0.61993055, 0.66436309, 0.73651249, 0.85678475, 1.0568707, 1.3901051", \
                  "0.70702156, 0.75524972, 0.78971011, 0.83414301, 0.90628647, 1.0265946, 1.2267715, 1.5600669");
        }
        rise_transition (delay_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.035396027, 0.082046119, 0.11991721, 0.17513707, 0.27231784, 0.44066707, 0.72475101, 1.199448", \
                  "0.035390512, 0.082044926, 0.11992091, 0.17513723, 0.27231802, 0.44066671, 0.72475481, 1.1994504", \
                  "0.035388026, 0.082046438, 0.11993033, 0.17514198, 0.27231996, 0.4406664, 0.7247547, 1.1994504", \
                  "0.035477853, 0.082092043, 0.11995973, 0.17515752, 0.27232539, 0.44066902, 0.72475519, 1.199451", \
                  "0.035606211, 0.08218071, 0.12000094, 0.17513977, 0.27228732, 0.44063896, 0.72475328, 1.1994515", \
                  "0.036044974, 0.082444667, 0.12018263, 0.1752526, 0.27230875, 0.44055926, 0.72462096, 1.1993567", \
                  "0.036967498, 0.082886594, 0.12044794, 0.17539465, 0.27237936, 0.44061575, 0.72464241, 1.1992731");
        }
      }
    }
  }
}
