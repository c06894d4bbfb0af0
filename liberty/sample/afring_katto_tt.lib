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
    cell_leakage_power : 48.290302;
    leakage_power () {
      when : "!A";
      value : 37.489516;
    }
    leakage_power () {
      when : "A";
      value : 59.091089;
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
      capacitance : 0.0029268876;
      rise_capacitance : 0.0029898998;
      fall_capacitance : 0.0028638754;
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
          values ("0.021487991, 0.025953603, 0.030091372, 0.038188325, 0.054066168, 0.085431348, 0.12890067, 0.20066037, 0.32072475, 0.52077269, 0.85414857", \
                  "0.032300136, 0.040740519, 0.047302945, 0.057498164, 0.074667581, 0.10612074, 0.1496845, 0.22153291, 0.34166716, 0.54176398, 0.87517201", \
                  "0.037960463, 0.048308257, 0.057232861, 0.07207797, 0.093261902, 0.12706406, 0.17063202, 0.24249594, 0.36265666, 0.56277914, 0.89620707", \
                  "0.045893306, 0.058760535, 0.069875448, 0.089354281, 0.12095638, 0.16440135, 0.21222308, 0.28431068, 0.40444461, 0.60456232, 0.93799707", \
                  "0.05590158, 0.072548732, 0.087045833, 0.11175393, 0.15297829, 0.21849404, 0.28344681, 0.36640021, 0.48871809, 0.68871761, 1.0220633", \
                  "0.063264319, 0.082127306, 0.098906252, 0.12809482, 0.17569591, 0.25277364, 0.33761707, 0.43805437, 0.57206971, 0.77329611, 1.1064856", \
                  "0.069476518, 0.089913405, 0.108313, 0.14077807, 0.19446376, 0.27981508, 0.37665401, 0.49934222, 0.64798509, 0.85796865, 1.1910671", \
                  "0.085165352, 0.11293146, 0.13642127, 0.17661819, 0.24619002, 0.35874424, 0.48407877, 0.65720721, 0.88828502, 1.1616447, 1.5280629", \
                  "0.094086456, 0.12732114, 0.15558061, 0.20331486, 0.28189326, 0.41324236, 0.56161625, 0.76212409, 1.0408404, 1.4022912, 1.8307336", \
                  "0.099693139, 0.13732916, 0.16945521, 0.22391486, 0.31126912, 0.45575947, 0.62254365, 0.84692682, 1.1582021, 1.5811751, 2.0964608");
        }
        cell_fall (delay_10x11) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.02103254, 0.024875866, 0.028275613, 0.034713577, 0.047310612, 0.072198408, 0.10670564, 0.16368552, 0.25903472, 0.41791245, 0.68268555", \
                  "0.035796157, 0.043019972, 0.048498571, 0.057192072, 0.071700489, 0.097121263, 0.13167179, 0.18869241, 0.28407338, 0.44297281, 0.70776003", \
                  "0.042025967, 0.053885178, 0.06261561, 0.075033757, 0.093023447, 0.12165817, 0.15680362, 0.21379642, 0.30916686, 0.46806389, 0.73285126", \
                  "0.049809548, 0.064734464, 0.077674161, 0.099408914, 0.12739355, 0.16428189, 0.20476488, 0.26387036, 0.35912732, 0.51795584, 0.78270477", \
                  "0.060498773, 0.078481868, 0.094763538, 0.12347907, 0.17064344, 0.231958, 0.28710741, 0.35755599, 0.45988248, 0.61848768, 0.88302143", \
                  "0.069531894, 0.088879645, 0.10691849, 0.13957908, 0.19494413, 0.28030007, 0.35460625, 0.44013813, 0.55378024, 0.71962399, 0.98381261", \
                  "0.077956628, 0.098155168, 0.11721145, 0.15243323, 0.21359671, 0.31205494, 0.40978909, 0.51360551, 0.64072639, 0.81816993, 1.0848604", \
                  "0.10219807, 0.12965511, 0.15274155, 0.19265008, 0.26612111, 0.39279313, 0.53855041, 0.72834261, 0.93024091, 1.1634346, 1.4740401", \
                  "0.11936973, 0.15245563, 0.18046172, 0.2274799, 0.30621042, 0.44765273, 0.61673434, 0.84908491, 1.1439261, 1.4531387, 1.8195759", \
                  "0.13306951, 0.17070516, 0.20269036, 0.25664626, 0.34257327, 0.49258817, 0.67734814, 0.93742134, 1.2922611, 1.6935079, 2.1310898");
        }
        rise_transition (delay_10x11) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.012041408, 0.016831015, 0.022047055, 0.032812979, 0.054991159, 0.099359472, 0.1611553, 0.26335746, 0.43449358, 0.71971906, 1.1950934", \
                  "0.023385533, 0.02861407, 0.032755886, 0.040755497, 0.058393395, 0.10004131, 0.16115599, 0.26335765, 0.43449372, 0.71971908, 1.1950934", \
                  "0.029290951, 0.037540171, 0.04401324, 0.053320741, 0.069523463, 0.10495226, 0.16273512, 0.26335768, 0.43449379, 0.71971909, 1.1950934", \
                  "0.038281612, 0.048708016, 0.057764958, 0.073146767, 0.094108604, 0.12686343, 0.17459208, 0.26764919, 0.43459471, 0.71971885, 1.1950933", \
                  "0.051689758, 0.065075601, 0.076730769, 0.097094499, 0.13050255, 0.17567869, 0.22228931, 0.29776336, 0.44706825, 0.72128374, 1.1950934", \
                  "0.062762608, 0.078160999, 0.091705831, 0.11521519, 0.15463485, 0.21532846, 0.27141668, 0.34706911, 0.4768723, 0.73341443, 1.1956671", \
                  "0.072817484, 0.08961143, 0.10461076, 0.13078621, 0.17463897, 0.24465683, 0.31523061, 0.3972714, 0.52170628, 0.7558953, 1.2033886", \
                  "0.10983989, 0.12924341, 0.14748019, 0.18067624, 0.23727922, 0.32885476, 0.43297099, 0.56802742, 0.72098822, 0.93096734, 1.296972", \
                  "0.1425586, 0.16587992, 0.1854643, 0.22212156, 0.2869937, 0.39336654, 0.51519602, 0.68110487, 0.89197999, 1.1310857, 1.4773093", \
                  "0.17270726, 0.1993836, 0.22190682, 0.2604284, 0.3308143, 0.44909521, 0.58385322, 0.77077506, 1.0235383, 1.3169253, 1.6810517");
        }
        fall_transition (delay_10x11) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.0093336587, 0.012832902, 0.016586178, 0.024446721, 0.040754539, 0.073801691, 0.11983653, 0.19596796, 0.32344803, 0.5359167, 0.89003063", \
                  "0.022257083, 0.024776285, 0.026761315, 0.032263086, 0.045347104, 0.075418618, 0.12000706, 0.19596767, 0.32344832, 0.5359169, 0.89003049", \
                  "0.032356573, 0.037865421, 0.041200101, 0.045877287, 0.055707209, 0.081564357, 0.12314486, 0.1964763, 0.32344788, 0.53591674, 0.89003064", \
                  "0.041988614, 0.054402241, 0.063345013, 0.072943913, 0.083788554, 0.10270785, 0.13729877, 0.2039259, 0.32527887, 0.53591684, 0.89003057", \
                  "0.053614763, 0.070339813, 0.085235191, 0.10922853, 0.13572512, 0.15998554, 0.18450554, 0.2376135, 0.3437109, 0.54227017, 0.8900306", \
                  "0.06353903, 0.081829781, 0.098648703, 0.12852712, 0.17330678, 0.21415458, 0.24347799, 0.28513434, 0.37747702, 0.56046512, 0.89604677", \
                  "0.073038395, 0.092057176, 0.11003519, 0.1427778, 0.19684999, 0.26060387, 0.30051864, 0.34285201, 0.4216603, 0.58801765, 0.90977985", \
                  "0.11157273, 0.13032783, 0.14948588, 0.18719012, 0.2561384, 0.37062118, 0.48006412, 0.56603072, 0.6462275, 0.76387314, 1.0234478", \
                  "0.14676714, 0.16918767, 0.18783578, 0.22591864, 0.30041684, 0.43231507, 0.58229277, 0.74428605, 0.87068702, 0.99488459, 1.2021341", \
                  "0.17924282, 0.20528366, 0.22680098, 0.26409672, 0.34035497, 0.48192183, 0.652344, 0.87201376, 1.0665795, 1.2279051, 1.4163005");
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
      capacitance : 0.0027595634;
      rise_capacitance : 0.0028102308;
      fall_capacitance : 0.002708896;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint_1) {
          index_1 ("0.0186");
          values ("0.10611475");
        }
        fall_constraint (mpw_constraint_1) {
          index_1 ("0.0186");
          values ("0.12611401");
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0012069819;
      rise_capacitance : 0.0011819867;
      fall_capacitance : 0.0012319771;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_1x1) {
          index_1 ("0.0186");
          index_2 ("0.0186");
          values ("0.11864359");
        }
        fall_constraint (constraint_1x1) {
          index_1 ("0.0186");
          index_2 ("0.0186");
          values ("0.11618618");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_1x1) {
          index_1 ("0.0186");
          index_2 ("0.0186");
          values ("-0.045980684");
        }
        fall_constraint (constraint_1x1) {
          index_1 ("0.0186");
          index_2 ("0.0186");
          values ("-0.022081059");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.003666908;
      rise_capacitance : 0.003611191;
      fall_capacitance : 0.003722625;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_1x1) {
          index_1 ("0.0186");
          index_2 ("0.0186");
          values ("0.1279805");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_1x1) {
          index_1 ("0.0186");
          index_2 ("0.0186");
          values ("-0.1025");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_constraint_1) {
          index_1 ("0.0186");
          values ("0.098881104");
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
          values ("0.18242738, 0.19565906, 0.21061223, 0.24147254, 0.28474027, 0.35635313, 0.47629874, 0.67626408, 1.0095869", \
                  "0.22573203, 0.23895898, 0.25391429, 0.28476853, 0.32803696, 0.39964828, 0.51959545, 0.71956106, 1.0528841", \
                  "0.25740539, 0.27063856, 0.28558671, 0.31643859, 0.35970058, 0.43131026, 0.55125755, 0.75122384, 1.0845476", \
                  "0.29901663, 0.31227128, 0.32720772, 0.35803601, 0.40128971, 0.47289501, 0.59284095, 0.79280808, 1.1261324", \
                  "0.34520724, 0.35838114, 0.37326754, 0.40405189, 0.44728482, 0.51888167, 0.63882492, 0.83879144, 1.172116", \
                  "0.40358256, 0.41654297, 0.43133694, 0.46204771, 0.50524531, 0.57682445, 0.69675966, 0.89672291, 1.2300457", \
                  "0.48876474, 0.50137407, 0.51603325, 0.5466328, 0.58978204, 0.66133123, 0.78125018, 0.98120488, 1.3145239");
        }
        cell_fall (delay_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.16318998, 0.17672244, 0.18960036, 0.21468637, 0.24924331, 0.30620771, 0.4015251, 0.56029145, 0.82449043", \
                  "0.20648579, 0.22002095, 0.23289731, 0.25798643, 0.29254374, 0.34950878, 0.44482996, 0.60363532, 0.86797867", \
                  "0.23749349, 0.25102596, 0.26390534, 0.28899426, 0.32355269, 0.38051875, 0.47584195, 0.63467016, 0.89912218", \
                  "0.27441836, 0.28794857, 0.30082766, 0.32592041, 0.36048018, 0.41744736, 0.51277218, 0.67162221, 0.93621649", \
                  "0.31299559, 0.32652518, 0.33940286, 0.36449437, 0.39905674, 0.45602492, 0.55135046, 0.71021075, 0.97492642", \
                  "0.3621346, 0.37566835, 0.38854453, 0.41363502, 0.44819822, 0.50516675, 0.60049378, 0.75935575, 1.0241157", \
                  "0.43748987, 0.45101805, 0.46389149, 0.48897852, 0.52354224, 0.58051227, 0.67584015, 0.8347025, 1.0994666");
        }
        rise_transition (delay_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.01904495, 0.03703668, 0.057987229, 0.10165115, 0.16312294, 0.26507122, 0.43603708, 0.72118947, 1.1965431", \
                  "0.019028573, 0.037036356, 0.058000341, 0.10165849, 0.16312774, 0.26507234, 0.43603681, 0.72119004, 1.1965439", \
                  "0.019069985, 0.03704722, 0.058004579, 0.10165852, 0.16312867, 0.26507029, 0.43603815, 0.72119059, 1.1965435", \
                  "0.019093279, 0.037055671, 0.058004654, 0.10166067, 0.16312894, 0.26507208, 0.43603828, 0.72119055, 1.1965438", \
                  "0.019221192, 0.037114782, 0.058040457, 0.10167281, 0.16313712, 0.26507435, 0.43603872, 0.7211898, 1.196544", \
                  "0.019513053, 0.037249509, 0.058108797, 0.1016993, 0.16315264, 0.26508401, 0.43604243, 0.7211919, 1.1965441", \
                  "0.020069637, 0.037491372, 0.058222829, 0.10175346, 0.16318354, 0.26510024, 0.43604773, 0.72119233, 1.1965439");
        }
        fall_transition (delay_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.015231074, 0.030053403, 0.045600187, 0.077737247, 0.12327069, 0.19910168, 0.32643855, 0.53886327, 0.8929596", \
                  "0.015244069, 0.030044017, 0.045582442, 0.077736706, 0.12326543, 0.19909912, 0.32643822, 0.53886272, 0.89295934", \
                  "0.015214521, 0.030049563, 0.045595762, 0.077737215, 0.1232693, 0.19910108, 0.32643854, 0.53886325, 0.89296301", \
                  "0.01525231, 0.030049441, 0.045586345, 0.077739953, 0.12327059, 0.19910008, 0.32643705, 0.53886222, 0.89296267", \
                  "0.01524609, 0.030051536, 0.045594597, 0.077738827, 0.12327414, 0.19910383, 0.32643787, 0.53886215, 0.8929628", \
                  "0.015231962, 0.030015309, 0.045585968, 0.077726541, 0.12326996, 0.19910244, 0.32643842, 0.53886276, 0.89296253", \
                  "0.015192615, 0.03002188, 0.045579855, 0.07771893, 0.12326614, 0.19910191, 0.32643896, 0.5388571, 0.89296184");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (delay_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.23962026, 0.26380488, 0.28867825, 0.32318036, 0.38011045, 0.4753809, 0.63412987, 0.89838641", \
                  "0.27829905, 0.30248243, 0.32735521, 0.36185701, 0.41878706, 0.51405933, 0.67282845, 0.93716588", \
                  "0.31099718, 0.33736313, 0.36243884, 0.39702264, 0.45405348, 0.54946644, 0.70838002, 0.97285205", \
                  "0.37217791, 0.39853239, 0.42361566, 0.45820848, 0.51525527, 0.61069271, 0.76966143, 1.0342905", \
                  "0.44926226, 0.4755669, 0.50065478, 0.53526077, 0.59233081, 0.68780586, 0.84684671, 1.1116791", \
                  "0.54772128, 0.57394398, 0.59902265, 0.63362766, 0.69070271, 0.78619242, 0.94527147, 1.2102586", \
                  "0.67902681, 0.70511043, 0.73017003, 0.76476428, 0.82183316, 0.91732609, 1.0764252, 1.3414971");
        }
        fall_transition (delay_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.017851299, 0.046647133, 0.078429073, 0.12374602, 0.19938582, 0.32655824, 0.53889129, 0.89296686", \
                  "0.017855519, 0.046648489, 0.078428588, 0.12374631, 0.19938602, 0.32655839, 0.53889274, 0.89297025", \
                  "0.017830647, 0.046648135, 0.078433286, 0.12374381, 0.19938435, 0.32655773, 0.53889197, 0.89296984", \
                  "0.017893052, 0.046661082, 0.078437186, 0.12374616, 0.19938517, 0.32655699, 0.53889211, 0.89296988", \
                  "0.017893102, 0.04667156, 0.078439715, 0.123754, 0.19938863, 0.32655949, 0.53889133, 0.89296905", \
                  "0.017950644, 0.046689082, 0.078448185, 0.1237599, 0.19939316, 0.3265615, 0.53889324, 0.89297002", \
                  "0.0179935, 0.046711883, 0.078466725, 0.12376791, 0.1993968, 0.32656237, 0.53889304, 0.89296978");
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
          values ("0.12688625, 0.15401989, 0.17494528, 0.2100896, 0.25475952, 0.32692316, 0.44718283, 0.64735939, 0.98082573", \
                  "0.17019552, 0.19732266, 0.21823811, 0.2533654, 0.29802457, 0.37018343, 0.49044469, 0.69062598, 1.0240978", \
                  "0.20120072, 0.2283345, 0.24924825, 0.2843636, 0.32901352, 0.40116819, 0.52143125, 0.72161803, 1.0550966", \
                  "0.2380951, 0.26525487, 0.28617309, 0.32129292, 0.36594163, 0.4380942, 0.55835961, 0.75855401, 1.0920415", \
                  "0.27670339, 0.30381685, 0.32472567, 0.35986249, 0.4045265, 0.47668212, 0.5969489, 0.79714698, 1.1306389", \
                  "0.32591467, 0.35293684, 0.373813, 0.40893238, 0.45360156, 0.52575955, 0.64602474, 0.84622474, 1.179719", \
                  "0.40132592, 0.42826147, 0.44908377, 0.48416306, 0.52882272, 0.60098061, 0.72124433, 0.92143802, 1.254929");
        }
        cell_fall (delay_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.13965312, 0.17250132, 0.19593638, 0.23101762, 0.27095483, 0.330836, 0.42727011, 0.58648312, 0.85142194", \
                  "0.18294694, 0.2157744, 0.23921934, 0.27432177, 0.31427635, 0.37416802, 0.47060786, 0.62982324, 0.89476307", \
                  "0.21461938, 0.24739546, 0.27084043, 0.30596926, 0.34594557, 0.40585458, 0.50230663, 0.66152945, 0.92647425", \
                  "0.25627428, 0.28889266, 0.31232123, 0.34748453, 0.38750596, 0.44745437, 0.54394087, 0.70318383, 0.96814097", \
                  "0.30211096, 0.33492335, 0.35841184, 0.39364831, 0.43372419, 0.49372893, 0.59024883, 0.74951605, 1.0144872", \
                  "0.35959423, 0.39307681, 0.41679929, 0.45219827, 0.49235564, 0.55242598, 0.64898813, 0.80826778, 1.0732505", \
                  "0.44327986, 0.47797332, 0.50212599, 0.53783216, 0.57813653, 0.63830258, 0.73491699, 0.89423439, 1.159253");
        }
        rise_transition (delay_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.02464788, 0.049090026, 0.069903196, 0.10985555, 0.16769371, 0.26737015, 0.43762544, 0.72269974, 1.1980502", \
                  "0.024642468, 0.049064684, 0.069886753, 0.10985227, 0.16768707, 0.26736716, 0.43762575, 0.72270026, 1.1980501", \
                  "0.024618672, 0.049065051, 0.069880533, 0.10985084, 0.1676917, 0.26736994, 0.43762474, 0.72269959, 1.1980543", \
                  "0.024664862, 0.049113272, 0.069936461, 0.10988851, 0.16771384, 0.26737275, 0.43762447, 0.72269827, 1.198054", \
                  "0.024599702, 0.049090723, 0.0699444, 0.10992641, 0.16775766, 0.26739352, 0.43762239, 0.72269429, 1.1980512", \
                  "0.024531378, 0.049007683, 0.069877856, 0.10990187, 0.16775427, 0.26739815, 0.43762017, 0.72268875, 1.1980481", \
                  "0.024528675, 0.048905995, 0.069761306, 0.10982169, 0.16772881, 0.26739223, 0.43761044, 0.72266415, 1.1980277");
        }
        fall_transition (delay_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.031563172, 0.056114729, 0.073193687, 0.1015623, 0.14101245, 0.21049617, 0.33317524, 0.54329776, 0.89676694", \
                  "0.03162966, 0.056194588, 0.073255668, 0.1016012, 0.14102917, 0.2105076, 0.33317817, 0.5432982, 0.89676764", \
                  "0.031677593, 0.056277244, 0.073354285, 0.10167348, 0.141059, 0.21051571, 0.33318162, 0.54329929, 0.89676787", \
                  "0.03190326, 0.056487025, 0.073535286, 0.10180012, 0.14112884, 0.21055683, 0.33320398, 0.54331215, 0.89677056", \
                  "0.033083683, 0.057253143, 0.074100563, 0.10214121, 0.14133377, 0.21068079, 0.33327887, 0.54334761, 0.8967892", \
                  "0.035242474, 0.058783915, 0.075244724, 0.10284928, 0.14174924, 0.21091899, 0.33340191, 0.54340364, 0.8968162", \
                  "0.038269974, 0.061205695, 0.077130744, 0.10407115, 0.14249806, 0.21134199, 0.3336364, 0.54354172, 0.896912");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : preset;
        timing_sense : negative_unate;
        cell_rise (delay_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.19529269, 0.25449118, 0.29316563, 0.33986782, 0.41302678, 0.53363343, 0.73397506, 1.0675579", \
                  "0.23669283, 0.29316577, 0.33183779, 0.37854278, 0.4517078, 0.57231982, 0.77266486, 1.106246", \
                  "0.2751984, 0.32178516, 0.35959832, 0.40630408, 0.47947563, 0.60009418, 0.80044334, 1.1340255", \
                  "0.33627288, 0.38293478, 0.41728021, 0.46177355, 0.53402441, 0.65443864, 0.85477411, 1.1883982", \
                  "0.41299075, 0.46005141, 0.49444134, 0.53894321, 0.61120743, 0.7316633, 0.93206629, 1.2657834", \
                  "0.51102861, 0.55854435, 0.59298641, 0.63750098, 0.70978081, 0.83026764, 1.0306909, 1.3644363", \
                  "0.64165318, 0.68990754, 0.72441628, 0.76891905, 0.84117933, 0.9616793, 1.1621726, 1.4960014");
        }
        rise_transition (delay_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.035385698, 0.082082325, 0.12002033, 0.17530869, 0.27261349, 0.44115939, 0.72556645, 1.2007908", \
                  "0.035386723, 0.082086993, 0.12002373, 0.17531014, 0.27261351, 0.44115929, 0.72556861, 1.2007955", \
                  "0.035403365, 0.082106042, 0.12003908, 0.17531668, 0.27261568, 0.44116012, 0.72556888, 1.2007957", \
                  "0.035541989, 0.082174974, 0.12006744, 0.17532504, 0.27261159, 0.44116009, 0.7255698, 1.2007962", \
                  "0.035720331, 0.08230749, 0.12014404, 0.17532959, 0.27255486, 0.44107239, 0.72550674, 1.2007695", \
                  "0.036052009, 0.082500981, 0.12029095, 0.17544341, 0.27263705, 0.44109189, 0.72543575, 1.2006488", \
                  "0.036671527, 0.082797482, 0.1204637, 0.17552199, 0.27265786, 0.44111407, 0.72548642, 1.2006671");
        }
      }
    }
  }
}
