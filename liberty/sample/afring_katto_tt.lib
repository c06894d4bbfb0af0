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
  lu_table_template (delay_14x9) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0576, 0.0966, 0.1356, 0.174, 0.252, 0.3294, 0.4854, 0.6408, 0.9516, 1.263, 1.5744, 1.8852, 2.5074");
    index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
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
  lu_table_template (delay_13x9) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0576, 0.0966, 0.1356, 0.174, 0.252, 0.3294, 0.4854, 0.6408, 0.9516, 1.263, 1.8852, 2.5074");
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
      capacitance : 0.0037403712;
      rise_capacitance : 0.0037406034;
      fall_capacitance : 0.003740139;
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
        cell_rise (delay_14x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1356, 0.174, 0.252, 0.3294, 0.4854, 0.6408, 0.9516, 1.263, 1.5744, 1.8852, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.019524069, 0.036037772, 0.051932506, 0.083284259, 0.12670195, 0.19835823, 0.31823708, 0.51796785, 0.85081042", \
                  "0.032064671, 0.052451746, 0.068293965, 0.09974601, 0.1432864, 0.21505518, 0.33502055, 0.53481113, 0.86769264", \
                  "0.039572387, 0.067545531, 0.085161216, 0.11650238, 0.16003213, 0.23183295, 0.35184177, 0.5516706, 0.88458028", \
                  "0.0451522, 0.079329449, 0.10100744, 0.13344911, 0.17690852, 0.24868715, 0.36870524, 0.56855303, 0.90148076", \
                  "0.049595035, 0.089024593, 0.11422514, 0.15023944, 0.19362112, 0.26534537, 0.38534568, 0.58519595, 0.91813222", \
                  "0.056740349, 0.1050789, 0.13651142, 0.18154376, 0.22776426, 0.29934353, 0.41924917, 0.61906149, 0.95198928", \
                  "0.062272737, 0.1179428, 0.15467235, 0.20756427, 0.26115147, 0.33324332, 0.45301158, 0.6527409, 0.98562971", \
                  "0.070726122, 0.13848677, 0.1840808, 0.25058561, 0.31824061, 0.40176063, 0.5213487, 0.72082381, 1.0535574", \
                  "0.076996856, 0.15466241, 0.20747463, 0.28543948, 0.36529521, 0.46396092, 0.589676, 0.78887547, 1.1213773", \
                  "0.085896453, 0.17967391, 0.24427478, 0.34103439, 0.4416059, 0.56664459, 0.72218348, 0.92548299, 1.2574251", \
                  "0.091921629, 0.19881647, 0.27319037, 0.3852812, 0.50316505, 0.65092661, 0.83526967, 1.0626353, 1.3941854", \
                  "0.096161593, 0.21429599, 0.29701378, 0.42239563, 0.55518638, 0.72298081, 0.9332533, 1.1926392, 1.5312639", \
                  "0.099168049, 0.22719878, 0.3172871, 0.45451094, 0.60044396, 0.78615646, 1.0200621, 1.3090587, 1.6682289", \
                  "0.10269, 0.24774956, 0.35064192, 0.50846088, 0.67727363, 0.89417777, 1.1701638, 1.5129121, 1.9348758");
        }
        cell_fall (delay_14x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1356, 0.174, 0.252, 0.3294, 0.4854, 0.6408, 0.9516, 1.263, 1.5744, 1.8852, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.017916286, 0.031151473, 0.043790781, 0.068713306, 0.10323901, 0.16023106, 0.25558828, 0.41447085, 0.67924692", \
                  "0.030694375, 0.048623015, 0.0612576, 0.086282818, 0.12090588, 0.17797681, 0.27339142, 0.43231244, 0.6971131", \
                  "0.038763452, 0.063630135, 0.07908324, 0.1040762, 0.13869064, 0.19578308, 0.29122394, 0.45016676, 0.71498314", \
                  "0.044981142, 0.075573581, 0.094743701, 0.12204443, 0.15658431, 0.21365158, 0.30909125, 0.4680409, 0.73286455", \
                  "0.050084294, 0.085554449, 0.10797313, 0.13961266, 0.17429508, 0.23130124, 0.32671643, 0.48565877, 0.75048172", \
                  "0.058580627, 0.1024402, 0.13060508, 0.1705632, 0.21049301, 0.26730763, 0.36261127, 0.5215, 0.78629863", \
                  "0.065490186, 0.11632666, 0.14939554, 0.1966027, 0.24388081, 0.3032184, 0.39834739, 0.55713638, 0.82188198", \
                  "0.076763045, 0.13921598, 0.18057876, 0.24036212, 0.30062262, 0.37415534, 0.47069417, 0.6291652, 0.89372393", \
                  "0.085829042, 0.15784862, 0.206114, 0.27654739, 0.34806506, 0.4355812, 0.54311453, 0.70116997, 0.9654476", \
                  "0.10030086, 0.18804184, 0.24763963, 0.33580206, 0.42650223, 0.53834559, 0.67602144, 0.84583924, 1.1093425", \
                  "0.11190357, 0.21258399, 0.28151368, 0.38442185, 0.49128617, 0.62413239, 0.78837403, 0.9884661, 1.2540674", \
                  "0.1217156, 0.23350478, 0.31055555, 0.42621698, 0.5471872, 0.69861894, 0.8867847, 1.1164506, 1.3992696", \
                  "0.13028228, 0.25184966, 0.33615362, 0.46312478, 0.59672454, 0.76486687, 0.97486837, 1.2318409, 1.5441766", \
                  "0.14493733, 0.28333308, 0.38028944, 0.52709772, 0.68275778, 0.88032744, 1.1293338, 1.4358881, 1.8091872");
        }
        rise_transition (delay_14x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1356, 0.174, 0.252, 0.3294, 0.4854, 0.6408, 0.9516, 1.263, 1.5744, 1.8852, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.010789146, 0.032775264, 0.054931177, 0.099248175, 0.16097564, 0.26306321, 0.43400817, 0.71891434, 1.1937573", \
                  "0.020271295, 0.035761322, 0.055398073, 0.099248272, 0.16097588, 0.26306291, 0.43400799, 0.71891447, 1.1937573", \
                  "0.02800425, 0.044753881, 0.060812218, 0.10003135, 0.16097624, 0.26306306, 0.43400801, 0.7189145, 1.1937572", \
                  "0.034562966, 0.055063206, 0.069338491, 0.1043046, 0.16136371, 0.26306331, 0.43400817, 0.7189143, 1.1937573", \
                  "0.040276308, 0.064031695, 0.079323765, 0.11081549, 0.1641012, 0.26306308, 0.43400801, 0.71891449, 1.1937572", \
                  "0.05047104, 0.080216989, 0.099073816, 0.12823339, 0.17498828, 0.26575433, 0.43400791, 0.71891451, 1.1937573", \
                  "0.059470357, 0.094373723, 0.11642835, 0.14860871, 0.1903194, 0.27393061, 0.43433797, 0.71891448, 1.1937572", \
                  "0.075671172, 0.11920679, 0.14713413, 0.18708216, 0.22869022, 0.30071809, 0.44540863, 0.71891444, 1.1937572", \
                  "0.090063434, 0.14081018, 0.17388184, 0.22100604, 0.26919703, 0.33572673, 0.46721144, 0.72382357, 1.1937573", \
                  "0.11598526, 0.17874614, 0.22027047, 0.28024114, 0.34078262, 0.41658807, 0.529858, 0.75746225, 1.1964524", \
                  "0.13973415, 0.21259179, 0.26094799, 0.33193651, 0.40378959, 0.49262879, 0.60700526, 0.81142696, 1.2187564", \
                  "0.16215971, 0.24364108, 0.29806005, 0.37853018, 0.4607529, 0.56188512, 0.68931601, 0.87822038, 1.2575957", \
                  "0.18368278, 0.27253893, 0.33264343, 0.42143628, 0.51308492, 0.62582727, 0.76667145, 0.95327676, 1.30832", \
                  "0.22513785, 0.32630359, 0.3965162, 0.49993399, 0.60804835, 0.74223879, 0.90852634, 1.1166645, 1.4349747");
        }
        fall_transition (delay_14x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1356, 0.174, 0.252, 0.3294, 0.4854, 0.6408, 0.9516, 1.263, 1.5744, 1.8852, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.0080508825, 0.024232882, 0.0407529, 0.073802829, 0.11983587, 0.19596818, 0.32344819, 0.5359169, 0.89003063", \
                  "0.016748839, 0.027820149, 0.041684103, 0.073802592, 0.11983637, 0.19596823, 0.32344792, 0.53591669, 0.89003067", \
                  "0.024052944, 0.037277061, 0.047836645, 0.075408449, 0.11983655, 0.19596769, 0.32344834, 0.53591693, 0.89003052", \
                  "0.030370446, 0.04671329, 0.056984633, 0.08058612, 0.1211212, 0.19596809, 0.32344819, 0.53591687, 0.89003067", \
                  "0.035947687, 0.055165641, 0.06701731, 0.087857691, 0.12490834, 0.19609876, 0.32344834, 0.53591693, 0.89003052", \
                  "0.046051878, 0.070545636, 0.085429538, 0.10665669, 0.13756262, 0.20117871, 0.32344825, 0.53591685, 0.89003062", \
                  "0.055028469, 0.084148341, 0.10183728, 0.12671992, 0.15441488, 0.21134604, 0.32551268, 0.53591692, 0.89003058", \
                  "0.071187667, 0.10834931, 0.13117884, 0.16289705, 0.19468083, 0.24150456, 0.34109935, 0.5369143, 0.89003064", \
                  "0.085739193, 0.12972672, 0.15704923, 0.19505486, 0.23269505, 0.27948005, 0.36661672, 0.54687426, 0.89003054", \
                  "0.11212368, 0.1675825, 0.20262256, 0.25182872, 0.3002971, 0.35910527, 0.43564559, 0.58874354, 0.89948325", \
                  "0.13637526, 0.2013717, 0.24310544, 0.30204519, 0.36040066, 0.43065102, 0.5171969, 0.64962608, 0.93097025", \
                  "0.15928804, 0.23258406, 0.28018137, 0.34783877, 0.41519599, 0.49622264, 0.59513221, 0.72269533, 0.97773825", \
                  "0.18127155, 0.26191127, 0.31470494, 0.39036583, 0.46596598, 0.5571438, 0.66783743, 0.80360207, 1.0355948", \
                  "0.22355963, 0.31675355, 0.3787536, 0.4686668, 0.55910548, 0.66891563, 0.80190768, 0.96300895, 1.1752009");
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
      capacitance : 0.0037404636;
      rise_capacitance : 0.003740455;
      fall_capacitance : 0.0037404723;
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
      capacitance : 0.0017201675;
      rise_capacitance : 0.0017202506;
      fall_capacitance : 0.0017200844;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_1x1) {
          index_1 ("0.0186");
          index_2 ("0.0186");
          values ("0.11919731");
        }
        fall_constraint (constraint_1x1) {
          index_1 ("0.0186");
          index_2 ("0.0186");
          values ("0.11800497");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_1x1) {
          index_1 ("0.0186");
          index_2 ("0.0186");
          values ("-0.045147324");
        }
        fall_constraint (constraint_1x1) {
          index_1 ("0.0186");
          index_2 ("0.0186");
          values ("-0.022922836");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0038130647;
      rise_capacitance : 0.0038130625;
      fall_capacitance : 0.0038130669;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_1x1) {
          index_1 ("0.0186");
          index_2 ("0.0186");
          values ("0.12824365");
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
        cell_rise (delay_13x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1356, 0.174, 0.252, 0.3294, 0.4854, 0.6408, 0.9516, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.178676, 0.19188659, 0.2068158, 0.23762591, 0.28082416, 0.35231985, 0.47207277, 0.67171598, 1.0045027", \
                  "0.19588031, 0.20908903, 0.22402086, 0.25482605, 0.29802614, 0.36952255, 0.48927572, 0.68891926, 1.0217065", \
                  "0.21237541, 0.22558285, 0.24051407, 0.27131922, 0.31451867, 0.38601499, 0.5057683, 0.70541172, 1.0381988", \
                  "0.2268172, 0.24002818, 0.25495992, 0.28576417, 0.32896205, 0.40045811, 0.5202113, 0.71985495, 1.0526422", \
                  "0.23935223, 0.25257371, 0.26750112, 0.29830458, 0.34150069, 0.41299636, 0.5327504, 0.73239438, 1.0651817", \
                  "0.26117738, 0.27439313, 0.28931542, 0.32011435, 0.36330529, 0.43479981, 0.55455395, 0.75419845, 1.0869856", \
                  "0.27952864, 0.29274773, 0.3076664, 0.3384603, 0.38164838, 0.4531418, 0.57289547, 0.77253993, 1.1053273", \
                  "0.31074372, 0.32397411, 0.33888778, 0.3696693, 0.41285532, 0.48434566, 0.60409862, 0.80374324, 1.1365312", \
                  "0.33703926, 0.35026784, 0.36517074, 0.39594351, 0.43912286, 0.51061181, 0.63036385, 0.83000914, 1.1627972", \
                  "0.38114178, 0.39433739, 0.40921542, 0.43995646, 0.48312427, 0.55460734, 0.67435794, 0.87400291, 1.2067923", \
                  "0.41823667, 0.43134302, 0.44617554, 0.47688297, 0.52003294, 0.59150751, 0.7112558, 0.91090049, 1.2436892", \
                  "0.47972291, 0.4925528, 0.50727305, 0.53788608, 0.58099466, 0.65244636, 0.77218267, 0.97182228, 1.3046086", \
                  "0.5306869, 0.54316835, 0.55774786, 0.5882536, 0.63130606, 0.70272715, 0.82244599, 1.0220761, 1.3548577");
        }
        cell_fall (delay_13x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1356, 0.174, 0.252, 0.3294, 0.4854, 0.6408, 0.9516, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.15947499, 0.17301374, 0.18589161, 0.21097813, 0.24553516, 0.30249892, 0.39781619, 0.55657744, 0.82076206", \
                  "0.17674536, 0.19027983, 0.20315676, 0.22824427, 0.26280059, 0.31976546, 0.4150843, 0.57386368, 0.83810849", \
                  "0.19334388, 0.20687684, 0.21975422, 0.24484194, 0.27939859, 0.33636397, 0.43168421, 0.59047845, 0.85477798", \
                  "0.20774393, 0.22127781, 0.23415523, 0.25924395, 0.29380115, 0.35076667, 0.44608801, 0.60489464, 0.86924323", \
                  "0.21999481, 0.23352463, 0.2464032, 0.27149173, 0.30604929, 0.3630153, 0.4583376, 0.61715374, 0.88154615", \
                  "0.24100712, 0.25453721, 0.26741661, 0.29250627, 0.32706468, 0.38403122, 0.47935473, 0.63818588, 0.90265395", \
                  "0.25856812, 0.27209716, 0.28497692, 0.31006676, 0.34462573, 0.40159115, 0.49691588, 0.65575685, 0.92028565", \
                  "0.28784411, 0.30137864, 0.31425703, 0.33934865, 0.37390895, 0.43087592, 0.52620003, 0.68505244, 0.94966889", \
                  "0.31185708, 0.32539175, 0.33827087, 0.36336189, 0.39792352, 0.45489018, 0.55021629, 0.70907297, 0.97374487", \
                  "0.35069973, 0.36423331, 0.37711231, 0.40220342, 0.4367664, 0.49373464, 0.58906052, 0.74792066, 1.0126494", \
                  "0.38211305, 0.39564457, 0.40852109, 0.433614, 0.46817647, 0.52514585, 0.62047191, 0.77933344, 1.0440838", \
                  "0.43230863, 0.44583555, 0.45871064, 0.48379935, 0.51836309, 0.57533345, 0.67066064, 0.82952326, 1.0942854", \
                  "0.47265869, 0.48618326, 0.4990532, 0.52413934, 0.55870177, 0.61567216, 0.71100065, 0.86986373, 1.1346281");
        }
        rise_transition (delay_13x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1356, 0.174, 0.252, 0.3294, 0.4854, 0.6408, 0.9516, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.01903952, 0.037000789, 0.057936474, 0.10154042, 0.16294342, 0.26477242, 0.43554824, 0.72038023, 1.1952011", \
                  "0.019024243, 0.036998842, 0.057935712, 0.10154191, 0.16294332, 0.26477384, 0.43554845, 0.7203811, 1.1952021", \
                  "0.01902947, 0.037000948, 0.057937002, 0.10154367, 0.16294463, 0.26477468, 0.43554917, 0.72038161, 1.1952033", \
                  "0.019026763, 0.037000186, 0.057938236, 0.10154465, 0.16294513, 0.26477483, 0.43554923, 0.7203815, 1.195203", \
                  "0.019058105, 0.0370078, 0.057926506, 0.10154181, 0.16294288, 0.26477506, 0.43554866, 0.72038296, 1.1952048", \
                  "0.019065167, 0.037010879, 0.057941719, 0.10154372, 0.16294436, 0.26477311, 0.43554926, 0.72038229, 1.1952041", \
                  "0.019095856, 0.037013448, 0.057945243, 0.10154455, 0.16294524, 0.26477445, 0.43554918, 0.72038258, 1.1952044", \
                  "0.019092274, 0.037021399, 0.057948663, 0.1015451, 0.16294714, 0.26477656, 0.43554985, 0.72038323, 1.195205", \
                  "0.019111612, 0.037032324, 0.057950949, 0.10154534, 0.16294752, 0.26477645, 0.43554943, 0.72038277, 1.1952046", \
                  "0.019191654, 0.037067016, 0.057963944, 0.10155533, 0.1629514, 0.26477855, 0.43555028, 0.72038276, 1.1952049", \
                  "0.019323403, 0.037122839, 0.057985498, 0.10156384, 0.16295567, 0.26478096, 0.43555027, 0.72038234, 1.1952046", \
                  "0.019728015, 0.03730466, 0.058080292, 0.10160447, 0.16297906, 0.26479157, 0.43555523, 0.72038371, 1.1952047", \
                  "0.020271431, 0.037527356, 0.058208327, 0.10165254, 0.16300508, 0.2648075, 0.43555951, 0.72038546, 1.1952051");
        }
        fall_transition (delay_13x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1356, 0.174, 0.252, 0.3294, 0.4854, 0.6408, 0.9516, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.015239847, 0.030026178, 0.045595584, 0.077730735, 0.12326907, 0.19909968, 0.32642681, 0.53885604, 0.89295839", \
                  "0.015238804, 0.030049694, 0.045588831, 0.077737443, 0.12326647, 0.19909928, 0.32643785, 0.53885647, 0.89295859", \
                  "0.015229518, 0.030049765, 0.0455904, 0.077736797, 0.12326687, 0.19909952, 0.32643779, 0.53886229, 0.89296206", \
                  "0.015235293, 0.030047466, 0.045587152, 0.077736438, 0.12326594, 0.19909907, 0.3264377, 0.5388623, 0.89295868", \
                  "0.015226449, 0.030050603, 0.045593472, 0.077736339, 0.12326781, 0.19910001, 0.32643783, 0.53886245, 0.89296229", \
                  "0.015224257, 0.03004922, 0.045592876, 0.077735988, 0.12326788, 0.19910011, 0.32643785, 0.53886248, 0.89296225", \
                  "0.01522943, 0.030029275, 0.045596051, 0.077731163, 0.12326741, 0.19909867, 0.32643587, 0.53886132, 0.89296171", \
                  "0.015254448, 0.030037291, 0.045588263, 0.077735743, 0.12327114, 0.19910137, 0.32642765, 0.53885558, 0.89295863", \
                  "0.015234386, 0.030034209, 0.045597881, 0.077729565, 0.12327119, 0.19910163, 0.32643691, 0.53886181, 0.89296137", \
                  "0.015217464, 0.030041131, 0.045599236, 0.077731712, 0.12327244, 0.19910316, 0.32643789, 0.53886157, 0.89296161", \
                  "0.015246834, 0.030043777, 0.045581161, 0.077736212, 0.12326757, 0.19910164, 0.32643883, 0.53885936, 0.8929614", \
                  "0.015208469, 0.030033055, 0.045583267, 0.077725998, 0.12326757, 0.19910209, 0.32643847, 0.53886193, 0.89295836", \
                  "0.015211221, 0.02999454, 0.045561945, 0.07771217, 0.12325826, 0.19909662, 0.32643623, 0.53885502, 0.8929583");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (delay_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.23729028, 0.26147706, 0.28634936, 0.32085173, 0.37778256, 0.47305217, 0.63179567, 0.8960322", \
                  "0.2704698, 0.29465569, 0.31952753, 0.35403015, 0.41096073, 0.50623224, 0.66499588, 0.92931066", \
                  "0.29917405, 0.32335998, 0.34823235, 0.38273423, 0.43966417, 0.53493671, 0.69371452, 0.95809297", \
                  "0.3567302, 0.3830957, 0.40817428, 0.44275957, 0.49979441, 0.59521497, 0.75415876, 1.018742", \
                  "0.44825973, 0.47459346, 0.49967719, 0.53427327, 0.59132756, 0.68677997, 0.84578921, 1.1105736", \
                  "0.5748139, 0.60105972, 0.62614004, 0.66074425, 0.71781715, 0.81330241, 0.9723737, 1.2373476", \
                  "0.74441404, 0.77050049, 0.79556121, 0.83016122, 0.88723706, 0.98274048, 1.1418528, 1.4069426");
        }
        fall_transition (delay_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.017879854, 0.04665512, 0.078431489, 0.12374748, 0.19938642, 0.32655871, 0.53888952, 0.89296807", \
                  "0.017873763, 0.046653683, 0.078428924, 0.12374751, 0.19938645, 0.32655849, 0.5388923, 0.89296982", \
                  "0.017862524, 0.046650616, 0.078427345, 0.12374717, 0.19938628, 0.32655812, 0.5388921, 0.89296953", \
                  "0.017886507, 0.046657033, 0.078436659, 0.1237472, 0.19938619, 0.32655896, 0.53889216, 0.89296976", \
                  "0.017866098, 0.04665567, 0.078438003, 0.12374941, 0.19938611, 0.32655662, 0.53889074, 0.89296899", \
                  "0.017962394, 0.046689943, 0.078454621, 0.12375878, 0.19939217, 0.326561, 0.53888843, 0.89296866", \
                  "0.018043924, 0.046730136, 0.078472379, 0.123773, 0.19939908, 0.32656272, 0.5388926, 0.892969");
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
        cell_rise (delay_13x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1356, 0.174, 0.252, 0.3294, 0.4854, 0.6408, 0.9516, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.12318197, 0.15029578, 0.17119402, 0.20628338, 0.2508853, 0.3229316, 0.44299555, 0.64284998, 0.97578077", \
                  "0.14045682, 0.16756315, 0.18845733, 0.22354106, 0.26813923, 0.34018609, 0.46025133, 0.66010441, 0.99303596", \
                  "0.15706163, 0.18416227, 0.20505178, 0.24012748, 0.28472008, 0.3567647, 0.47683113, 0.6766878, 1.0096205", \
                  "0.17146349, 0.19856493, 0.21945127, 0.2545212, 0.29910988, 0.37115278, 0.49122018, 0.69107848, 1.0240137", \
                  "0.18371001, 0.21081297, 0.23169852, 0.26676572, 0.31135167, 0.38339343, 0.50346162, 0.70332248, 1.0362602", \
                  "0.20472541, 0.23182404, 0.2527058, 0.2877691, 0.33235181, 0.40439174, 0.52446077, 0.7243244, 1.0572655", \
                  "0.22227101, 0.24938858, 0.27027369, 0.30532808, 0.3499071, 0.42194585, 0.54201566, 0.74188134, 1.0748251", \
                  "0.25153932, 0.27867026, 0.29955625, 0.33462339, 0.37920536, 0.45123591, 0.571304, 0.77117414, 1.1041226", \
                  "0.2755518, 0.30268042, 0.3235681, 0.35864048, 0.40322529, 0.47526278, 0.5953293, 0.79520092, 1.1281524", \
                  "0.31441451, 0.34151134, 0.36239594, 0.39747475, 0.44206629, 0.51410534, 0.63417972, 0.83405148, 1.1670081", \
                  "0.3458656, 0.37290839, 0.39377786, 0.42885401, 0.47345066, 0.54549156, 0.66556631, 0.86544364, 1.1984011", \
                  "0.39614683, 0.42306821, 0.44388276, 0.47892792, 0.52352073, 0.59555894, 0.71563166, 0.91551173, 1.2484761", \
                  "0.43652974, 0.46339322, 0.48414168, 0.51912372, 0.56369611, 0.63572968, 0.75579697, 0.95567352, 1.2886409");
        }
        cell_fall (delay_13x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1356, 0.174, 0.252, 0.3294, 0.4854, 0.6408, 0.9516, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.13597099, 0.16879523, 0.19221992, 0.22729024, 0.26722345, 0.32710127, 0.42353444, 0.58274741, 0.84768678", \
                  "0.15316895, 0.18599697, 0.20942766, 0.24450555, 0.284442, 0.34432153, 0.44075472, 0.59996754, 0.86490644", \
                  "0.16965382, 0.20248105, 0.22591567, 0.2610034, 0.30094665, 0.3608304, 0.45726575, 0.61647963, 0.88141888", \
                  "0.18410144, 0.21690649, 0.24034018, 0.27543666, 0.31538801, 0.37527774, 0.47171688, 0.63093287, 0.89587363", \
                  "0.19665236, 0.22942549, 0.25285343, 0.2879587, 0.32791627, 0.38781156, 0.48425533, 0.64347393, 0.9084161", \
                  "0.21844792, 0.25120944, 0.27463331, 0.30974739, 0.34971772, 0.40962397, 0.50607553, 0.6652991, 0.9302446", \
                  "0.23680721, 0.26952959, 0.29297568, 0.32811903, 0.368105, 0.42802253, 0.52448192, 0.68371056, 0.94865942", \
                  "0.26803616, 0.30069193, 0.32411763, 0.35927355, 0.39928635, 0.45924401, 0.55572371, 0.71496221, 0.97991679", \
                  "0.2943091, 0.32693163, 0.3503517, 0.38552031, 0.42554847, 0.48550993, 0.58201292, 0.74126638, 1.0062266", \
                  "0.33824628, 0.37092388, 0.3943698, 0.42956884, 0.46962434, 0.52961553, 0.6261306, 0.78539622, 1.050379", \
                  "0.37496968, 0.40789231, 0.43141152, 0.46666824, 0.50675527, 0.56677466, 0.66330882, 0.82258445, 1.0875692", \
                  "0.43528209, 0.46911662, 0.49292762, 0.52838188, 0.56856434, 0.62865319, 0.72522749, 0.8845206, 1.14951", \
                  "0.48469274, 0.51981854, 0.54407121, 0.57982601, 0.62014128, 0.68031017, 0.7769284, 0.93624386, 1.2012426");
        }
        rise_transition (delay_13x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1356, 0.174, 0.252, 0.3294, 0.4854, 0.6408, 0.9516, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.024666545, 0.049078303, 0.069852685, 0.10975412, 0.16751208, 0.267074, 0.4371248, 0.72188263, 1.1967067", \
                  "0.024662329, 0.049060408, 0.06984304, 0.10974688, 0.16750827, 0.26707257, 0.43713652, 0.72188274, 1.1967073", \
                  "0.024645772, 0.049044131, 0.069829233, 0.10973998, 0.16750684, 0.26707194, 0.43713646, 0.72188955, 1.1967108", \
                  "0.024644756, 0.049038574, 0.069825928, 0.10974022, 0.16750637, 0.26707204, 0.43713639, 0.72188886, 1.1967073", \
                  "0.024635711, 0.049036938, 0.069824422, 0.10973998, 0.16751008, 0.26707328, 0.43713641, 0.72188964, 1.1967114", \
                  "0.024635508, 0.049028366, 0.069818893, 0.10974307, 0.16751386, 0.26707485, 0.43713674, 0.72188971, 1.1967114", \
                  "0.024643712, 0.049050817, 0.069831092, 0.1097427, 0.16750772, 0.26707544, 0.43713595, 0.72188933, 1.1967108", \
                  "0.024661848, 0.049072647, 0.06986548, 0.10977593, 0.16752874, 0.26707532, 0.43711865, 0.72188182, 1.1967071", \
                  "0.024639918, 0.049084882, 0.069876452, 0.10979139, 0.1675503, 0.26708441, 0.43713044, 0.72188346, 1.1967109", \
                  "0.024600014, 0.049075165, 0.069883486, 0.10981232, 0.1675749, 0.26710003, 0.43713459, 0.72188364, 1.1967067", \
                  "0.02457195, 0.049035505, 0.069871418, 0.10981654, 0.16757982, 0.26710599, 0.43713937, 0.72188302, 1.1967071", \
                  "0.02451349, 0.048911508, 0.069754757, 0.10975043, 0.16756291, 0.2670994, 0.43713107, 0.72188115, 1.1967053", \
                  "0.024605074, 0.048833523, 0.069624098, 0.10963537, 0.16749551, 0.26707062, 0.43711308, 0.72186111, 1.1966978");
        }
        fall_transition (delay_13x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1356, 0.174, 0.252, 0.3294, 0.4854, 0.6408, 0.9516, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.031539758, 0.0560809, 0.073158856, 0.10154062, 0.14099309, 0.21048464, 0.33316671, 0.54329241, 0.89676114", \
                  "0.031573351, 0.056110998, 0.0731766, 0.101546, 0.14099606, 0.21048793, 0.33316774, 0.54329314, 0.89676263", \
                  "0.031596309, 0.056141241, 0.07320442, 0.10156354, 0.14100527, 0.21049238, 0.33316956, 0.54329379, 0.89676446", \
                  "0.031599961, 0.056163471, 0.07322944, 0.10157988, 0.14101231, 0.2104951, 0.33317032, 0.54329395, 0.8967643", \
                  "0.031583496, 0.056172175, 0.073249418, 0.10159117, 0.14101906, 0.21049296, 0.33317145, 0.54329469, 0.89676495", \
                  "0.031704282, 0.056259715, 0.073314281, 0.10163236, 0.14103162, 0.21049923, 0.33317203, 0.54329445, 0.89676529", \
                  "0.031744668, 0.056350464, 0.073421115, 0.1017086, 0.14106994, 0.21051291, 0.33317714, 0.54329644, 0.89676635", \
                  "0.031870998, 0.056442373, 0.073502236, 0.10176707, 0.14113093, 0.21056143, 0.33321342, 0.54330624, 0.89676779", \
                  "0.032075137, 0.056585917, 0.073614647, 0.10184309, 0.14115431, 0.21057845, 0.33322392, 0.54332535, 0.89677357", \
                  "0.032799027, 0.057037937, 0.073928054, 0.10203143, 0.14125857, 0.2106201, 0.33323877, 0.54333408, 0.89678766", \
                  "0.033842102, 0.057720437, 0.074436745, 0.10232936, 0.14142437, 0.21070453, 0.33327661, 0.54334441, 0.89679129", \
                  "0.036626451, 0.059683218, 0.075890302, 0.10322127, 0.14194104, 0.21098913, 0.3334166, 0.54339335, 0.89680733", \
                  "0.039766782, 0.062171102, 0.077801473, 0.10442832, 0.14265817, 0.21138951, 0.3336232, 0.54349177, 0.89684795");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : preset;
        timing_sense : negative_unate;
        cell_rise (delay_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.19298343, 0.25211066, 0.29073715, 0.33737131, 0.410413, 0.53082485, 0.73084451, 1.0638908", \
                  "0.22631916, 0.28528857, 0.32391341, 0.3705492, 0.44359471, 0.56401001, 0.76403144, 1.0970758", \
                  "0.26004293, 0.31398882, 0.35260971, 0.39924654, 0.47229736, 0.59271786, 0.79274196, 1.1257867", \
                  "0.3209226, 0.36746064, 0.40175715, 0.4461781, 0.51829166, 0.6384797, 0.83845722, 1.1715091", \
                  "0.41220985, 0.45897924, 0.49328472, 0.53769731, 0.60983862, 0.7300858, 0.93013823, 1.2632708", \
                  "0.53826647, 0.58556498, 0.61993237, 0.6643649, 0.73651429, 0.85678655, 1.0568725, 1.3901069", \
                  "0.70702455, 0.7552525, 0.78971287, 0.83414575, 0.9062892, 1.0265974, 1.2267742, 1.5600697");
        }
        rise_transition (delay_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.035395913, 0.082046068, 0.11991724, 0.1751371, 0.27231792, 0.44066719, 0.72475117, 1.1994482", \
                  "0.035390393, 0.082044873, 0.11992095, 0.17513727, 0.2723181, 0.44066684, 0.72475497, 1.1994505", \
                  "0.035387926, 0.082046381, 0.11993037, 0.17514202, 0.27232004, 0.44066653, 0.72475486, 1.1994506", \
                  "0.035477748, 0.082091997, 0.11995976, 0.17515755, 0.27232547, 0.44066915, 0.72475535, 1.1994511", \
                  "0.035606094, 0.082180667, 0.12000099, 0.1751398, 0.2722874, 0.44063909, 0.72475343, 1.1994516", \
                  "0.036044855, 0.082444608, 0.12018265, 0.17525263, 0.27230882, 0.44055938, 0.72462111, 1.1993569", \
                  "0.036967356, 0.082886499, 0.12044797, 0.17539469, 0.27237944, 0.44061587, 0.72464256, 1.1992733");
        }
      }
    }
  }
}
