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
      capacitance : 0.0037490169;
      rise_capacitance : 0.0037490631;
      fall_capacitance : 0.0037489707;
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
          values ("0.019406003, 0.035774154, 0.051545494, 0.0826548, 0.12573776, 0.19684152, 0.31579512, 0.51398364, 0.84425581", \
                  "0.03184141, 0.052200008, 0.06794735, 0.099175876, 0.14238902, 0.21361056, 0.33265401, 0.53090451, 0.86121689", \
                  "0.039319584, 0.067127964, 0.084762033, 0.11593894, 0.15917288, 0.23044383, 0.34954128, 0.54783619, 0.87818056", \
                  "0.044872754, 0.07881226, 0.1004264, 0.13284063, 0.17605345, 0.24733361, 0.36645863, 0.56478371, 0.89515263", \
                  "0.049287879, 0.08844385, 0.11351141, 0.14953983, 0.19273758, 0.26400749, 0.3831412, 0.58148395, 0.91187057", \
                  "0.056369479, 0.10440947, 0.13562325, 0.1804851, 0.22672881, 0.297976, 0.41709442, 0.61544547, 0.94585062", \
                  "0.061863708, 0.11720818, 0.15367293, 0.20625813, 0.25979244, 0.33176532, 0.45085749, 0.64919227, 0.97959698", \
                  "0.070283959, 0.13763164, 0.18292586, 0.24896138, 0.31627938, 0.39982026, 0.51904488, 0.71732219, 1.0476865", \
                  "0.076551853, 0.15366037, 0.20619116, 0.28360688, 0.36294492, 0.46129716, 0.58703542, 0.78530056, 1.1155992", \
                  "0.085520262, 0.17844738, 0.24271886, 0.33890587, 0.43876033, 0.56303563, 0.71824309, 0.9214065, 1.2516177", \
                  "0.091669431, 0.1974804, 0.27133161, 0.38289556, 0.49998183, 0.64671343, 0.83016655, 1.0576643, 1.3880566", \
                  "0.096067153, 0.21290041, 0.2949718, 0.41973149, 0.5517255, 0.71832857, 0.92730933, 1.1861297, 1.5245329", \
                  "0.099256413, 0.22578605, 0.31511905, 0.4515374, 0.59672386, 0.78115276, 1.0134754, 1.3013125, 1.6606566", \
                  "0.10320337, 0.24639946, 0.3483143, 0.50494448, 0.67300259, 0.88859513, 1.1626247, 1.5033269, 1.9245612");
        }
        cell_fall (delay_14x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1356, 0.174, 0.252, 0.3294, 0.4854, 0.6408, 0.9516, 1.263, 1.5744, 1.8852, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.01805112, 0.031203327, 0.043750005, 0.068491618, 0.10276933, 0.1593544, 0.25403196, 0.41178311, 0.67467408", \
                  "0.030659809, 0.048482664, 0.061066931, 0.085940544, 0.1203279, 0.17700048, 0.27174052, 0.4295331, 0.69245041", \
                  "0.038745313, 0.063213398, 0.078639512, 0.10357422, 0.13798283, 0.19469431, 0.28947166, 0.44729295, 0.71023005", \
                  "0.044993856, 0.075058861, 0.094014094, 0.12134095, 0.15572053, 0.21243462, 0.30722811, 0.46506658, 0.72801727", \
                  "0.050113884, 0.085010446, 0.10708825, 0.13860282, 0.1732513, 0.2299428, 0.32473466, 0.48257974, 0.74553815", \
                  "0.058629424, 0.10190561, 0.12958457, 0.16903282, 0.20899061, 0.26561343, 0.36036051, 0.51819186, 0.78114968", \
                  "0.065530446, 0.1158252, 0.14834651, 0.19480022, 0.24171564, 0.30112626, 0.39579117, 0.55357816, 0.81651576", \
                  "0.076757762, 0.1387493, 0.17956544, 0.23834296, 0.29771382, 0.37085796, 0.46740188, 0.62503252, 0.88787847", \
                  "0.085786083, 0.15739868, 0.20514061, 0.27449632, 0.34481547, 0.43130376, 0.53893619, 0.69636922, 0.95906931", \
                  "0.10019805, 0.18753401, 0.24669574, 0.33381528, 0.42305648, 0.53307517, 0.66939394, 0.83941443, 1.1017269", \
                  "0.11174379, 0.21196063, 0.28054742, 0.38248031, 0.48786793, 0.61848577, 0.78034519, 0.9795504, 1.2449773", \
                  "0.12150074, 0.2327699, 0.30950111, 0.42428598, 0.5438332, 0.69286509, 0.87795895, 1.1053387, 1.3884755", \
                  "0.13001504, 0.25102517, 0.33498087, 0.46120123, 0.59341314, 0.75912254, 0.96559891, 1.2191845, 1.5311255", \
                  "0.14457403, 0.28235769, 0.37887779, 0.5250568, 0.67946221, 0.87469419, 1.1197306, 1.421347, 1.7912393");
        }
        rise_transition (delay_14x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1356, 0.174, 0.252, 0.3294, 0.4854, 0.6408, 0.9516, 1.263, 1.5744, 1.8852, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.010959132, 0.033100448, 0.055477684, 0.10023152, 0.16257224, 0.26567248, 0.43831296, 0.72604506, 1.205598", \
                  "0.020348938, 0.036144141, 0.056009242, 0.10023156, 0.16257178, 0.26567221, 0.43831276, 0.72604515, 1.2055978", \
                  "0.028022778, 0.045003308, 0.061389215, 0.10110365, 0.1625721, 0.26567269, 0.43831284, 0.72604495, 1.2055979", \
                  "0.034550948, 0.055205166, 0.069771388, 0.10537385, 0.1630453, 0.26567251, 0.43831291, 0.72604515, 1.2055978", \
                  "0.040245234, 0.064112942, 0.07963216, 0.11178415, 0.16583648, 0.26567272, 0.43831294, 0.72604506, 1.2055979", \
                  "0.050418523, 0.080228091, 0.099222872, 0.12890392, 0.17659843, 0.26855287, 0.43831289, 0.72604504, 1.2055979", \
                  "0.05936416, 0.09434148, 0.11649391, 0.14905033, 0.19165061, 0.27670301, 0.43876938, 0.72604514, 1.2055978", \
                  "0.075396465, 0.11910999, 0.14710703, 0.18727036, 0.22947555, 0.30303842, 0.45001172, 0.72604516, 1.2055978", \
                  "0.08974862, 0.14066717, 0.17378275, 0.22107074, 0.2696644, 0.33743252, 0.47152754, 0.73138007, 1.2055979", \
                  "0.11571684, 0.17841063, 0.22007092, 0.28014626, 0.34092913, 0.41747108, 0.53301731, 0.76483637, 1.2087816", \
                  "0.13957463, 0.21190795, 0.26061623, 0.33171841, 0.40377221, 0.49308562, 0.60908725, 0.81784553, 1.2313775", \
                  "0.16212479, 0.24268662, 0.29749209, 0.37821405, 0.46058111, 0.56209411, 0.69071901, 0.8833939, 1.269808", \
                  "0.18375522, 0.27150794, 0.3317398, 0.42101564, 0.51278791, 0.62587194, 0.7676154, 0.95728853, 1.3196715", \
                  "0.22535231, 0.32527173, 0.39495969, 0.49916932, 0.60755188, 0.74198104, 0.90891096, 1.119126, 1.4439319");
        }
        fall_transition (delay_14x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1356, 0.174, 0.252, 0.3294, 0.4854, 0.6408, 0.9516, 1.263, 1.5744, 1.8852, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.0082228159, 0.024487359, 0.041103259, 0.074342667, 0.12064443, 0.19721533, 0.32543637, 0.53913642, 0.8953026", \
                  "0.016603823, 0.028015697, 0.042070461, 0.074342263, 0.12064427, 0.19721573, 0.32543608, 0.5391365, 0.89530251", \
                  "0.023725857, 0.03711825, 0.048021189, 0.076005472, 0.12064373, 0.19721594, 0.32543632, 0.53913644, 0.89530252", \
                  "0.029926581, 0.046210488, 0.056827649, 0.0810268, 0.12201707, 0.19721587, 0.32543654, 0.53913623, 0.89530261", \
                  "0.035418853, 0.054414617, 0.066477142, 0.088009617, 0.12572644, 0.19741232, 0.32543609, 0.5391365, 0.89530246", \
                  "0.045363867, 0.069446996, 0.084293795, 0.10611267, 0.13791273, 0.20250354, 0.32543651, 0.53913635, 0.89530261", \
                  "0.054199595, 0.082802679, 0.10029212, 0.12543008, 0.15409538, 0.21233844, 0.3276921, 0.53913622, 0.89530261", \
                  "0.070139409, 0.10663875, 0.12905246, 0.16053767, 0.19289012, 0.24129963, 0.34290986, 0.54036029, 0.89530254", \
                  "0.08447978, 0.12769045, 0.15451199, 0.19195337, 0.22966506, 0.27786984, 0.36745317, 0.55031384, 0.89530261", \
                  "0.11049041, 0.16496424, 0.1994031, 0.24769727, 0.29556543, 0.35471925, 0.43377152, 0.59075578, 0.90523517", \
                  "0.13443317, 0.19831856, 0.23925815, 0.29714954, 0.35447581, 0.4242698, 0.5124114, 0.64919255, 0.93592482", \
                  "0.15707452, 0.22910877, 0.27578295, 0.34226463, 0.40835502, 0.48831917, 0.58773564, 0.71943859, 0.98096664", \
                  "0.17878792, 0.25802389, 0.30986584, 0.38414252, 0.45835034, 0.54800857, 0.65835276, 0.797586, 1.0365065", \
                  "0.22051209, 0.31209711, 0.37306687, 0.46123368, 0.55011106, 0.65785561, 0.78918331, 0.95138902, 1.1705981");
        }
      }
    }
  }
  cell (sg13g2_dfrbp_1) {
    area : 52.6176;
    cell_leakage_power : 527.66276;
    leakage_power () {
      when : "!CLK&!D&!RESET_B&!Q&Q_N";
      value : 454.2936;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&!Q&Q_N";
      value : 481.88912;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&Q&!Q_N";
      value : 610.5833;
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&!Q&Q_N";
      value : 453.31954;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&!Q&Q_N";
      value : 592.90396;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&Q&!Q_N";
      value : 586.10487;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&!Q&Q_N";
      value : 453.52917;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&!Q&Q_N";
      value : 486.23181;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&Q&!Q_N";
      value : 594.24926;
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&!Q&Q_N";
      value : 452.55526;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&!Q&Q_N";
      value : 561.53063;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&Q&!Q_N";
      value : 604.76263;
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
      capacitance : 0.003749019;
      rise_capacitance : 0.0037489409;
      fall_capacitance : 0.0037490972;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint_1) {
          index_1 ("0.0186");
          values ("0.10486475");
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
      capacitance : 0.0017203323;
      rise_capacitance : 0.0017203893;
      fall_capacitance : 0.0017202753;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_1x1) {
          index_1 ("0.0186");
          index_2 ("0.0186");
          values ("0.1191084");
        }
        fall_constraint (constraint_1x1) {
          index_1 ("0.0186");
          index_2 ("0.0186");
          values ("0.11849502");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_1x1) {
          index_1 ("0.0186");
          index_2 ("0.0186");
          values ("-0.043549499");
        }
        fall_constraint (constraint_1x1) {
          index_1 ("0.0186");
          index_2 ("0.0186");
          values ("-0.021578494");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0039821198;
      rise_capacitance : 0.0038932997;
      fall_capacitance : 0.0040709399;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_1x1) {
          index_1 ("0.0186");
          index_2 ("0.0186");
          values ("0.1283485");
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
        cell_rise (delay_13x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1356, 0.174, 0.252, 0.3294, 0.4854, 0.6408, 0.9516, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.17897444, 0.19200982, 0.20674361, 0.23727673, 0.28013851, 0.35109031, 0.46992717, 0.66803626, 0.998258", \
                  "0.1959719, 0.20900128, 0.22373887, 0.25426904, 0.29713023, 0.36808313, 0.48691971, 0.68502921, 1.0152512", \
                  "0.21225298, 0.22528238, 0.24001699, 0.27054679, 0.31340765, 0.38436008, 0.50319721, 0.70130681, 1.0315289", \
                  "0.22655613, 0.2395903, 0.25432295, 0.28485199, 0.3277123, 0.39866389, 0.51750148, 0.71561108, 1.0458333", \
                  "0.2389906, 0.25203056, 0.26676725, 0.29729246, 0.34015166, 0.41110301, 0.52994027, 0.7280502, 1.0582727", \
                  "0.26070425, 0.2737472, 0.28847484, 0.31899351, 0.36185142, 0.43280007, 0.55163803, 0.74974796, 1.0799706", \
                  "0.2789906, 0.2920409, 0.3067675, 0.33728092, 0.38013549, 0.45108278, 0.56992001, 0.76803002, 1.0982526", \
                  "0.31007087, 0.32313442, 0.33785471, 0.36835887, 0.41120727, 0.48215354, 0.60099102, 0.79910138, 1.1293243", \
                  "0.33617584, 0.34923924, 0.36395328, 0.39444743, 0.43728909, 0.50823394, 0.62706997, 0.82518087, 1.1554043", \
                  "0.37982861, 0.39285339, 0.4075342, 0.43799949, 0.48083046, 0.55176835, 0.67060404, 0.86871467, 1.1989383", \
                  "0.4164397, 0.42937657, 0.44401353, 0.47444192, 0.51725551, 0.58818534, 0.70701762, 0.9051275, 1.2353508", \
                  "0.47697617, 0.4896477, 0.50416699, 0.53450343, 0.57727089, 0.64817614, 0.76699708, 0.96510148, 1.2953223", \
                  "0.52702462, 0.53937486, 0.55375752, 0.58398173, 0.62669669, 0.69756999, 0.81637341, 1.0144684, 1.3446843");
        }
        cell_fall (delay_13x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1356, 0.174, 0.252, 0.3294, 0.4854, 0.6408, 0.9516, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.15897879, 0.17228393, 0.18498842, 0.20983536, 0.2441255, 0.30067934, 0.39531856, 0.55295589, 0.81528757", \
                  "0.17604629, 0.18935433, 0.20205846, 0.22690376, 0.26119501, 0.31774978, 0.41239036, 0.57004463, 0.83243386", \
                  "0.19244713, 0.20575451, 0.21845906, 0.24330519, 0.27759641, 0.33415165, 0.42879371, 0.58646184, 0.84890328", \
                  "0.20671352, 0.22001877, 0.23272444, 0.25757194, 0.29186314, 0.34841845, 0.44306179, 0.60074122, 0.86322968", \
                  "0.21888261, 0.2321889, 0.24489443, 0.26974198, 0.30403373, 0.36058964, 0.4552336, 0.61292227, 0.87545225", \
                  "0.23982884, 0.25313467, 0.26584115, 0.29068998, 0.32498234, 0.3815388, 0.47618391, 0.63388658, 0.89648851", \
                  "0.2573332, 0.27063774, 0.28334277, 0.30819433, 0.34248703, 0.39904242, 0.49368781, 0.65139981, 0.91405928", \
                  "0.28644949, 0.29975039, 0.31245362, 0.33730648, 0.37160045, 0.4281571, 0.52280237, 0.68052459, 0.94326678", \
                  "0.31023886, 0.32354397, 0.33624915, 0.36109916, 0.39539472, 0.45195198, 0.54659831, 0.7043251, 0.96711908", \
                  "0.3486685, 0.36197161, 0.37467798, 0.39952926, 0.43382459, 0.4903829, 0.58502986, 0.74276, 1.0056066", \
                  "0.37972307, 0.39302935, 0.40573352, 0.4305836, 0.46488082, 0.52143989, 0.6160869, 0.77381808, 1.0366847", \
                  "0.42933614, 0.44263938, 0.45534042, 0.48018912, 0.51448655, 0.57104643, 0.66569463, 0.82342668, 1.0863042", \
                  "0.46925826, 0.48255195, 0.49524813, 0.52009553, 0.55439145, 0.61095153, 0.70560044, 0.86333322, 1.1262128");
        }
        rise_transition (delay_13x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1356, 0.174, 0.252, 0.3294, 0.4854, 0.6408, 0.9516, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.019272456, 0.037243787, 0.05835455, 0.10241735, 0.16445935, 0.26732523, 0.43980515, 0.72746831, 1.2070012", \
                  "0.019305566, 0.037257675, 0.058350793, 0.10241572, 0.16445663, 0.26732379, 0.43980511, 0.72746762, 1.2070012", \
                  "0.019297773, 0.037253738, 0.058354978, 0.10241754, 0.16445884, 0.26732468, 0.43980531, 0.72746806, 1.207001", \
                  "0.019282301, 0.037246622, 0.058356896, 0.10241839, 0.16445996, 0.26732533, 0.43980532, 0.72746835, 1.2070012", \
                  "0.0193152, 0.037261229, 0.058351849, 0.10241624, 0.16445754, 0.26732373, 0.43980529, 0.72746769, 1.2070012", \
                  "0.01931646, 0.037262683, 0.058352077, 0.10241729, 0.16446149, 0.26732486, 0.439804, 0.72746822, 1.2070017", \
                  "0.019350209, 0.037269317, 0.058354254, 0.10241667, 0.16446247, 0.2673246, 0.43980484, 0.72746803, 1.2070016", \
                  "0.019351688, 0.037277043, 0.058356419, 0.10242234, 0.16446227, 0.2673256, 0.43980587, 0.72746853, 1.2070013", \
                  "0.019380296, 0.037290265, 0.05836086, 0.10242042, 0.16446021, 0.2673248, 0.43980577, 0.72746768, 1.2070015", \
                  "0.019438915, 0.037320064, 0.058382196, 0.1024275, 0.16446676, 0.26732756, 0.43980535, 0.72746851, 1.2070017", \
                  "0.019571518, 0.037385882, 0.058412964, 0.10243891, 0.16447283, 0.26733029, 0.4398066, 0.7274688, 1.2070012", \
                  "0.020028289, 0.037580795, 0.058516339, 0.10248107, 0.16449367, 0.26734169, 0.43981085, 0.72746992, 1.2070017", \
                  "0.020587904, 0.037856552, 0.058645987, 0.10253411, 0.16452382, 0.26735723, 0.43981658, 0.72747121, 1.207002");
        }
        fall_transition (delay_13x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1356, 0.174, 0.252, 0.3294, 0.4854, 0.6408, 0.9516, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.015233229, 0.029984293, 0.04559508, 0.077935688, 0.12376684, 0.2000644, 0.32815071, 0.54180903, 0.89796187", \
                  "0.015258282, 0.029960515, 0.045591018, 0.077928439, 0.1237654, 0.20006255, 0.32815145, 0.54180969, 0.8979616", \
                  "0.015251653, 0.029964442, 0.045591471, 0.07792837, 0.12376552, 0.20006285, 0.32815122, 0.54180963, 0.89796163", \
                  "0.015233743, 0.029974126, 0.045592982, 0.077931708, 0.12376604, 0.20006361, 0.32815056, 0.54180943, 0.89796173", \
                  "0.015247246, 0.029967162, 0.045591867, 0.077929247, 0.12376568, 0.20006308, 0.32815108, 0.5418096, 0.89796159", \
                  "0.015240726, 0.029967947, 0.045591355, 0.077929684, 0.12376576, 0.20006329, 0.32815097, 0.54180957, 0.89796156", \
                  "0.015246462, 0.029979107, 0.045581985, 0.077935606, 0.12376326, 0.20006356, 0.32815181, 0.54180937, 0.89796183", \
                  "0.015244293, 0.029986594, 0.045585749, 0.077937589, 0.12376706, 0.20006363, 0.32815186, 0.54180883, 0.89796165", \
                  "0.015267959, 0.029962116, 0.045588187, 0.07793257, 0.1237659, 0.20006312, 0.32815213, 0.54180974, 0.89796127", \
                  "0.015237817, 0.029978545, 0.045594136, 0.07793349, 0.12376857, 0.20006594, 0.32815116, 0.54180949, 0.89796142", \
                  "0.015259493, 0.029954269, 0.04558309, 0.077929591, 0.12376564, 0.20006373, 0.32815258, 0.54180889, 0.89796173", \
                  "0.015236343, 0.029944619, 0.045567857, 0.077922456, 0.12376041, 0.20006261, 0.32815246, 0.54180964, 0.89796163", \
                  "0.015204114, 0.029950114, 0.04555154, 0.077916305, 0.12375321, 0.20006109, 0.32815162, 0.54180913, 0.89796159");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (delay_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.23623407, 0.26001291, 0.28461283, 0.31882808, 0.3753384, 0.46992997, 0.62755134, 0.8899334", \
                  "0.26942633, 0.29320055, 0.31780107, 0.35201591, 0.40852603, 0.50311915, 0.66075948, 0.92321619", \
                  "0.29812335, 0.32189719, 0.34649849, 0.38071264, 0.43722215, 0.53181597, 0.68946973, 0.95198715", \
                  "0.35573635, 0.3817011, 0.40654896, 0.44086944, 0.49749095, 0.59222857, 0.75003834, 1.0127489", \
                  "0.44702307, 0.47294916, 0.49780086, 0.53213164, 0.58877032, 0.68353686, 0.84140686, 1.1043065", \
                  "0.57249936, 0.59833048, 0.62317567, 0.65751192, 0.71416698, 0.80896255, 0.96688823, 1.2299619", \
                  "0.73958922, 0.76524849, 0.7900711, 0.82440027, 0.88105707, 0.97586754, 1.1338299, 1.3970081");
        }
        fall_transition (delay_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.017907463, 0.046616148, 0.078576898, 0.1241871, 0.2003088, 0.32825497, 0.54183519, 0.89796805", \
                  "0.017924285, 0.046619463, 0.078577924, 0.12418556, 0.20030893, 0.3282552, 0.54183524, 0.89796776", \
                  "0.017936473, 0.046621312, 0.078579523, 0.12418541, 0.20031005, 0.32825536, 0.5418352, 0.89796791", \
                  "0.017903763, 0.046625541, 0.078575327, 0.12418997, 0.20031084, 0.32825425, 0.54183498, 0.89796809", \
                  "0.017973119, 0.046636908, 0.078587222, 0.12419142, 0.20031171, 0.32825461, 0.54183399, 0.89796824", \
                  "0.018001393, 0.046662015, 0.078595665, 0.12420085, 0.20031674, 0.32825606, 0.54183365, 0.89796719", \
                  "0.018116926, 0.04670673, 0.078621781, 0.12421295, 0.20032268, 0.3282585, 0.54183473, 0.89796797");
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
          values ("0.12271171, 0.14938957, 0.16995593, 0.20471528, 0.24901883, 0.32057686, 0.43976606, 0.63810866, 0.96848672", \
                  "0.13978759, 0.16646019, 0.18702284, 0.22177781, 0.26607742, 0.33763466, 0.45682375, 0.65516721, 0.98554664", \
                  "0.15619451, 0.18286285, 0.20342152, 0.23816899, 0.28246347, 0.35401838, 0.47320854, 0.67155397, 1.0019356", \
                  "0.17046118, 0.19713, 0.21768606, 0.25242761, 0.29671832, 0.36827136, 0.48746273, 0.6858105, 1.0161943", \
                  "0.18262871, 0.20930058, 0.22985569, 0.2645947, 0.30888283, 0.3804348, 0.49962672, 0.69797621, 1.0283622", \
                  "0.2035772, 0.23024548, 0.25079611, 0.28553052, 0.32981527, 0.40136532, 0.52055821, 0.71891044, 1.0492996", \
                  "0.22106665, 0.24775276, 0.26830721, 0.30303398, 0.34731343, 0.41886332, 0.53805669, 0.7364112, 1.0668027", \
                  "0.25016885, 0.27686422, 0.29742032, 0.33215711, 0.37643885, 0.44798186, 0.56717645, 0.76553508, 1.0959304", \
                  "0.27396237, 0.30065459, 0.32121129, 0.3559529, 0.40023855, 0.47178649, 0.59097768, 0.78933877, 1.1197378", \
                  "0.3124181, 0.33907237, 0.35962356, 0.39436836, 0.43866081, 0.51020995, 0.62940945, 0.82777156, 1.1581745", \
                  "0.34351809, 0.37011337, 0.39064781, 0.42538821, 0.46968368, 0.54123357, 0.66043351, 0.85880154, 1.1892063", \
                  "0.39321216, 0.41969395, 0.44016969, 0.4748726, 0.51916217, 0.59071096, 0.70990702, 0.90827673, 1.2386886", \
                  "0.43315187, 0.4595881, 0.48000333, 0.51464136, 0.55890817, 0.63044957, 0.74964045, 0.94800675, 1.2784202");
        }
        cell_fall (delay_13x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1356, 0.174, 0.252, 0.3294, 0.4854, 0.6408, 0.9516, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.13655226, 0.16885959, 0.19179497, 0.22624182, 0.26564786, 0.32495899, 0.42066153, 0.5787392, 0.841793", \
                  "0.1535367, 0.18585173, 0.20879415, 0.2432462, 0.28265528, 0.34196839, 0.43767151, 0.59574902, 0.85880254", \
                  "0.16980892, 0.20212172, 0.22506618, 0.25952832, 0.2989435, 0.35826014, 0.45396513, 0.61204354, 0.87509752", \
                  "0.18411841, 0.21640886, 0.23935089, 0.27382183, 0.31324502, 0.37256735, 0.46827618, 0.62635701, 0.88941244", \
                  "0.19656941, 0.22882803, 0.25176781, 0.28624388, 0.32567401, 0.38500214, 0.4807151, 0.63879853, 0.90185542", \
                  "0.21825339, 0.25050619, 0.27344158, 0.30792884, 0.34737137, 0.4067097, 0.50243077, 0.66051927, 0.92357942", \
                  "0.23655694, 0.26876832, 0.29172325, 0.326239, 0.36569709, 0.42504685, 0.5207755, 0.67886911, 0.94193238", \
                  "0.26764851, 0.29979519, 0.32273258, 0.35725893, 0.39674122, 0.45612781, 0.55187713, 0.70998099, 0.97305072", \
                  "0.29372746, 0.32585156, 0.34878648, 0.38332498, 0.42282192, 0.48221314, 0.57798242, 0.73610071, 0.99917603", \
                  "0.3371634, 0.36940103, 0.39236679, 0.42693939, 0.46646397, 0.52588339, 0.62166533, 0.77979448, 1.0428906", \
                  "0.37335328, 0.40590596, 0.42895991, 0.46359364, 0.50315032, 0.56259733, 0.65839785, 0.81653737, 1.0796349", \
                  "0.43260868, 0.46623433, 0.48961975, 0.52446718, 0.56411725, 0.62362968, 0.7194685, 0.87762595, 1.1407302", \
                  "0.48106623, 0.51607759, 0.53994987, 0.57511984, 0.61490807, 0.6745029, 0.77038211, 0.92855956, 1.191674");
        }
        rise_transition (delay_13x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1356, 0.174, 0.252, 0.3294, 0.4854, 0.6408, 0.9516, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.024706237, 0.048957623, 0.069868642, 0.11035899, 0.16892677, 0.2695949, 0.44136388, 0.72893776, 1.2084678", \
                  "0.024701925, 0.048950872, 0.069856002, 0.11035491, 0.16892337, 0.26959242, 0.44136271, 0.72893844, 1.2084678", \
                  "0.024686953, 0.048935815, 0.069842342, 0.1103484, 0.16892228, 0.26959193, 0.44136282, 0.72893829, 1.2084678", \
                  "0.024675009, 0.048926501, 0.069836847, 0.11034674, 0.16892341, 0.26959297, 0.44136334, 0.72893797, 1.2084678", \
                  "0.024679648, 0.048929344, 0.069837815, 0.11034956, 0.16892483, 0.26959304, 0.44136305, 0.72893819, 1.2084678", \
                  "0.024678673, 0.048919239, 0.069829284, 0.11035124, 0.16892819, 0.26959471, 0.44136352, 0.72893819, 1.2084679", \
                  "0.02468681, 0.048941871, 0.069854104, 0.11035475, 0.16892276, 0.26959535, 0.44136398, 0.72893826, 1.2084672", \
                  "0.024683717, 0.048961745, 0.069884128, 0.11038403, 0.16894009, 0.26959346, 0.44135726, 0.72893761, 1.208467", \
                  "0.024686567, 0.0489692, 0.069894741, 0.11039846, 0.16895849, 0.26960182, 0.44135816, 0.72893288, 1.2084676", \
                  "0.024620424, 0.048946999, 0.069890694, 0.11041144, 0.16898077, 0.26961692, 0.44136332, 0.72893355, 1.2084639", \
                  "0.024587872, 0.048904601, 0.069868256, 0.11041036, 0.16898602, 0.26962174, 0.44136502, 0.72893392, 1.2084643", \
                  "0.024568724, 0.048781107, 0.06974987, 0.11034022, 0.16895858, 0.2696138, 0.44135755, 0.72893066, 1.2084639", \
                  "0.024631338, 0.048717959, 0.069629794, 0.11022352, 0.16888514, 0.26958197, 0.44134052, 0.7289174, 1.2084583");
        }
        fall_transition (delay_13x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1356, 0.174, 0.252, 0.3294, 0.4854, 0.6408, 0.9516, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.031445475, 0.055526689, 0.072380624, 0.10077271, 0.14056751, 0.21072323, 0.33437784, 0.54586329, 0.90141826", \
                  "0.031457426, 0.055549942, 0.072399976, 0.10078412, 0.14057537, 0.21072634, 0.33437845, 0.54586326, 0.90141785", \
                  "0.031485984, 0.055579093, 0.072426165, 0.10080024, 0.14058159, 0.21072894, 0.33437984, 0.54586325, 0.90141822", \
                  "0.031492324, 0.055599476, 0.072448562, 0.10081481, 0.14058702, 0.21073029, 0.33438076, 0.54586386, 0.90141833", \
                  "0.03147565, 0.055613099, 0.07246605, 0.10082667, 0.14059395, 0.21073239, 0.33438045, 0.54586406, 0.90141805", \
                  "0.031589566, 0.055691679, 0.072520887, 0.10086339, 0.14060635, 0.21073745, 0.33438079, 0.54586517, 0.90141844", \
                  "0.031626615, 0.055781624, 0.072621587, 0.10094265, 0.14064555, 0.21075075, 0.33438515, 0.5458668, 0.90141921", \
                  "0.031737237, 0.055869584, 0.072700511, 0.10098817, 0.14069792, 0.21079192, 0.3344182, 0.54587454, 0.90142084", \
                  "0.031974901, 0.05602391, 0.072815418, 0.10106128, 0.1407194, 0.21080752, 0.33442636, 0.54589197, 0.90142584", \
                  "0.03275403, 0.056498177, 0.073151831, 0.10125578, 0.14082035, 0.21084901, 0.33443974, 0.54589918, 0.90143801", \
                  "0.033872858, 0.057232753, 0.073676282, 0.10155314, 0.14098053, 0.21093068, 0.3344776, 0.54590893, 0.90144046", \
                  "0.036655551, 0.059302193, 0.075195598, 0.10245872, 0.14148678, 0.21119906, 0.33460807, 0.54595645, 0.90145696", \
                  "0.039640615, 0.061849697, 0.07716045, 0.10367884, 0.14220912, 0.2115924, 0.33480504, 0.54604454, 0.90149311");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : preset;
        timing_sense : negative_unate;
        cell_rise (delay_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.19189808, 0.25024902, 0.28837926, 0.33455748, 0.40704118, 0.52657449, 0.72509343, 1.0555911", \
                  "0.22564444, 0.28343639, 0.32156498, 0.36774532, 0.44023258, 0.55976937, 0.75828881, 1.0887852", \
                  "0.25920925, 0.31212855, 0.3502539, 0.39643531, 0.46892731, 0.58846952, 0.78699165, 1.1174883", \
                  "0.31996378, 0.36578596, 0.39979279, 0.4439153, 0.51552628, 0.63482544, 0.83328016, 1.1637707", \
                  "0.41100751, 0.45705124, 0.49106161, 0.5351746, 0.60681138, 0.72616685, 0.92469299, 1.2552593", \
                  "0.53595691, 0.58255735, 0.61662247, 0.66075374, 0.732399, 0.85177791, 1.0503346, 1.3809927", \
                  "0.70217984, 0.74972875, 0.78387933, 0.82800831, 0.899648, 1.0190614, 1.2177036, 1.5484197");
        }
        rise_transition (delay_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.035523625, 0.081883506, 0.12009612, 0.17605472, 0.27445497, 0.44464384, 0.73159872, 1.2110039", \
                  "0.035530683, 0.081886542, 0.12009951, 0.17605599, 0.27445432, 0.44464353, 0.73159891, 1.2110039", \
                  "0.035536561, 0.081896146, 0.12010704, 0.17605976, 0.27445451, 0.44464324, 0.73159907, 1.2110038", \
                  "0.035589499, 0.081935646, 0.12012649, 0.17607004, 0.27446124, 0.44464572, 0.73159865, 1.211004", \
                  "0.035767525, 0.082036979, 0.12017251, 0.1760554, 0.27441948, 0.44461525, 0.7315975, 1.2110047", \
                  "0.036203885, 0.082299467, 0.12035338, 0.17616327, 0.27444402, 0.44454012, 0.7314766, 1.2109135", \
                  "0.037187599, 0.082759499, 0.12061902, 0.17629843, 0.27450499, 0.44459108, 0.73149013, 1.2108341");
        }
      }
    }
  }
}
