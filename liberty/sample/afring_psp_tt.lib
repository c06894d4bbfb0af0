/* Written by afring.liberty */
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
}
