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
      capacitance : 0.0029275003;
      rise_capacitance : 0.0029900707;
      fall_capacitance : 0.0028649299;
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
          values ("0.021452434, 0.025913888, 0.030044532, 0.038127967, 0.053979779, 0.08529425, 0.12869353, 0.20033766, 0.32020934, 0.51993559, 0.85277531", \
                  "0.032213954, 0.040645168, 0.047214568, 0.057404228, 0.074556971, 0.10595808, 0.14945061, 0.22118317, 0.34112379, 0.54089856, 0.87377026", \
                  "0.03784805, 0.048175899, 0.05708769, 0.071928018, 0.093107774, 0.12687636, 0.17037257, 0.24211966, 0.36208603, 0.561886, 0.89477731", \
                  "0.045737859, 0.058583783, 0.069673487, 0.089116922, 0.1206891, 0.16413006, 0.21190314, 0.28388253, 0.40382071, 0.60361485, 0.93651223", \
                  "0.055682869, 0.07228932, 0.086756032, 0.11142083, 0.15256166, 0.21799638, 0.28295525, 0.36583392, 0.48799067, 0.68766362, 1.0204694", \
                  "0.063001626, 0.081807698, 0.098544714, 0.12767078, 0.17518118, 0.25211881, 0.33689321, 0.43731905, 0.57120332, 0.77213792, 1.1047847", \
                  "0.069160109, 0.089545928, 0.1078925, 0.14027931, 0.19386094, 0.27904077, 0.37573292, 0.49840145, 0.64696088, 0.85670688, 1.1892608", \
                  "0.084645801, 0.11235953, 0.13580689, 0.17589752, 0.24528387, 0.3576047, 0.48268889, 0.6555141, 0.88641949, 1.1597256, 1.5257745", \
                  "0.0933808, 0.1265486, 0.15475408, 0.2024028, 0.2807642, 0.41178717, 0.55987345, 0.75997211, 1.0382315, 1.3995272, 1.8278184", \
                  "0.098810158, 0.13636738, 0.16842962, 0.22278713, 0.30996553, 0.45404516, 0.62045698, 0.84442277, 1.1550782, 1.5774626, 2.0927968");
        }
        cell_fall (delay_10x11) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.021031001, 0.024874536, 0.028274504, 0.0347127, 0.047310001, 0.072198046, 0.10670543, 0.16368542, 0.25903471, 0.41791248, 0.68268562", \
                  "0.035796022, 0.043019144, 0.04849759, 0.057191062, 0.071699621, 0.097120639, 0.13167135, 0.18869214, 0.28407324, 0.44297276, 0.70776005", \
                  "0.042032053, 0.053888878, 0.062617374, 0.075034174, 0.093023353, 0.12165792, 0.15680341, 0.21379628, 0.30916679, 0.46806388, 0.7328513", \
                  "0.04982409, 0.064749889, 0.077687999, 0.099417962, 0.12739748, 0.16428366, 0.20476593, 0.26387102, 0.35912779, 0.5179562, 0.78270503", \
                  "0.06052005, 0.078509071, 0.094794562, 0.12351175, 0.17066943, 0.23196897, 0.28711365, 0.35756, 0.4598851, 0.61848954, 0.88302277", \
                  "0.069557271, 0.088912311, 0.10695753, 0.13962679, 0.19499314, 0.28033024, 0.35462213, 0.44014756, 0.55378647, 0.71962815, 0.98381559", \
                  "0.077990369, 0.098192399, 0.11725577, 0.15248991, 0.21366437, 0.31211232, 0.40981996, 0.51362292, 0.64073732, 0.81817731, 1.0848655", \
                  "0.10229942, 0.12973481, 0.15281206, 0.19272801, 0.26622605, 0.3929286, 0.53868097, 0.72842684, 0.93028557, 1.1634617, 1.4740584", \
                  "0.11955413, 0.15260903, 0.18059248, 0.2275873, 0.30633596, 0.44782831, 0.61694143, 0.84927458, 1.1440372, 1.4531998, 1.819614", \
                  "0.13334397, 0.17093999, 0.20289605, 0.25680994, 0.34271986, 0.49278848, 0.67760483, 0.93769905, 1.292485, 1.6936193, 2.1311547");
        }
        rise_transition (delay_10x11) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.012039734, 0.016819609, 0.022026105, 0.032776403, 0.054931041, 0.099248367, 0.16097609, 0.26306327, 0.43400805, 0.71891457, 1.1937574", \
                  "0.023370715, 0.028611224, 0.032761168, 0.04076501, 0.058353739, 0.099939778, 0.16097628, 0.26306295, 0.43400787, 0.71891456, 1.1937574", \
                  "0.029262705, 0.03750972, 0.043994944, 0.053321005, 0.069520837, 0.10488179, 0.16257237, 0.26306283, 0.43400797, 0.71891455, 1.1937574", \
                  "0.03823583, 0.048657668, 0.057706741, 0.073094811, 0.094091937, 0.12685365, 0.1744959, 0.26739435, 0.43411719, 0.71891453, 1.1937573", \
                  "0.051635511, 0.064998422, 0.076636578, 0.096984115, 0.13037755, 0.1756278, 0.22225858, 0.29765584, 0.44667778, 0.72051664, 1.1937574", \
                  "0.062704453, 0.078070885, 0.091596001, 0.11507141, 0.15446301, 0.21517912, 0.27135073, 0.34701726, 0.47663328, 0.73272657, 1.1943612", \
                  "0.072762954, 0.089519947, 0.10448771, 0.13062421, 0.17442623, 0.24441245, 0.31508142, 0.39720068, 0.5215883, 0.75532562, 1.2021573", \
                  "0.10982473, 0.12918441, 0.1473614, 0.18048272, 0.23698555, 0.32844221, 0.4324965, 0.56762931, 0.72080966, 0.93081326, 1.2962394", \
                  "0.14256334, 0.16585269, 0.18539967, 0.22193804, 0.28666811, 0.39287403, 0.5145581, 0.68037898, 0.89145396, 1.1308463, 1.4770112", \
                  "0.17273718, 0.19937259, 0.22186761, 0.26028972, 0.33048738, 0.44854171, 0.5830893, 0.76986782, 1.0225713, 1.3164121, 1.6807452");
        }
        fall_transition (delay_10x11) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.0093343267, 0.012833393, 0.016586464, 0.02444687, 0.040754563, 0.073801717, 0.11983656, 0.19596799, 0.32344806, 0.53591672, 0.89003065", \
                  "0.022258765, 0.024777892, 0.026762938, 0.032264053, 0.045347597, 0.075418765, 0.12000712, 0.1959677, 0.32344835, 0.53591693, 0.89003051", \
                  "0.032361466, 0.037866484, 0.041200126, 0.045877268, 0.055707442, 0.081564547, 0.12314495, 0.19647634, 0.32344791, 0.53591676, 0.89003066", \
                  "0.042009373, 0.05441599, 0.063350713, 0.072942635, 0.083784592, 0.10270607, 0.13729819, 0.20392576, 0.32527886, 0.53591687, 0.8900306", \
                  "0.053650527, 0.070381374, 0.085273427, 0.1092527, 0.13572423, 0.15997441, 0.184497, 0.23761039, 0.34371002, 0.54226995, 0.89003063", \
                  "0.063572374, 0.081881686, 0.09870858, 0.12858242, 0.17333041, 0.21414421, 0.24345958, 0.28512266, 0.37747276, 0.56046389, 0.89604649", \
                  "0.073064968, 0.092107284, 0.11010213, 0.14285756, 0.19690863, 0.26060567, 0.3004967, 0.34282769, 0.42164981, 0.58801407, 0.90977892", \
                  "0.11157804, 0.13035004, 0.14953511, 0.18728694, 0.25628693, 0.37074854, 0.48010073, 0.56599858, 0.6461732, 0.7638401, 1.0234358", \
                  "0.14679612, 0.16919204, 0.18785251, 0.22599072, 0.30057827, 0.43254519, 0.58246664, 0.74431507, 0.87062543, 0.9948031, 1.2020931", \
                  "0.17931693, 0.20530502, 0.22680468, 0.26413674, 0.3405004, 0.48219818, 0.65263898, 0.87217536, 1.0665529, 1.2277977, 1.4162029");
        }
      }
    }
  }
  cell (sg13g2_dfrbp_1) {
    area : 52.6176;
    driver_waveform_rise : "afring_driver_rise";
    driver_waveform_fall : "afring_driver_fall";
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
      capacitance : 0.0027598888;
      rise_capacitance : 0.0028103303;
      fall_capacitance : 0.0027094474;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint_1) {
          index_1 ("0.0186");
          values ("0.10611475");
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
      capacitance : 0.0012072019;
      rise_capacitance : 0.0011820118;
      fall_capacitance : 0.0012323921;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_1x1) {
          index_1 ("0.0186");
          index_2 ("0.0186");
          values ("0.11853335");
        }
        fall_constraint (constraint_1x1) {
          index_1 ("0.0186");
          index_2 ("0.0186");
          values ("0.1164443");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_1x1) {
          index_1 ("0.0186");
          index_2 ("0.0186");
          values ("-0.045945979");
        }
        fall_constraint (constraint_1x1) {
          index_1 ("0.0186");
          index_2 ("0.0186");
          values ("-0.021969031");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0036666164;
      rise_capacitance : 0.0036109194;
      fall_capacitance : 0.0037223133;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_1x1) {
          index_1 ("0.0186");
          index_2 ("0.0186");
          values ("0.12778271");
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
          values ("0.18222208, 0.19543764, 0.21036791, 0.24117544, 0.28437507, 0.35587199, 0.47562443, 0.67526796, 1.0080548", \
                  "0.22552641, 0.23873657, 0.25366661, 0.28447135, 0.32766882, 0.39916453, 0.51891842, 0.71856257, 1.0513497", \
                  "0.25719533, 0.2704154, 0.28533774, 0.31614002, 0.3593315, 0.43082685, 0.55058078, 0.75022515, 1.0830125", \
                  "0.29882618, 0.31206382, 0.32697381, 0.35775305, 0.40093668, 0.47242661, 0.59217946, 0.79182471, 1.1246128", \
                  "0.34506201, 0.35821787, 0.37307784, 0.4038128, 0.4469746, 0.51845599, 0.63820693, 0.83785123, 1.1706397", \
                  "0.40347739, 0.41641803, 0.43118511, 0.46184519, 0.50497246, 0.57643649, 0.69617814, 0.8958193, 1.2286058", \
                  "0.48869676, 0.50128622, 0.51591964, 0.54646769, 0.58954591, 0.66097874, 0.78070449, 0.9803374, 1.3131201");
        }
        cell_fall (delay_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.16303791, 0.17656928, 0.18944725, 0.21453365, 0.24909003, 0.30605482, 0.40137229, 0.56013941, 0.82434163", \
                  "0.20631981, 0.21985717, 0.23273434, 0.257823, 0.29238051, 0.34934545, 0.44466694, 0.6034726, 0.86781848", \
                  "0.23732264, 0.25085461, 0.26373401, 0.28882339, 0.32338134, 0.3803478, 0.47567109, 0.63449967, 0.8989536", \
                  "0.27424663, 0.28777914, 0.30065915, 0.32575143, 0.3603114, 0.4172786, 0.5126036, 0.67145365, 0.93604902", \
                  "0.31284068, 0.32637284, 0.33925057, 0.36434257, 0.39890479, 0.45587327, 0.55119882, 0.71005915, 0.97477522", \
                  "0.36198555, 0.3755199, 0.38839673, 0.41348691, 0.44805032, 0.50501912, 0.60034622, 0.75920826, 1.0239683", \
                  "0.43738015, 0.45090808, 0.46378211, 0.48886891, 0.52343276, 0.58040314, 0.67573107, 0.83459359, 1.0993577");
        }
        rise_transition (delay_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.019042375, 0.037002809, 0.057926344, 0.10154, 0.16294185, 0.26477505, 0.43554812, 0.72038268, 1.1952046", \
                  "0.019037301, 0.036995167, 0.057940013, 0.10154461, 0.16294543, 0.26477383, 0.43554967, 0.72038261, 1.1952046", \
                  "0.019070216, 0.037012122, 0.057937134, 0.10154038, 0.16294266, 0.26477472, 0.43554863, 0.72038288, 1.1952047", \
                  "0.019091325, 0.037023198, 0.057945308, 0.10154813, 0.16294382, 0.26477664, 0.43554828, 0.72038324, 1.195205", \
                  "0.01922252, 0.037082655, 0.057975359, 0.10155844, 0.16295332, 0.26477938, 0.43555149, 0.72038322, 1.195205", \
                  "0.019520388, 0.037218836, 0.058044638, 0.10158248, 0.16296694, 0.26478846, 0.43555336, 0.72038429, 1.1952051", \
                  "0.020081462, 0.037460273, 0.058164421, 0.10164028, 0.16300115, 0.26480173, 0.43555994, 0.72038548, 1.1952049");
        }
        fall_transition (delay_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.015232141, 0.03005417, 0.045597744, 0.07773756, 0.12326908, 0.19910053, 0.32643786, 0.53886248, 0.8929587", \
                  "0.015247001, 0.030037218, 0.045585015, 0.077734781, 0.12326482, 0.19909721, 0.32643707, 0.5388616, 0.89295834", \
                  "0.015221149, 0.030050263, 0.045592657, 0.077737008, 0.12326725, 0.1990997, 0.32643776, 0.53886235, 0.8929622", \
                  "0.01525631, 0.030042297, 0.045589032, 0.077739239, 0.12326836, 0.19909998, 0.32643587, 0.53886158, 0.89296164", \
                  "0.015252247, 0.030048599, 0.045589954, 0.077738211, 0.12327298, 0.19910237, 0.32643686, 0.53886133, 0.89296186", \
                  "0.015218484, 0.030022495, 0.045587709, 0.077723621, 0.12326955, 0.19910211, 0.32643805, 0.53886213, 0.8929615", \
                  "0.015196476, 0.030024146, 0.045579004, 0.077719408, 0.12326501, 0.19910112, 0.32643841, 0.5388612, 0.89296095");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (delay_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.23948626, 0.26367342, 0.28854646, 0.323049, 0.3799793, 0.47524962, 0.63399906, 0.89825835", \
                  "0.27789426, 0.30207991, 0.32695167, 0.361454, 0.41838462, 0.51365654, 0.67242607, 0.93676561", \
                  "0.3104262, 0.33678692, 0.36186472, 0.39644811, 0.45348112, 0.54889536, 0.70781136, 0.97228742", \
                  "0.37093759, 0.39729404, 0.42237707, 0.45697118, 0.5140186, 0.6094575, 0.76842822, 1.0330604", \
                  "0.44730406, 0.47360977, 0.49869854, 0.53330523, 0.59037617, 0.68585221, 0.84489464, 1.1097294", \
                  "0.54531409, 0.57153391, 0.59661453, 0.63121936, 0.68829561, 0.78378613, 0.94286625, 1.2078551", \
                  "0.67610052, 0.70219014, 0.72724863, 0.76184443, 0.81891406, 0.91440774, 1.0735074, 1.3385814");
        }
        fall_transition (delay_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.017859596, 0.046649651, 0.078427708, 0.12374689, 0.19938608, 0.32655794, 0.53889079, 0.89296611", \
                  "0.017877089, 0.046654538, 0.078430158, 0.12374753, 0.19938643, 0.32655855, 0.53889225, 0.89296968", \
                  "0.01787462, 0.046654343, 0.078429032, 0.12374782, 0.1993866, 0.32655848, 0.5388922, 0.89296959", \
                  "0.017861375, 0.046655827, 0.078436028, 0.12374861, 0.19938662, 0.32655841, 0.53889223, 0.89296973", \
                  "0.01792609, 0.046665786, 0.078445768, 0.12374884, 0.19938922, 0.32655854, 0.5388904, 0.89296879", \
                  "0.017906324, 0.04667988, 0.078452131, 0.12375765, 0.19939153, 0.32655931, 0.53889177, 0.89296886", \
                  "0.017970585, 0.046709417, 0.078468226, 0.12376637, 0.19939558, 0.32656109, 0.53889189, 0.89296864");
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
          values ("0.12674117, 0.15385181, 0.17474978, 0.2098389, 0.25443988, 0.32648793, 0.44655293, 0.64640635, 0.97933548", \
                  "0.17004158, 0.19714355, 0.21803085, 0.25310194, 0.29769192, 0.36973525, 0.48980245, 0.68966081, 1.0225952", \
                  "0.20103931, 0.22814779, 0.24903338, 0.2840926, 0.32867334, 0.40071246, 0.52078142, 0.72064512, 1.0535864", \
                  "0.23793629, 0.26507006, 0.28595982, 0.32102334, 0.36560275, 0.43764002, 0.55771093, 0.75758257, 1.090533", \
                  "0.2765623, 0.30364887, 0.32452884, 0.35960973, 0.40420461, 0.47624431, 0.5963174, 0.79619219, 1.1291471", \
                  "0.32577919, 0.35277254, 0.37361939, 0.40868295, 0.45328161, 0.52532403, 0.64539506, 0.84527213, 1.1782296", \
                  "0.40122906, 0.42813598, 0.44892817, 0.48395091, 0.52854112, 0.60058299, 0.72065217, 0.92052346, 1.2534768");
        }
        cell_fall (delay_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.13952121, 0.1723456, 0.19577028, 0.2308436, 0.27077625, 0.33065434, 0.42708713, 0.5863004, 0.85123936", \
                  "0.18281194, 0.21561699, 0.23905168, 0.27414571, 0.3140957, 0.37398433, 0.47042292, 0.62963822, 0.89457835", \
                  "0.21448389, 0.24723754, 0.27067102, 0.30579296, 0.34576438, 0.40567018, 0.50212102, 0.66134386, 0.92628905", \
                  "0.25615402, 0.28874972, 0.31216716, 0.34732327, 0.38734024, 0.44728559, 0.54377095, 0.70301426, 0.96797151", \
                  "0.30203331, 0.33482477, 0.35830337, 0.39353321, 0.43360448, 0.49360653, 0.59012514, 0.74939258, 1.014364", \
                  "0.35955018, 0.393018, 0.41673314, 0.45212727, 0.49228107, 0.55234956, 0.64891126, 0.8081911, 1.0731743", \
                  "0.44327006, 0.47795393, 0.5021017, 0.53780473, 0.57810661, 0.63827097, 0.73488474, 0.89420281, 1.1592227");
        }
        rise_transition (delay_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.024662088, 0.049071011, 0.069850496, 0.10974924, 0.16751327, 0.26707495, 0.43713684, 0.72188983, 1.1967073", \
                  "0.024646563, 0.049038555, 0.069828002, 0.10974214, 0.16750601, 0.26707342, 0.43713624, 0.72188907, 1.1967072", \
                  "0.024629455, 0.049043183, 0.069825387, 0.10974117, 0.1675095, 0.26707364, 0.43713676, 0.7218897, 1.1967115", \
                  "0.024667617, 0.049086161, 0.069877294, 0.10978029, 0.16753059, 0.26707988, 0.43713379, 0.72188714, 1.196711", \
                  "0.024603272, 0.049063571, 0.069886955, 0.10981822, 0.16757727, 0.2670974, 0.43713186, 0.72188303, 1.1967083", \
                  "0.024525642, 0.048977195, 0.069812159, 0.10978705, 0.16757611, 0.26710395, 0.43712974, 0.72187738, 1.1967051", \
                  "0.024529598, 0.048873556, 0.069701185, 0.10970851, 0.16754784, 0.26709722, 0.43712113, 0.72185689, 1.1966842");
        }
        fall_transition (delay_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.031541868, 0.056083816, 0.073160576, 0.10153378, 0.140993, 0.2104836, 0.33316717, 0.54329366, 0.89676478", \
                  "0.031603595, 0.056160427, 0.073226273, 0.10157868, 0.14101159, 0.21049454, 0.33316948, 0.54329365, 0.89676507", \
                  "0.031648067, 0.056238515, 0.073322977, 0.10164755, 0.14104022, 0.21050159, 0.33317373, 0.54329531, 0.89676508", \
                  "0.031874767, 0.056453218, 0.073505138, 0.10177722, 0.14110923, 0.21054273, 0.33319626, 0.5433081, 0.89676784", \
                  "0.033069095, 0.057224402, 0.074074535, 0.10211971, 0.1413171, 0.21066778, 0.33327111, 0.54334348, 0.89678681", \
                  "0.035244209, 0.058768449, 0.075229251, 0.10283456, 0.14173699, 0.2109099, 0.33339639, 0.54340061, 0.89681419", \
                  "0.038283719, 0.061200214, 0.077123688, 0.10406321, 0.14249003, 0.21133541, 0.33363242, 0.54354047, 0.89691202");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : preset;
        timing_sense : negative_unate;
        cell_rise (delay_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.19517867, 0.25430806, 0.29293369, 0.33956774, 0.41260994, 0.53302179, 0.73304048, 1.0660866", \
                  "0.23645703, 0.29271061, 0.33133475, 0.37797178, 0.4510197, 0.57143717, 0.77145933, 1.1045038", \
                  "0.27462981, 0.32117144, 0.35878775, 0.405426, 0.47848001, 0.5989041, 0.79893021, 1.1319756", \
                  "0.33503636, 0.38165738, 0.41595671, 0.46038288, 0.53251824, 0.65273927, 0.852754, 1.1858434", \
                  "0.41104498, 0.45805479, 0.49239814, 0.53683162, 0.60898004, 0.72924163, 0.92932258, 1.2625045", \
                  "0.5086322, 0.55609298, 0.59048821, 0.6349341, 0.70709738, 0.82739035, 1.0274921, 1.3607017", \
                  "0.63874522, 0.68694338, 0.72140422, 0.76583985, 0.83798402, 0.95829009, 1.158461, 1.491754");
        }
        rise_transition (delay_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.035386505, 0.082039518, 0.11992366, 0.17513882, 0.27231966, 0.4406665, 0.72475283, 1.1994459", \
                  "0.03539425, 0.08204849, 0.11992208, 0.17513804, 0.2723183, 0.44066713, 0.72475511, 1.1994509", \
                  "0.035413927, 0.082062644, 0.1199376, 0.1751462, 0.27232122, 0.44066758, 0.72475521, 1.1994509", \
                  "0.035508125, 0.082122765, 0.11996952, 0.17515186, 0.2723171, 0.44066791, 0.72475618, 1.1994517", \
                  "0.035732554, 0.082256463, 0.12004837, 0.17515847, 0.27226282, 0.44057958, 0.72469219, 1.1994248", \
                  "0.036035416, 0.082443631, 0.12019587, 0.17527262, 0.27234356, 0.44059941, 0.72462263, 1.1993039", \
                  "0.036651718, 0.082742422, 0.12036542, 0.17535041, 0.27236375, 0.44062048, 0.72467239, 1.1993226");
        }
      }
    }
  }
}
