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
      capacitance : 0.0029274995;
      rise_capacitance : 0.0029900464;
      fall_capacitance : 0.0028649526;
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
          values ("0.021452498, 0.025913931, 0.030044568, 0.038127996, 0.053979803, 0.085294274, 0.12869356, 0.20033768, 0.32020936, 0.51993561, 0.85277534", \
                  "0.032213952, 0.040645185, 0.047214594, 0.057404256, 0.074556995, 0.1059581, 0.14945064, 0.2211832, 0.34112381, 0.54089859, 0.87377028", \
                  "0.037847993, 0.048175863, 0.057087668, 0.071928025, 0.093107795, 0.12687638, 0.1703726, 0.24211969, 0.36208605, 0.56188603, 0.89477734", \
                  "0.045737732, 0.058583697, 0.069673418, 0.089116877, 0.12068909, 0.16413008, 0.21190316, 0.28388255, 0.40382074, 0.60361488, 0.93651226", \
                  "0.055682663, 0.072289169, 0.0867559, 0.11142073, 0.1525616, 0.21799636, 0.28295527, 0.36583394, 0.4879907, 0.68766365, 1.0204694", \
                  "0.063001371, 0.081807489, 0.098544538, 0.12767065, 0.17518109, 0.25211876, 0.33689319, 0.43731906, 0.57120335, 0.77213795, 1.1047847", \
                  "0.069159804, 0.089545686, 0.10789229, 0.14027915, 0.19386083, 0.2790407, 0.37573288, 0.49840145, 0.6469609, 0.8567069, 1.1892609", \
                  "0.084645349, 0.11235917, 0.13580659, 0.17589727, 0.24528368, 0.35760457, 0.48268881, 0.65551405, 0.88641948, 1.1597256, 1.5257746", \
                  "0.09338023, 0.12654815, 0.1547537, 0.20240249, 0.28076397, 0.41178701, 0.55987334, 0.75997203, 1.0382314, 1.3995272, 1.8278184", \
                  "0.098809488, 0.13636685, 0.16842917, 0.22278677, 0.30996527, 0.45404496, 0.62045683, 0.84442267, 1.1550782, 1.5774625, 2.0927969");
        }
        cell_fall (delay_10x11) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.021030945, 0.024874466, 0.028274427, 0.034712612, 0.047309903, 0.072197942, 0.10670532, 0.16368532, 0.2590346, 0.41791237, 0.68268551", \
                  "0.035795919, 0.04301904, 0.048497494, 0.057190969, 0.071699529, 0.097120546, 0.13167125, 0.18869204, 0.28407313, 0.44297266, 0.70775994", \
                  "0.042031989, 0.05388877, 0.062617255, 0.075034064, 0.093023254, 0.12165783, 0.15680331, 0.21379618, 0.30916668, 0.46806378, 0.73285119", \
                  "0.049824048, 0.064749821, 0.077687911, 0.099417838, 0.12739736, 0.16428356, 0.20476583, 0.26387093, 0.35912769, 0.51795609, 0.78270493", \
                  "0.060520018, 0.078509029, 0.094794505, 0.12351167, 0.17066932, 0.23196884, 0.28711354, 0.3575599, 0.45988502, 0.61848946, 0.88302266", \
                  "0.069557237, 0.088912276, 0.10695749, 0.13962673, 0.19499306, 0.28033011, 0.354622, 0.44014746, 0.55378637, 0.71962805, 0.98381549", \
                  "0.077990334, 0.098192367, 0.11725574, 0.15248986, 0.2136643, 0.31211221, 0.40981982, 0.51362281, 0.64073722, 0.81817721, 1.0848654", \
                  "0.10229937, 0.12973477, 0.15281202, 0.19272797, 0.266226, 0.39292852, 0.53868087, 0.72842671, 0.93028544, 1.1634616, 1.4740583", \
                  "0.11955407, 0.15260898, 0.18059244, 0.22758726, 0.30633592, 0.44782825, 0.61694135, 0.84927447, 1.1440371, 1.4531996, 1.8196139", \
                  "0.13334387, 0.17093992, 0.202896, 0.25680989, 0.34271981, 0.49278843, 0.67760476, 0.93769895, 1.2924848, 1.6936192, 2.1311546");
        }
        rise_transition (delay_10x11) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.012039643, 0.016819509, 0.022025994, 0.032776284, 0.054930923, 0.099248249, 0.16097597, 0.26306316, 0.43400794, 0.71891446, 1.1937573", \
                  "0.023370676, 0.028611187, 0.03276114, 0.040764981, 0.058353665, 0.099939675, 0.16097616, 0.26306283, 0.43400775, 0.71891445, 1.1937573", \
                  "0.029262686, 0.0375097, 0.043994919, 0.053320986, 0.06952081, 0.10488173, 0.16257227, 0.26306272, 0.43400786, 0.71891443, 1.1937573", \
                  "0.038235808, 0.048657656, 0.057706732, 0.073094799, 0.094091922, 0.12685363, 0.17449586, 0.26739426, 0.43411708, 0.71891441, 1.1937572", \
                  "0.051635448, 0.064998392, 0.076636564, 0.09698411, 0.13037755, 0.17562779, 0.22225857, 0.29765581, 0.4466777, 0.72051653, 1.1937573", \
                  "0.062704332, 0.078070826, 0.091595972, 0.1150714, 0.15446301, 0.21517903, 0.27135072, 0.34701725, 0.47663324, 0.73272649, 1.1943611", \
                  "0.072762787, 0.089519851, 0.10448766, 0.13062419, 0.17442609, 0.24441245, 0.31508142, 0.39720067, 0.52158828, 0.75532556, 1.2021572", \
                  "0.10982443, 0.1291842, 0.14736125, 0.18048263, 0.23698553, 0.32844221, 0.43249651, 0.56762931, 0.72080966, 0.93081325, 1.2962394", \
                  "0.14256297, 0.1658524, 0.18539944, 0.22193789, 0.28666803, 0.39287393, 0.5145581, 0.68037899, 0.89145397, 1.1308463, 1.4770112", \
                  "0.17273675, 0.19937225, 0.22186733, 0.26028952, 0.33048727, 0.44854167, 0.58308929, 0.76986783, 1.0225713, 1.3164121, 1.6807452");
        }
        fall_transition (delay_10x11) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.0093342813, 0.012833361, 0.016586438, 0.024446845, 0.040754534, 0.073801688, 0.11983653, 0.19596796, 0.32344803, 0.5359167, 0.89003062", \
                  "0.022258532, 0.024777746, 0.026762845, 0.032264008, 0.045347572, 0.075418739, 0.12000709, 0.19596767, 0.32344832, 0.5359169, 0.89003048", \
                  "0.032361121, 0.037866239, 0.04119994, 0.045877153, 0.055707398, 0.081564522, 0.12314492, 0.19647631, 0.32344788, 0.53591673, 0.89003063", \
                  "0.042008964, 0.054415631, 0.063350404, 0.072942418, 0.08378447, 0.10270603, 0.13729817, 0.20392574, 0.32527883, 0.53591684, 0.89003057", \
                  "0.053650004, 0.070380934, 0.085273035, 0.10925235, 0.13572399, 0.15997428, 0.18449694, 0.23761036, 0.34370999, 0.54226992, 0.8900306", \
                  "0.063571762, 0.081881179, 0.098708128, 0.12858203, 0.17333009, 0.21414401, 0.24345947, 0.28512261, 0.37747274, 0.56046387, 0.89604646", \
                  "0.073064296, 0.092106797, 0.11010163, 0.14285713, 0.19690827, 0.26060542, 0.30049653, 0.34282761, 0.42164977, 0.58801405, 0.90977889", \
                  "0.11157713, 0.13034929, 0.14953444, 0.18728638, 0.25628647, 0.37074818, 0.48010044, 0.56599838, 0.64617309, 0.76384006, 1.0234358", \
                  "0.14679502, 0.16919116, 0.18785174, 0.22599006, 0.30057774, 0.43254478, 0.58246628, 0.74431479, 0.87062526, 0.99480301, 1.202093", \
                  "0.17931567, 0.205304, 0.2268038, 0.264136, 0.3404998, 0.48219771, 0.65263859, 0.87217503, 1.0665527, 1.2277976, 1.4162028");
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
      capacitance : 0.0027598832;
      rise_capacitance : 0.0028102942;
      fall_capacitance : 0.0027094723;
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
      capacitance : 0.0012072018;
      rise_capacitance : 0.0011820011;
      fall_capacitance : 0.0012324025;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_1x1) {
          index_1 ("0.0186");
          index_2 ("0.0186");
          values ("0.11853226");
        }
        fall_constraint (constraint_1x1) {
          index_1 ("0.0186");
          index_2 ("0.0186");
          values ("0.11644236");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_1x1) {
          index_1 ("0.0186");
          index_2 ("0.0186");
          values ("-0.045947806");
        }
        fall_constraint (constraint_1x1) {
          index_1 ("0.0186");
          index_2 ("0.0186");
          values ("-0.021968072");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0036665751;
      rise_capacitance : 0.0036108402;
      fall_capacitance : 0.0037223101;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_1x1) {
          index_1 ("0.0186");
          index_2 ("0.0186");
          values ("0.12778135");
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
          values ("0.1822211, 0.19543676, 0.21036706, 0.24117458, 0.28437445, 0.35587112, 0.47562356, 0.67526707, 1.008054", \
                  "0.22552547, 0.23873573, 0.25366579, 0.28447053, 0.32766822, 0.39916377, 0.51891759, 0.71856175, 1.0513488", \
                  "0.25719439, 0.27041456, 0.28533693, 0.31613921, 0.35933068, 0.43082603, 0.55057994, 0.75022428, 1.0830116", \
                  "0.29882522, 0.31206298, 0.32697299, 0.35775223, 0.40093561, 0.47242571, 0.59217863, 0.79182385, 1.1246119", \
                  "0.34506105, 0.35821699, 0.37307697, 0.40381194, 0.44697342, 0.51845509, 0.63820606, 0.83785037, 1.1706388", \
                  "0.40347634, 0.41641706, 0.43118415, 0.46184423, 0.50497149, 0.57643546, 0.69617703, 0.89581829, 1.2286048", \
                  "0.48869552, 0.50128508, 0.51591851, 0.54646656, 0.58954476, 0.66097759, 0.78070328, 0.98033624, 1.313119");
        }
        cell_fall (delay_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.16303723, 0.17656862, 0.18944658, 0.21453298, 0.24908935, 0.30605415, 0.40137162, 0.56013874, 0.82434096", \
                  "0.20631916, 0.21985655, 0.23273372, 0.25782237, 0.29237988, 0.34934481, 0.44466631, 0.60347198, 0.86781785", \
                  "0.23732204, 0.25085403, 0.26373343, 0.2888228, 0.32338075, 0.38034722, 0.4756705, 0.63449908, 0.898953", \
                  "0.27424618, 0.28777873, 0.30065873, 0.32575101, 0.36031097, 0.41727818, 0.51260317, 0.67145323, 0.93604859", \
                  "0.31284041, 0.3263726, 0.33925032, 0.36434232, 0.39890454, 0.45587302, 0.55119857, 0.7100589, 0.97477496", \
                  "0.36198543, 0.37551981, 0.38839663, 0.4134868, 0.44805021, 0.50501901, 0.60034612, 0.75920816, 1.0239682", \
                  "0.43738018, 0.45090814, 0.46378216, 0.48886895, 0.52343281, 0.58040318, 0.67573113, 0.83459359, 1.0993577");
        }
        rise_transition (delay_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.019042282, 0.037002783, 0.057926299, 0.10153989, 0.16294196, 0.2647749, 0.43554798, 0.72038251, 1.1952045", \
                  "0.019037297, 0.03699518, 0.057939946, 0.10154449, 0.16294552, 0.26477375, 0.43554953, 0.72038247, 1.1952044", \
                  "0.019070144, 0.037012089, 0.057937041, 0.10154025, 0.16294252, 0.2647746, 0.43554846, 0.7203827, 1.1952045", \
                  "0.019091245, 0.037023177, 0.057945246, 0.10154801, 0.16294345, 0.26477643, 0.43554815, 0.72038307, 1.1952048", \
                  "0.019222451, 0.037082636, 0.057975272, 0.10155832, 0.16295287, 0.2647792, 0.43555136, 0.7203831, 1.1952049", \
                  "0.019520343, 0.03721882, 0.05804455, 0.10158235, 0.16296679, 0.26478824, 0.43555308, 0.72038412, 1.195205", \
                  "0.020081439, 0.037460242, 0.058164376, 0.10164016, 0.16300101, 0.26480158, 0.43555974, 0.72038531, 1.1952047");
        }
        fall_transition (delay_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.015232011, 0.030054125, 0.045597697, 0.07773753, 0.12326905, 0.1991005, 0.32643784, 0.53886247, 0.89295869", \
                  "0.015246866, 0.030037146, 0.045584989, 0.077734743, 0.12326479, 0.19909719, 0.32643706, 0.53886158, 0.89295832", \
                  "0.015221036, 0.030050216, 0.04559261, 0.077736976, 0.12326722, 0.19909968, 0.32643775, 0.53886234, 0.89296219", \
                  "0.015256175, 0.030042232, 0.045589001, 0.077739205, 0.12326833, 0.19909997, 0.32643585, 0.53886157, 0.89296162", \
                  "0.015252112, 0.030048547, 0.04558991, 0.077738177, 0.12327295, 0.19910234, 0.32643684, 0.53886133, 0.89296184", \
                  "0.015218331, 0.030022448, 0.04558767, 0.077723588, 0.12326952, 0.19910209, 0.32643804, 0.53886212, 0.89296148", \
                  "0.015196337, 0.030024093, 0.045578965, 0.077719371, 0.12326498, 0.1991011, 0.3264384, 0.53886089, 0.89296096");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (delay_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.2394848, 0.26367197, 0.28854501, 0.32304755, 0.37997786, 0.47524817, 0.63399761, 0.89825691", \
                  "0.27789261, 0.30207827, 0.32695002, 0.36145236, 0.41838297, 0.51365489, 0.67242443, 0.93676397", \
                  "0.31042328, 0.33678397, 0.36186177, 0.39644516, 0.45347817, 0.54889241, 0.70780842, 0.97228448", \
                  "0.37093376, 0.39729018, 0.42237322, 0.45696732, 0.51401474, 0.60945365, 0.76842437, 1.0330566", \
                  "0.44729878, 0.47360453, 0.49869328, 0.53329998, 0.59037091, 0.68584698, 0.8448894, 1.1097242", \
                  "0.54530738, 0.57152731, 0.59660795, 0.63121278, 0.68828902, 0.78377954, 0.94285967, 1.2078485", \
                  "0.676092, 0.70218158, 0.72724009, 0.76183586, 0.81890551, 0.91439919, 1.0734989, 1.3385728");
        }
        fall_transition (delay_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.017859586, 0.046649638, 0.078427647, 0.12374685, 0.19938606, 0.32655793, 0.53889074, 0.8929661", \
                  "0.017877035, 0.046654509, 0.07843014, 0.1237475, 0.19938641, 0.32655854, 0.53889224, 0.89296967", \
                  "0.017874608, 0.046654326, 0.078429025, 0.12374778, 0.19938657, 0.32655846, 0.53889219, 0.89296957", \
                  "0.01786098, 0.046655765, 0.078436002, 0.12374856, 0.19938658, 0.32655839, 0.53889221, 0.89296971", \
                  "0.017925984, 0.046665645, 0.078445704, 0.12374884, 0.19938921, 0.32655853, 0.53889038, 0.89296878", \
                  "0.017906347, 0.046679745, 0.078452067, 0.12375764, 0.19939152, 0.32655931, 0.53889176, 0.89296885", \
                  "0.017969814, 0.046709269, 0.078468145, 0.12376637, 0.19939557, 0.32656108, 0.53889188, 0.89296863");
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
          values ("0.12674083, 0.15385154, 0.17474947, 0.20983855, 0.25443955, 0.3264876, 0.44655261, 0.64640602, 0.97933515", \
                  "0.17004128, 0.19714332, 0.21803058, 0.25310164, 0.29769162, 0.36973496, 0.48980216, 0.68966052, 1.0225949", \
                  "0.20103906, 0.2281476, 0.24903315, 0.28409234, 0.32867309, 0.40071222, 0.52078118, 0.72064488, 1.0535861", \
                  "0.2379362, 0.26507003, 0.28595975, 0.32102324, 0.36560265, 0.43763993, 0.55771084, 0.75758249, 1.0905329", \
                  "0.27656239, 0.30364902, 0.32452894, 0.35960979, 0.40420468, 0.47624439, 0.59631748, 0.79619228, 1.1291472", \
                  "0.32577943, 0.35277284, 0.37361963, 0.40868316, 0.45328183, 0.52532425, 0.64539528, 0.84527236, 1.1782299", \
                  "0.40122945, 0.42813643, 0.44892856, 0.48395126, 0.52854147, 0.60058335, 0.72065252, 0.92052364, 1.2534772");
        }
        cell_fall (delay_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.13952027, 0.17234455, 0.19576924, 0.23084267, 0.27077552, 0.33065359, 0.4270864, 0.58629968, 0.85123861", \
                  "0.18281102, 0.21561598, 0.23905067, 0.27414482, 0.31409498, 0.37398364, 0.47042226, 0.62963756, 0.89457774", \
                  "0.21448298, 0.24723653, 0.27067001, 0.30579208, 0.34576359, 0.40566941, 0.50212034, 0.66134319, 0.92628837", \
                  "0.2561531, 0.28874871, 0.31216616, 0.34732239, 0.38733935, 0.4472848, 0.54377027, 0.70301365, 0.96797095", \
                  "0.30203236, 0.33482372, 0.35830234, 0.39353229, 0.43360362, 0.49360578, 0.59012437, 0.74939184, 1.0143633", \
                  "0.35954915, 0.39301687, 0.41673202, 0.45212626, 0.49228015, 0.55234875, 0.64891043, 0.8081904, 1.0731736", \
                  "0.44326887, 0.47795265, 0.5021004, 0.53780354, 0.57810551, 0.63826995, 0.73488376, 0.89420188, 1.1592218");
        }
        rise_transition (delay_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.024661957, 0.049070963, 0.069850367, 0.10974907, 0.16751312, 0.2670748, 0.43713666, 0.72188965, 1.1967071", \
                  "0.024646411, 0.049038492, 0.06982786, 0.10974196, 0.16750586, 0.26707327, 0.43713606, 0.72188889, 1.196707", \
                  "0.024629314, 0.049043125, 0.069825248, 0.10974098, 0.16750935, 0.26707349, 0.43713658, 0.72188951, 1.1967113", \
                  "0.024667461, 0.049086092, 0.069877146, 0.1097801, 0.16753043, 0.26707973, 0.43713361, 0.72188696, 1.1967108", \
                  "0.024603123, 0.049063497, 0.069886802, 0.10981803, 0.16757711, 0.26709724, 0.43713168, 0.72188284, 1.1967081", \
                  "0.02452552, 0.048977115, 0.069811999, 0.10978685, 0.16757595, 0.26710379, 0.43712956, 0.72187719, 1.1967049", \
                  "0.02452947, 0.048873464, 0.069701019, 0.1097083, 0.16754768, 0.26709706, 0.43712094, 0.72185635, 1.1966841");
        }
        fall_transition (delay_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.031541591, 0.056083609, 0.073160539, 0.10153393, 0.14099336, 0.21048378, 0.33316727, 0.54329368, 0.89676479", \
                  "0.031603289, 0.056160201, 0.073226255, 0.10157886, 0.14101192, 0.21049476, 0.33316961, 0.5432937, 0.8967651", \
                  "0.031647742, 0.056238261, 0.073322956, 0.10164772, 0.14104044, 0.21050165, 0.33317382, 0.54329534, 0.89676509", \
                  "0.031874449, 0.056452988, 0.073505109, 0.10177738, 0.1411093, 0.21054279, 0.33319635, 0.54330814, 0.89676788", \
                  "0.03306887, 0.057224164, 0.074074496, 0.10211986, 0.14131732, 0.21066794, 0.33327116, 0.54334354, 0.89678683", \
                  "0.035243991, 0.058768234, 0.075229204, 0.10283471, 0.14173719, 0.21091014, 0.33339645, 0.5434007, 0.89681422", \
                  "0.038283584, 0.06119998, 0.077123618, 0.10406335, 0.14249022, 0.21133558, 0.33363254, 0.54354051, 0.89691205");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : preset;
        timing_sense : negative_unate;
        cell_rise (delay_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.19517755, 0.25430699, 0.29293256, 0.33956661, 0.41260881, 0.53302066, 0.73303941, 1.0660855", \
                  "0.23645466, 0.29270933, 0.33133343, 0.37797046, 0.45101837, 0.57143585, 0.771458, 1.1045025", \
                  "0.27462717, 0.32116889, 0.35878597, 0.40542421, 0.47847822, 0.59890232, 0.79892842, 1.1319739", \
                  "0.3350328, 0.38165391, 0.41595326, 0.46037944, 0.53251482, 0.65273585, 0.85275059, 1.18584", \
                  "0.41103999, 0.45804995, 0.49239331, 0.53682681, 0.60897523, 0.72923681, 0.92931778, 1.2624997", \
                  "0.50862584, 0.55608681, 0.59048208, 0.63492799, 0.70709128, 0.82738424, 1.027486, 1.3606956", \
                  "0.63873686, 0.68693525, 0.72139612, 0.76583178, 0.83797596, 0.95828205, 1.1584529, 1.4917459");
        }
        rise_transition (delay_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.035386346, 0.08203938, 0.11992341, 0.17513862, 0.27231945, 0.44066627, 0.72475256, 1.1994457", \
                  "0.035394128, 0.082048342, 0.11992182, 0.17513786, 0.2723181, 0.4406669, 0.72475486, 1.1994507", \
                  "0.035413831, 0.082062505, 0.11993733, 0.17514599, 0.27232101, 0.44066735, 0.72475496, 1.1994506", \
                  "0.035508009, 0.082122546, 0.1199693, 0.17515168, 0.2723169, 0.44066768, 0.72475593, 1.1994514", \
                  "0.035732409, 0.082256251, 0.12004814, 0.17515825, 0.27226269, 0.44057933, 0.72469192, 1.1994245", \
                  "0.036035378, 0.082443438, 0.12019561, 0.17527242, 0.27234335, 0.44059918, 0.72462236, 1.1993036", \
                  "0.036651768, 0.082742226, 0.12036515, 0.17535021, 0.27236353, 0.44062022, 0.72467214, 1.1993223");
        }
      }
    }
  }
}
