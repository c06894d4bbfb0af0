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
        cell_rise (delay_8x10) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.019406003, 0.027721075, 0.035774154, 0.051545494, 0.0826548, 0.12573776, 0.19684152, 0.31579512, 0.51398364, 0.84425581", \
                  "0.03184141, 0.043703814, 0.052200008, 0.06794735, 0.099175876, 0.14238902, 0.21361056, 0.33265401, 0.53090451, 0.86121689", \
                  "0.039319584, 0.055455028, 0.067127964, 0.084762033, 0.11593894, 0.15917288, 0.23044383, 0.34954128, 0.54783619, 0.87818056", \
                  "0.049287879, 0.07188921, 0.08844385, 0.11351141, 0.14953983, 0.19273758, 0.26400749, 0.3831412, 0.58148395, 0.91187057", \
                  "0.061863708, 0.093472343, 0.11720818, 0.15367293, 0.20625813, 0.25979244, 0.33176532, 0.45085749, 0.64919227, 0.97959698", \
                  "0.076551853, 0.12020775, 0.15366037, 0.20619116, 0.28360688, 0.36294492, 0.46129716, 0.58703542, 0.78530056, 1.1155992", \
                  "0.091669431, 0.15119402, 0.1974804, 0.27133161, 0.38289556, 0.49998183, 0.64671343, 0.83016655, 1.0576643, 1.3880566", \
                  "0.10320337, 0.18326608, 0.24639946, 0.3483143, 0.50494448, 0.67300259, 0.88859513, 1.1626247, 1.5033269, 1.9245612");
        }
        cell_fall (delay_8x10) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.01805112, 0.024774574, 0.031203327, 0.043750005, 0.068491618, 0.10276933, 0.1593544, 0.25403196, 0.41178311, 0.67467408", \
                  "0.030659809, 0.041029928, 0.048482664, 0.061066931, 0.085940544, 0.1203279, 0.17700048, 0.27174052, 0.4295331, 0.69245041", \
                  "0.038745313, 0.05297641, 0.063213398, 0.078639512, 0.10357422, 0.13798283, 0.19469431, 0.28947166, 0.44729295, 0.71023005", \
                  "0.050113884, 0.070338014, 0.085010446, 0.10708825, 0.13860282, 0.1732513, 0.2299428, 0.32473466, 0.48257974, 0.74553815", \
                  "0.065530446, 0.094433681, 0.1158252, 0.14834651, 0.19480022, 0.24171564, 0.30112626, 0.39579117, 0.55357816, 0.81651576", \
                  "0.085786083, 0.12658582, 0.15739868, 0.20514061, 0.27449632, 0.34481547, 0.43130376, 0.53893619, 0.69636922, 0.95906931", \
                  "0.11174379, 0.16842677, 0.21196063, 0.28054742, 0.38248031, 0.48786793, 0.61848577, 0.78034519, 0.9795504, 1.2449773", \
                  "0.14457403, 0.22194501, 0.28235769, 0.37887779, 0.5250568, 0.67946221, 0.87469419, 1.1197306, 1.421347, 1.7912393");
        }
        rise_transition (delay_8x10) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.010959132, 0.021915885, 0.033100448, 0.055477684, 0.10023152, 0.16257224, 0.26567248, 0.43831296, 0.72604506, 1.205598", \
                  "0.020348938, 0.027681389, 0.036144141, 0.056009242, 0.10023156, 0.16257178, 0.26567221, 0.43831276, 0.72604515, 1.2055978", \
                  "0.028022778, 0.037808232, 0.045003308, 0.061389215, 0.10110365, 0.1625721, 0.26567269, 0.43831284, 0.72604495, 1.2055979", \
                  "0.040245234, 0.054085126, 0.064112942, 0.07963216, 0.11178415, 0.16583648, 0.26567272, 0.43831294, 0.72604506, 1.2055979", \
                  "0.05936416, 0.079642997, 0.09434148, 0.11649391, 0.14905033, 0.19165061, 0.27670301, 0.43876938, 0.72604514, 1.2055978", \
                  "0.08974862, 0.11892959, 0.14066717, 0.17378275, 0.22107074, 0.2696644, 0.33743252, 0.47152754, 0.73138007, 1.2055979", \
                  "0.13957463, 0.18064132, 0.21190795, 0.26061623, 0.33171841, 0.40377221, 0.49308562, 0.60908725, 0.81784553, 1.2313775", \
                  "0.22535231, 0.28135932, 0.32527173, 0.39495969, 0.49916932, 0.60755188, 0.74198104, 0.90891096, 1.119126, 1.4439319");
        }
        fall_transition (delay_8x10) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.0082228159, 0.016180775, 0.024487359, 0.041103259, 0.074342667, 0.12064443, 0.19721533, 0.32543637, 0.53913642, 0.8953026", \
                  "0.016603823, 0.022289901, 0.028015697, 0.042070461, 0.074342263, 0.12064427, 0.19721573, 0.32543608, 0.5391365, 0.89530251", \
                  "0.023725857, 0.031422751, 0.03711825, 0.048021189, 0.076005472, 0.12064373, 0.19721594, 0.32543632, 0.53913644, 0.89530252", \
                  "0.035418853, 0.046535656, 0.054414617, 0.066477142, 0.088009617, 0.12572644, 0.19741232, 0.32543609, 0.5391365, 0.89530246", \
                  "0.054199595, 0.07098762, 0.082802679, 0.10029212, 0.12543008, 0.15409538, 0.21233844, 0.3276921, 0.53913622, 0.89530261", \
                  "0.08447978, 0.10962777, 0.12769045, 0.15451199, 0.19195337, 0.22966506, 0.27786984, 0.36745317, 0.55031384, 0.89530261", \
                  "0.13443317, 0.17125485, 0.19831856, 0.23925815, 0.29714954, 0.35447581, 0.4242698, 0.5124114, 0.64919255, 0.93592482", \
                  "0.22051209, 0.27259331, 0.31209711, 0.37306687, 0.46123368, 0.55011106, 0.65785561, 0.78918331, 0.95138902, 1.1705981");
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
          values ("0.1191085");
        }
        fall_constraint (constraint_1x1) {
          index_1 ("0.0186");
          index_2 ("0.0186");
          values ("0.11849438");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_1x1) {
          index_1 ("0.0186");
          index_2 ("0.0186");
          values ("-0.043550098");
        }
        fall_constraint (constraint_1x1) {
          index_1 ("0.0186");
          index_2 ("0.0186");
          values ("-0.02157766");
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
          values ("0.12834784");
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
          values ("0.17897444, 0.19200982, 0.20674361, 0.23727673, 0.28013851, 0.35109031, 0.46992717, 0.66803626, 0.998258", \
                  "0.21225298, 0.22528238, 0.24001699, 0.27054679, 0.31340765, 0.38436008, 0.50319721, 0.70130681, 1.0315289", \
                  "0.2389906, 0.25203056, 0.26676725, 0.29729246, 0.34015166, 0.41110301, 0.52994027, 0.7280502, 1.0582727", \
                  "0.2789906, 0.2920409, 0.3067675, 0.33728092, 0.38013549, 0.45108278, 0.56992001, 0.76803002, 1.0982526", \
                  "0.33617584, 0.34923924, 0.36395328, 0.39444743, 0.43728909, 0.50823394, 0.62706997, 0.82518087, 1.1554043", \
                  "0.4164397, 0.42937657, 0.44401353, 0.47444192, 0.51725551, 0.58818534, 0.70701762, 0.9051275, 1.2353508", \
                  "0.52702462, 0.53937486, 0.55375752, 0.58398173, 0.62669669, 0.69756999, 0.81637341, 1.0144684, 1.3446843");
        }
        cell_fall (delay_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.15897879, 0.17228393, 0.18498842, 0.20983536, 0.2441255, 0.30067934, 0.39531856, 0.55295589, 0.81528757", \
                  "0.19244713, 0.20575451, 0.21845906, 0.24330519, 0.27759641, 0.33415165, 0.42879371, 0.58646184, 0.84890328", \
                  "0.21888261, 0.2321889, 0.24489443, 0.26974198, 0.30403373, 0.36058964, 0.4552336, 0.61292227, 0.87545225", \
                  "0.2573332, 0.27063774, 0.28334277, 0.30819433, 0.34248703, 0.39904242, 0.49368781, 0.65139981, 0.91405928", \
                  "0.31023886, 0.32354397, 0.33624915, 0.36109916, 0.39539472, 0.45195198, 0.54659831, 0.7043251, 0.96711908", \
                  "0.37972307, 0.39302935, 0.40573352, 0.4305836, 0.46488082, 0.52143989, 0.6160869, 0.77381808, 1.0366847", \
                  "0.46925826, 0.48255195, 0.49524813, 0.52009553, 0.55439145, 0.61095153, 0.70560044, 0.86333322, 1.1262128");
        }
        rise_transition (delay_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.019272456, 0.037243787, 0.05835455, 0.10241735, 0.16445935, 0.26732523, 0.43980515, 0.72746831, 1.2070012", \
                  "0.019297773, 0.037253738, 0.058354978, 0.10241754, 0.16445884, 0.26732468, 0.43980531, 0.72746806, 1.207001", \
                  "0.0193152, 0.037261229, 0.058351849, 0.10241624, 0.16445754, 0.26732373, 0.43980529, 0.72746769, 1.2070012", \
                  "0.019350209, 0.037269317, 0.058354254, 0.10241667, 0.16446247, 0.2673246, 0.43980484, 0.72746803, 1.2070016", \
                  "0.019380296, 0.037290265, 0.05836086, 0.10242042, 0.16446021, 0.2673248, 0.43980577, 0.72746768, 1.2070015", \
                  "0.019571518, 0.037385882, 0.058412964, 0.10243891, 0.16447283, 0.26733029, 0.4398066, 0.7274688, 1.2070012", \
                  "0.020587904, 0.037856552, 0.058645987, 0.10253411, 0.16452382, 0.26735723, 0.43981658, 0.72747121, 1.207002");
        }
        fall_transition (delay_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.015233229, 0.029984293, 0.04559508, 0.077935688, 0.12376684, 0.2000644, 0.32815071, 0.54180903, 0.89796187", \
                  "0.015251653, 0.029964442, 0.045591471, 0.07792837, 0.12376552, 0.20006285, 0.32815122, 0.54180963, 0.89796163", \
                  "0.015247246, 0.029967162, 0.045591867, 0.077929247, 0.12376568, 0.20006308, 0.32815108, 0.5418096, 0.89796159", \
                  "0.015246462, 0.029979107, 0.045581985, 0.077935606, 0.12376326, 0.20006356, 0.32815181, 0.54180937, 0.89796183", \
                  "0.015267959, 0.029962116, 0.045588187, 0.07793257, 0.1237659, 0.20006312, 0.32815213, 0.54180974, 0.89796127", \
                  "0.015259493, 0.029954269, 0.04558309, 0.077929591, 0.12376564, 0.20006373, 0.32815258, 0.54180889, 0.89796173", \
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
        cell_rise (delay_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.12271171, 0.14938957, 0.16995593, 0.20471528, 0.24901883, 0.32057686, 0.43976606, 0.63810866, 0.96848672", \
                  "0.15619451, 0.18286285, 0.20342152, 0.23816899, 0.28246347, 0.35401838, 0.47320854, 0.67155397, 1.0019356", \
                  "0.18262871, 0.20930058, 0.22985569, 0.2645947, 0.30888283, 0.3804348, 0.49962672, 0.69797621, 1.0283622", \
                  "0.22106665, 0.24775276, 0.26830721, 0.30303398, 0.34731343, 0.41886332, 0.53805669, 0.7364112, 1.0668027", \
                  "0.27396237, 0.30065459, 0.32121129, 0.3559529, 0.40023855, 0.47178649, 0.59097768, 0.78933877, 1.1197378", \
                  "0.34351809, 0.37011337, 0.39064781, 0.42538821, 0.46968368, 0.54123357, 0.66043351, 0.85880154, 1.1892063", \
                  "0.43315187, 0.4595881, 0.48000333, 0.51464136, 0.55890817, 0.63044957, 0.74964045, 0.94800675, 1.2784202");
        }
        cell_fall (delay_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.13655226, 0.16885959, 0.19179497, 0.22624182, 0.26564786, 0.32495899, 0.42066153, 0.5787392, 0.841793", \
                  "0.16980892, 0.20212172, 0.22506618, 0.25952832, 0.2989435, 0.35826014, 0.45396513, 0.61204354, 0.87509752", \
                  "0.19656941, 0.22882803, 0.25176781, 0.28624388, 0.32567401, 0.38500214, 0.4807151, 0.63879853, 0.90185542", \
                  "0.23655694, 0.26876832, 0.29172325, 0.326239, 0.36569709, 0.42504685, 0.5207755, 0.67886911, 0.94193238", \
                  "0.29372746, 0.32585156, 0.34878648, 0.38332498, 0.42282192, 0.48221314, 0.57798242, 0.73610071, 0.99917603", \
                  "0.37335328, 0.40590596, 0.42895991, 0.46359364, 0.50315032, 0.56259733, 0.65839785, 0.81653737, 1.0796349", \
                  "0.48106623, 0.51607759, 0.53994987, 0.57511984, 0.61490807, 0.6745029, 0.77038211, 0.92855956, 1.191674");
        }
        rise_transition (delay_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.024706237, 0.048957623, 0.069868642, 0.11035899, 0.16892677, 0.2695949, 0.44136388, 0.72893776, 1.2084678", \
                  "0.024686953, 0.048935815, 0.069842342, 0.1103484, 0.16892228, 0.26959193, 0.44136282, 0.72893829, 1.2084678", \
                  "0.024679648, 0.048929344, 0.069837815, 0.11034956, 0.16892483, 0.26959304, 0.44136305, 0.72893819, 1.2084678", \
                  "0.02468681, 0.048941871, 0.069854104, 0.11035475, 0.16892276, 0.26959535, 0.44136398, 0.72893826, 1.2084672", \
                  "0.024686567, 0.0489692, 0.069894741, 0.11039846, 0.16895849, 0.26960182, 0.44135816, 0.72893288, 1.2084676", \
                  "0.024587872, 0.048904601, 0.069868256, 0.11041036, 0.16898602, 0.26962174, 0.44136502, 0.72893392, 1.2084643", \
                  "0.024631338, 0.048717959, 0.069629794, 0.11022352, 0.16888514, 0.26958197, 0.44134052, 0.7289174, 1.2084583");
        }
        fall_transition (delay_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.031445475, 0.055526689, 0.072380624, 0.10077271, 0.14056751, 0.21072323, 0.33437784, 0.54586329, 0.90141826", \
                  "0.031485984, 0.055579093, 0.072426165, 0.10080024, 0.14058159, 0.21072894, 0.33437984, 0.54586325, 0.90141822", \
                  "0.03147565, 0.055613099, 0.07246605, 0.10082667, 0.14059395, 0.21073239, 0.33438045, 0.54586406, 0.90141805", \
                  "0.031626615, 0.055781624, 0.072621587, 0.10094265, 0.14064555, 0.21075075, 0.33438515, 0.5458668, 0.90141921", \
                  "0.031974901, 0.05602391, 0.072815418, 0.10106128, 0.1407194, 0.21080752, 0.33442636, 0.54589197, 0.90142584", \
                  "0.033872858, 0.057232753, 0.073676282, 0.10155314, 0.14098053, 0.21093068, 0.3344776, 0.54590893, 0.90144046", \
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
