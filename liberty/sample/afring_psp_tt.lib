/* Written by afring.cell.liberty */
library (afring_psp_tt) {
  comment : "afring characterise, ngspice runs of the kit netlist with the PSP devices at tt";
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
  operating_conditions (afring_psp_tt) {
    process : 1;
    voltage : 1.2;
    temperature : 25;
  }
  default_operating_conditions : afring_psp_tt;
  lu_table_template (delay_10x11) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 1.263, 1.8852, 2.5074");
    index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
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
  lu_table_template (driver_waveform_template) {
    variable_1 : input_net_transition;
    variable_2 : normalized_voltage;
  }
  normalized_driver_waveform (driver_waveform_template) {
    driver_waveform_name : "afring_driver_rise";
    index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 1.263, 1.8852, 2.5074");
    index_2 ("0, 0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98, 1");
    values ("0, 0.0013102716, 0.003275679, 0.0054880646, 0.0085239529, 0.010785427, 0.012715783, 0.014600102, 0.016987817, 0.024236014, 0.027123953, 0.030740506, 0.034072367, 0.038320727, 0.041152968", \
            "0, 0.0040576153, 0.010144038, 0.016995297, 0.026396757, 0.033400031, 0.03937791, 0.04521322, 0.052607433, 0.075053462, 0.083996757, 0.095196404, 0.10551443, 0.11867064, 0.12744145", \
            "0, 0.006804959, 0.017012398, 0.028502529, 0.044269562, 0.056014635, 0.066040036, 0.075826338, 0.08822705, 0.12587091, 0.14086956, 0.1596523, 0.17695648, 0.19902055, 0.21372993", \
            "0, 0.01225738, 0.030643449, 0.051339959, 0.079740205, 0.10089593, 0.1189541, 0.1365816, 0.15891829, 0.226724, 0.2537402, 0.28757247, 0.31874149, 0.35848422, 0.38497937", \
            "0, 0.023204488, 0.058011219, 0.097191853, 0.15095646, 0.19100643, 0.22519242, 0.2585631, 0.30084876, 0.42921198, 0.48035646, 0.54440444, 0.60341062, 0.67864772, 0.72880578", \
            "0, 0.034172729, 0.085431823, 0.14313226, 0.22231019, 0.28129089, 0.33163583, 0.38078009, 0.44305323, 0.63209087, 0.70741019, 0.80173222, 0.8886293, 0.99942929, 1.0732959", \
            "0, 0.04514097, 0.11285243, 0.18907268, 0.29366393, 0.37157535, 0.43807925, 0.50299708, 0.5852577, 0.83496976, 0.93446393, 1.05906, 1.173848, 1.3202109, 1.4177861", \
            "0, 0.088971669, 0.22242917, 0.37265729, 0.5788039, 0.73236527, 0.86344271, 0.99139405, 1.1535276, 1.6457035, 1.8418039, 2.0873795, 2.3136236, 2.602101, 2.7944193", \
            "0, 0.13280237, 0.33200592, 0.5562419, 0.86394388, 1.0931552, 1.2888062, 1.479791, 1.7217975, 2.4564373, 2.7491439, 3.115699, 3.4533992, 3.8839911, 4.1710524", \
            "0, 0.17663307, 0.44158267, 0.73982651, 1.1490838, 1.4539451, 1.7141696, 1.968188, 2.2900673, 3.267171, 3.6564838, 4.1440185, 4.5931748, 5.1658813, 5.5476855");
  }
  normalized_driver_waveform (driver_waveform_template) {
    driver_waveform_name : "afring_driver_fall";
    index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 1.263, 1.8852, 2.5074");
    index_2 ("0, 0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98, 1");
    values ("0, 0.0014064796, 0.003516199, 0.0059392145, 0.0092976855, 0.011823656, 0.014017443, 0.016083456, 0.018251971, 0.022066313, 0.027897686, 0.031316372, 0.034126729, 0.037626588, 0.039959827", \
            "0, 0.0043555498, 0.010888874, 0.018392406, 0.028792833, 0.036615194, 0.043408855, 0.04980683, 0.056522232, 0.068334388, 0.086392833, 0.096979734, 0.10568277, 0.11652105, 0.12374656", \
            "0, 0.0073046199, 0.01826155, 0.030845598, 0.04828798, 0.061406732, 0.072800267, 0.083530205, 0.094792494, 0.11460246, 0.14488798, 0.1626431, 0.17723882, 0.19541551, 0.2075333", \
            "0, 0.01315739, 0.032893475, 0.055560393, 0.086978349, 0.1106084, 0.13113092, 0.15045813, 0.17074424, 0.2064268, 0.26097835, 0.29295961, 0.31925005, 0.35199066, 0.37381774", \
            "0, 0.0249083, 0.062270751, 0.10518157, 0.16465901, 0.20939314, 0.24824439, 0.28483281, 0.32323652, 0.39078728, 0.49405901, 0.55460285, 0.60437337, 0.66635474, 0.70767565", \
            "0, 0.036681896, 0.09170474, 0.15489854, 0.24248964, 0.30836859, 0.36558395, 0.4194669, 0.47602317, 0.57550368, 0.72758964, 0.8167512, 0.89004712, 0.98132569, 1.0421781", \
            "0, 0.048455491, 0.12113873, 0.20461552, 0.32032026, 0.40734403, 0.48292351, 0.55410099, 0.62880983, 0.76022007, 0.96112026, 1.0788995, 1.1757209, 1.2962966, 1.3766805", \
            "0, 0.095504503, 0.23876126, 0.40329182, 0.63134284, 0.80286441, 0.95182958, 1.0921185, 1.2393677, 1.4983738, 1.8943428, 2.1264827, 2.317315, 2.5549667, 2.7134012", \
            "0, 0.14255351, 0.35638379, 0.60196812, 0.94236542, 1.1983848, 1.4207357, 1.630136, 1.8499256, 2.2365276, 2.8275654, 3.1740659, 3.4589091, 3.8136368, 4.0501219", \
            "0, 0.18960253, 0.47400632, 0.80064443, 1.253388, 1.5939052, 1.8896417, 2.1681536, 2.4604834, 2.9746813, 3.760788, 4.221649, 4.6005033, 5.0723068, 5.3868425");
  }
  cell (sg13g2_inv_1) {
    area : 5.4432;
    driver_waveform_rise : "afring_driver_rise";
    driver_waveform_fall : "afring_driver_fall";
    cell_leakage_power : 60.09375;
    leakage_power () {
      when : "!A";
      value : 40.658766;
    }
    leakage_power () {
      when : "A";
      value : 79.528734;
    }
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
      capacitance : 0.0029256446;
      rise_capacitance : 0.0029868029;
      fall_capacitance : 0.0028644863;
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
        cell_rise (delay_10x11) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.021297599, 0.02574098, 0.029839154, 0.037860808, 0.053590367, 0.084665762, 0.12773089, 0.19882342, 0.31777029, 0.51595449, 0.84622391", \
                  "0.031943889, 0.040296119, 0.046856537, 0.057032749, 0.074130285, 0.10534512, 0.14853313, 0.21973126, 0.33875756, 0.53699673, 0.86730197", \
                  "0.037579224, 0.047792662, 0.056610549, 0.071356063, 0.092500848, 0.1261716, 0.16942852, 0.24068749, 0.35976779, 0.55804887, 0.8883836", \
                  "0.045437246, 0.058190586, 0.069165851, 0.088407299, 0.11971361, 0.16306591, 0.21068925, 0.28235792, 0.40151905, 0.59986, 0.93023951", \
                  "0.0552921, 0.071803223, 0.086180981, 0.11066054, 0.1513833, 0.2162143, 0.28104023, 0.36366188, 0.48540369, 0.6838805, 1.0143264", \
                  "0.062588652, 0.081224557, 0.097863182, 0.12681917, 0.17394453, 0.2501088, 0.33423026, 0.43444451, 0.56791982, 0.76806614, 1.0986145", \
                  "0.068724298, 0.088930629, 0.10711746, 0.13932056, 0.19255511, 0.27692383, 0.37266916, 0.4947806, 0.642993, 0.85212416, 1.1829053", \
                  "0.084243589, 0.11167038, 0.13491359, 0.17464801, 0.24352839, 0.35518907, 0.47917833, 0.65028752, 0.87949827, 1.1522177, 1.5171763", \
                  "0.093141613, 0.12591317, 0.15382616, 0.20105619, 0.27871957, 0.40891975, 0.55607752, 0.75433227, 1.0298549, 1.3890245, 1.8164468", \
                  "0.09879383, 0.13586635, 0.16756065, 0.22137784, 0.3078221, 0.45071367, 0.61622763, 0.83856338, 1.1461366, 1.5645087, 2.0785303");
        }
        cell_fall (delay_10x11) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.021119609, 0.024935362, 0.028322056, 0.03471895, 0.047227124, 0.071936931, 0.10619798, 0.16277165, 0.25744181, 0.41518828, 0.6780763", \
                  "0.035787546, 0.042898529, 0.048307529, 0.056907655, 0.071299309, 0.09661408, 0.13095084, 0.18758529, 0.28229925, 0.44007485, 0.70298148", \
                  "0.042057333, 0.053728675, 0.062344669, 0.074593665, 0.092388885, 0.12079555, 0.15580849, 0.21245912, 0.30719013, 0.46497982, 0.72789648", \
                  "0.049898447, 0.064641789, 0.077405825, 0.098844282, 0.12648572, 0.16296166, 0.20309713, 0.2619653, 0.35668064, 0.51446219, 0.77737633", \
                  "0.060596971, 0.078446222, 0.094576195, 0.12295696, 0.16947425, 0.23013641, 0.28466226, 0.3544268, 0.45617342, 0.61400473, 0.87684407", \
                  "0.06960918, 0.088844519, 0.10675282, 0.13912315, 0.19383954, 0.2781787, 0.35161703, 0.43620475, 0.54880706, 0.71393117, 0.97665035", \
                  "0.078009742, 0.098106822, 0.11704307, 0.15200076, 0.21255905, 0.30975425, 0.40650552, 0.50901257, 0.63483185, 0.81094914, 1.076577", \
                  "0.10223406, 0.12953696, 0.15250915, 0.19220111, 0.26516711, 0.39070118, 0.534714, 0.72238518, 0.92195049, 1.1525711, 1.4604259", \
                  "0.11940357, 0.15231881, 0.18017775, 0.22696218, 0.30523571, 0.44564468, 0.61309962, 0.84260175, 1.1343882, 1.439809, 1.8023385", \
                  "0.13310954, 0.17055462, 0.20238178, 0.25605734, 0.34157386, 0.49057918, 0.67384108, 0.93108621, 1.2812552, 1.6789253, 2.1112258");
        }
        rise_transition (delay_10x11) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.012190605, 0.017008571, 0.022272076, 0.033113075, 0.055474578, 0.10023257, 0.16257251, 0.26567269, 0.43831264, 0.7260451, 1.2055979", \
                  "0.023407085, 0.028713126, 0.032938077, 0.041093485, 0.058926647, 0.10097017, 0.16257185, 0.26567254, 0.43831255, 0.72604511, 1.2055979", \
                  "0.029239585, 0.03751653, 0.044046716, 0.053505044, 0.06999527, 0.10588735, 0.16422523, 0.26567236, 0.43831263, 0.72604511, 1.2055979", \
                  "0.038165207, 0.048582228, 0.05763755, 0.073079638, 0.094282147, 0.12762405, 0.17605896, 0.27008234, 0.43847859, 0.72604507, 1.2055979", \
                  "0.051491579, 0.06485475, 0.076480541, 0.096827941, 0.13026654, 0.17584956, 0.22325465, 0.30004472, 0.45104712, 0.72783292, 1.2055979", \
                  "0.062432672, 0.077842484, 0.091374566, 0.11483744, 0.15422998, 0.21509494, 0.27180309, 0.34878749, 0.48068063, 0.74001827, 1.2063887", \
                  "0.072414723, 0.089165682, 0.1041756, 0.13032365, 0.17410988, 0.24414923, 0.31514497, 0.39837752, 0.52508356, 0.76235417, 1.2143268", \
                  "0.10952964, 0.12864063, 0.14662844, 0.17976349, 0.23638241, 0.3278158, 0.4318973, 0.56736594, 0.7220141, 0.93571454, 1.3074326", \
                  "0.14241229, 0.16536781, 0.18467871, 0.22081613, 0.28563726, 0.3919748, 0.51361727, 0.67951102, 0.89126021, 1.1334343, 1.4859282", \
                  "0.17275014, 0.19900597, 0.22119508, 0.25914679, 0.32891207, 0.4473149, 0.58185885, 0.76862829, 1.0216351, 1.3171888, 1.6872178");
        }
        fall_transition (delay_10x11) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.0094325603, 0.012983737, 0.016778134, 0.024703551, 0.041104107, 0.074344151, 0.12064325, 0.19721594, 0.3254362, 0.53913649, 0.89530247", \
                  "0.021999052, 0.024539068, 0.026578025, 0.032210299, 0.045529433, 0.075925134, 0.12084019, 0.19721592, 0.32543643, 0.53913641, 0.89530254", \
                  "0.031931183, 0.037390499, 0.040706116, 0.045425409, 0.05547828, 0.081805083, 0.12386658, 0.19776407, 0.32543653, 0.53913623, 0.89530261", \
                  "0.04139687, 0.053583826, 0.06245539, 0.071987781, 0.082847032, 0.10211554, 0.13738866, 0.2049025, 0.32730437, 0.53913624, 0.89530261", \
                  "0.052778704, 0.069254683, 0.083889411, 0.10746871, 0.13387188, 0.15806268, 0.18294006, 0.23712216, 0.34485615, 0.54539922, 0.89530255", \
                  "0.062499589, 0.080477956, 0.097029104, 0.12643034, 0.17063088, 0.21126178, 0.24059901, 0.2829472, 0.37715179, 0.56274506, 0.90135986", \
                  "0.071838134, 0.090492776, 0.10816289, 0.14039135, 0.19360123, 0.25693093, 0.29659339, 0.33924729, 0.41956128, 0.58898726, 0.91446057", \
                  "0.10987121, 0.12821732, 0.14692291, 0.18387616, 0.25168311, 0.36438123, 0.47284756, 0.55829943, 0.63852512, 0.75812412, 1.0228981", \
                  "0.14462193, 0.16660292, 0.18486051, 0.22199571, 0.29503229, 0.42481026, 0.57246547, 0.73337903, 0.85894564, 0.98360109, 1.194615", \
                  "0.17671884, 0.20222969, 0.22333406, 0.25975136, 0.33426352, 0.47334705, 0.64113624, 0.85763272, 1.0516537, 1.2122892, 1.4028331");
        }
      }
    }
  }
  cell (sg13g2_dfrbp_1) {
    area : 52.6176;
    driver_waveform_rise : "afring_driver_rise";
    driver_waveform_fall : "afring_driver_fall";
    cell_leakage_power : 527.66283;
    leakage_power () {
      when : "!CLK&!D&!RESET_B&!Q&Q_N";
      value : 454.29357;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&!Q&Q_N";
      value : 481.8893;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&Q&!Q_N";
      value : 610.58366;
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&!Q&Q_N";
      value : 453.31944;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&!Q&Q_N";
      value : 592.90415;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&Q&!Q_N";
      value : 586.1048;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&!Q&Q_N";
      value : 453.52918;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&!Q&Q_N";
      value : 486.23177;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&Q&!Q_N";
      value : 594.24945;
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&!Q&Q_N";
      value : 452.55531;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&!Q&Q_N";
      value : 561.53092;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&Q&!Q_N";
      value : 604.76246;
    }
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
      capacitance : 0.0027639729;
      rise_capacitance : 0.0028184965;
      fall_capacitance : 0.0027094493;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint_1) {
          index_1 ("0.0186");
          values ("0.10661475");
        }
        fall_constraint (mpw_constraint_1) {
          index_1 ("0.0186");
          values ("0.12661401");
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0012050697;
      rise_capacitance : 0.0011795527;
      fall_capacitance : 0.0012305868;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_1x1) {
          index_1 ("0.0186");
          index_2 ("0.0186");
          values ("0.1184927");
        }
        fall_constraint (constraint_1x1) {
          index_1 ("0.0186");
          index_2 ("0.0186");
          values ("0.116974");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_1x1) {
          index_1 ("0.0186");
          index_2 ("0.0186");
          values ("-0.044336472");
        }
        fall_constraint (constraint_1x1) {
          index_1 ("0.0186");
          index_2 ("0.0186");
          values ("-0.020667058");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0036845221;
      rise_capacitance : 0.0036445006;
      fall_capacitance : 0.0037245436;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_1x1) {
          index_1 ("0.0186");
          index_2 ("0.0186");
          values ("0.12795741");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_1x1) {
          index_1 ("0.0186");
          index_2 ("0.0186");
          values ("-0.1015");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_constraint_1) {
          index_1 ("0.0186");
          values ("0.098381104");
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
          values ("0.18247337, 0.19551023, 0.21024516, 0.24077535, 0.28363866, 0.35458967, 0.47342687, 0.67153609, 1.0017579", \
                  "0.22529947, 0.23833294, 0.25306311, 0.28359283, 0.32645371, 0.39740535, 0.5162429, 0.71435243, 1.0445746", \
                  "0.25674603, 0.26979131, 0.28452339, 0.31504403, 0.3579015, 0.42885175, 0.54768895, 0.745799, 1.0760216", \
                  "0.29796459, 0.31103581, 0.32575628, 0.35625671, 0.39910326, 0.47004823, 0.58888679, 0.78699713, 1.1172203", \
                  "0.34365842, 0.35664629, 0.37131619, 0.40177386, 0.44459791, 0.51553517, 0.63436925, 0.83247923, 1.1627025", \
                  "0.40136536, 0.41414365, 0.42871431, 0.45909242, 0.50188323, 0.57280073, 0.69162674, 0.88973339, 1.2199545", \
                  "0.48558773, 0.49804867, 0.51248333, 0.54275328, 0.58549247, 0.65638053, 0.77519013, 0.97328793, 1.3035052");
        }
        cell_fall (delay_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.16248493, 0.17579267, 0.18849565, 0.21334237, 0.2476333, 0.30418727, 0.39882631, 0.55646909, 0.81881765", \
                  "0.20534131, 0.21864616, 0.23135062, 0.25619888, 0.29049003, 0.34704451, 0.44168797, 0.59936677, 0.86185256", \
                  "0.23615324, 0.24945755, 0.26216431, 0.28701292, 0.32130493, 0.37786098, 0.47250583, 0.63020607, 0.89279457", \
                  "0.2726403, 0.28594029, 0.29864665, 0.32349945, 0.35779358, 0.41434942, 0.50899597, 0.66671643, 0.92943875", \
                  "0.31082112, 0.32412634, 0.33682901, 0.3616819, 0.39597789, 0.45253499, 0.54718215, 0.70491201, 0.96774708", \
                  "0.35958068, 0.37288377, 0.38558752, 0.41043846, 0.44473444, 0.50129312, 0.59594136, 0.75367264, 1.0165484", \
                  "0.43443617, 0.44773757, 0.46043699, 0.48528547, 0.51958212, 0.57614203, 0.67079041, 0.82852273, 1.091402");
        }
        rise_transition (delay_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.019300792, 0.037256781, 0.058344777, 0.10241267, 0.16445964, 0.26732372, 0.4398043, 0.72746812, 1.2070015", \
                  "0.019288159, 0.037250901, 0.058357191, 0.10241851, 0.16446055, 0.26732584, 0.43980536, 0.72746842, 1.2070014", \
                  "0.01931269, 0.037269544, 0.058347845, 0.10241474, 0.1644601, 0.26732405, 0.43980513, 0.72746789, 1.2070016", \
                  "0.019351574, 0.037279886, 0.058364269, 0.10242155, 0.16446103, 0.26732594, 0.43980591, 0.72746823, 1.2070011", \
                  "0.019470392, 0.037334594, 0.058397552, 0.10243212, 0.1644656, 0.26733006, 0.43980699, 0.72746874, 1.2070018", \
                  "0.019790835, 0.037492721, 0.058467651, 0.10246106, 0.16448508, 0.26733594, 0.43981016, 0.72747013, 1.2070013", \
                  "0.020370443, 0.037745009, 0.058592703, 0.1025109, 0.16451318, 0.26735119, 0.43981573, 0.7274711, 1.2070018");
        }
        fall_transition (delay_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.015257835, 0.029975772, 0.045583682, 0.077935498, 0.12376214, 0.20006305, 0.328152, 0.54180971, 0.89796134", \
                  "0.015229714, 0.029981829, 0.045592475, 0.077934676, 0.12376608, 0.20006417, 0.32815068, 0.54180903, 0.89796184", \
                  "0.01526029, 0.029968951, 0.045589781, 0.077931634, 0.12376592, 0.20006345, 0.32815071, 0.5418095, 0.89796163", \
                  "0.015245185, 0.029985452, 0.045582638, 0.077937653, 0.12376692, 0.20006283, 0.32815187, 0.54180978, 0.89796161", \
                  "0.015257622, 0.029979083, 0.045578696, 0.077936543, 0.12376843, 0.20006617, 0.32815198, 0.54180972, 0.89796136", \
                  "0.015220232, 0.029971857, 0.045583532, 0.077929636, 0.12376589, 0.20006588, 0.32815208, 0.54180859, 0.89796157", \
                  "0.015225261, 0.029951103, 0.045561688, 0.077921073, 0.12375613, 0.20006282, 0.32815265, 0.5418096, 0.89796132");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (delay_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.23843253, 0.26220829, 0.28681027, 0.32102504, 0.37753491, 0.47212683, 0.62975409, 0.8921578", \
                  "0.27681377, 0.30058992, 0.32518985, 0.3594047, 0.41591488, 0.51050849, 0.66815426, 0.93063473", \
                  "0.30944458, 0.33541551, 0.36026005, 0.39458005, 0.45120007, 0.54593091, 0.70371469, 0.96632317", \
                  "0.36978662, 0.39574741, 0.42059739, 0.45492688, 0.5115605, 0.60631476, 0.76414973, 1.0269065", \
                  "0.44581423, 0.47171032, 0.49656414, 0.53090402, 0.5875581, 0.68234601, 0.84024638, 1.1031916", \
                  "0.54290661, 0.56871933, 0.59356103, 0.62789854, 0.68455638, 0.77935591, 0.93728953, 1.2003766", \
                  "0.67159545, 0.69726018, 0.72208168, 0.75640682, 0.81305739, 0.90785857, 1.0658088, 1.3289725");
        }
        fall_transition (delay_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.017937572, 0.046621253, 0.078579601, 0.12418565, 0.20031015, 0.3282554, 0.54183521, 0.8979678", \
                  "0.017915023, 0.046617737, 0.078577351, 0.12418658, 0.20030841, 0.32825507, 0.54183522, 0.89796786", \
                  "0.017926571, 0.046620493, 0.078578488, 0.12418593, 0.2003091, 0.32825528, 0.54183525, 0.89796772", \
                  "0.01794501, 0.046633534, 0.078581259, 0.12418918, 0.20030962, 0.32825454, 0.54183514, 0.89796784", \
                  "0.017948277, 0.046647597, 0.07858876, 0.12419598, 0.20031267, 0.32825549, 0.54183359, 0.89796736", \
                  "0.018025423, 0.046657828, 0.078599969, 0.12419785, 0.20031624, 0.32825764, 0.54183536, 0.89796739", \
                  "0.018054422, 0.046683666, 0.078611193, 0.12420806, 0.2003193, 0.32825675, 0.54183488, 0.89796778");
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
          values ("0.12621871, 0.15289682, 0.17346296, 0.20822223, 0.25252456, 0.32408348, 0.44327199, 0.64161464, 0.97199294", \
                  "0.16908882, 0.19575618, 0.21631335, 0.25105566, 0.29534743, 0.36690087, 0.4860926, 0.68443963, 1.0148229", \
                  "0.1998964, 0.22657433, 0.24712939, 0.28186028, 0.32614297, 0.39769232, 0.51688529, 0.71523739, 1.0456267", \
                  "0.23635711, 0.26305409, 0.28361298, 0.31834625, 0.36262635, 0.43417437, 0.55336995, 0.75173096, 1.082129", \
                  "0.27457969, 0.30122274, 0.32176979, 0.35651529, 0.40080967, 0.47236059, 0.59155913, 0.78992266, 1.1203253", \
                  "0.32341237, 0.34995887, 0.37046947, 0.40519359, 0.44949145, 0.52104398, 0.64024042, 0.83860612, 1.1690107", \
                  "0.39831616, 0.42478889, 0.44524558, 0.4799266, 0.5242134, 0.59576461, 0.71495739, 0.91331782, 1.2437201");
        }
        cell_fall (delay_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.14004806, 0.17235869, 0.19529608, 0.2297423, 0.26914896, 0.32846035, 0.42416336, 0.58224091, 0.8452945", \
                  "0.18286225, 0.21515415, 0.23809612, 0.27256571, 0.31198763, 0.37130883, 0.46701655, 0.62509672, 0.88815202", \
                  "0.2143159, 0.24655741, 0.26950338, 0.3039962, 0.34344002, 0.40277875, 0.49849871, 0.65658634, 0.91964618", \
                  "0.25557872, 0.28766853, 0.31059862, 0.34512606, 0.38461287, 0.44398996, 0.53974451, 0.69785218, 0.9609243", \
                  "0.30085762, 0.33322356, 0.35622626, 0.39083072, 0.43036943, 0.48979858, 0.58558254, 0.7437134, 1.0067994", \
                  "0.35756532, 0.39074207, 0.41401074, 0.44879039, 0.48840984, 0.54790026, 0.64372446, 0.80186867, 1.0649662", \
                  "0.44024675, 0.47475059, 0.49848934, 0.53359164, 0.57335948, 0.63294461, 0.72882025, 0.88700032, 1.1501291");
        }
        rise_transition (delay_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.024714988, 0.048961683, 0.069873498, 0.11036411, 0.16892474, 0.26959523, 0.44136354, 0.72893848, 1.2084675", \
                  "0.024673386, 0.048925797, 0.069843695, 0.11034846, 0.16892296, 0.26959389, 0.44136377, 0.72893753, 1.2084678", \
                  "0.024685681, 0.048928742, 0.069839531, 0.11035007, 0.16892452, 0.26959402, 0.44136365, 0.72893807, 1.2084678", \
                  "0.024682636, 0.048970082, 0.069893982, 0.11038576, 0.16894502, 0.26959819, 0.44136104, 0.72893638, 1.2084677", \
                  "0.024620381, 0.04893857, 0.069895175, 0.11041843, 0.16898414, 0.26961765, 0.44136045, 0.72893249, 1.2084652", \
                  "0.024539966, 0.048840741, 0.069813938, 0.1103794, 0.16897689, 0.26962135, 0.44135899, 0.72892659, 1.2084612", \
                  "0.024576779, 0.04875722, 0.069708348, 0.11030409, 0.16894126, 0.26961055, 0.44134715, 0.72890842, 1.2084428");
        }
        fall_transition (delay_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.031434198, 0.05552108, 0.072376379, 0.100778, 0.14057141, 0.21072474, 0.33437609, 0.54586376, 0.90141776", \
                  "0.031498602, 0.055595891, 0.072443208, 0.10081013, 0.14058539, 0.21073095, 0.33438057, 0.54586404, 0.9014184", \
                  "0.031535419, 0.055679598, 0.072533294, 0.1008777, 0.14061635, 0.2107407, 0.33438171, 0.54586536, 0.90141836", \
                  "0.031754123, 0.055891757, 0.07271805, 0.10099821, 0.14067939, 0.21077629, 0.33440305, 0.54587565, 0.90142136", \
                  "0.033040216, 0.056697331, 0.073297382, 0.10134185, 0.14088022, 0.21089169, 0.33446975, 0.54590785, 0.90143819", \
                  "0.035258692, 0.058328994, 0.074503313, 0.10205593, 0.14128994, 0.21111655, 0.33458586, 0.54595955, 0.90146249", \
                  "0.038159533, 0.060805902, 0.076433175, 0.10328858, 0.14202235, 0.21153031, 0.3348104, 0.54608635, 0.90154835");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : preset;
        timing_sense : negative_unate;
        cell_rise (delay_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.19404238, 0.25244572, 0.29057596, 0.33675471, 0.40923809, 0.52877145, 0.72729014, 1.0577876", \
                  "0.23565517, 0.29082316, 0.32895096, 0.37513225, 0.4476221, 0.56716094, 0.76568125, 1.0961775", \
                  "0.2736904, 0.319519, 0.35640817, 0.40259064, 0.47508625, 0.5946319, 0.79315628, 1.1236537", \
                  "0.3339261, 0.37982809, 0.4138356, 0.45796125, 0.52959408, 0.64892476, 0.84741531, 1.1779415", \
                  "0.40957941, 0.45587123, 0.48991571, 0.5340478, 0.60569222, 0.7250605, 0.92361194, 1.254223", \
                  "0.50623744, 0.5529977, 0.58708838, 0.63123117, 0.70289053, 0.82228934, 1.0208604, 1.3514947", \
                  "0.63422715, 0.68174006, 0.715891, 0.76002222, 0.83166199, 0.95107277, 1.1497087, 1.4804222");
        }
        rise_transition (delay_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.035535145, 0.081890769, 0.12009974, 0.17605627, 0.27445373, 0.44464296, 0.73159909, 1.2110038", \
                  "0.035527667, 0.081886213, 0.12010081, 0.1760566, 0.27445487, 0.44464377, 0.73159881, 1.2110039", \
                  "0.035554816, 0.081904155, 0.12011544, 0.17606436, 0.27445705, 0.44464417, 0.73159906, 1.2110039", \
                  "0.03566193, 0.081974288, 0.12014206, 0.17606732, 0.27445206, 0.44464384, 0.73159956, 1.2110045", \
                  "0.035848702, 0.082103341, 0.12021516, 0.17607081, 0.27439687, 0.44455926, 0.73153834, 1.2109777", \
                  "0.036209334, 0.082302134, 0.12036566, 0.17618365, 0.27447329, 0.44457743, 0.73147221, 1.210865", \
                  "0.036859105, 0.082602292, 0.12052713, 0.17625173, 0.2744895, 0.44459568, 0.73151733, 1.2108803");
        }
      }
    }
  }
}
