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
      capacitance : 0.0029268883;
      rise_capacitance : 0.002989924;
      fall_capacitance : 0.0028638526;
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
          values ("0.021487928, 0.02595356, 0.030091335, 0.038188295, 0.054066143, 0.085431323, 0.12890064, 0.20066034, 0.32072472, 0.52077266, 0.85414852", \
                  "0.032300138, 0.040740502, 0.047302918, 0.057498137, 0.074667556, 0.10612071, 0.14968453, 0.22153288, 0.34166713, 0.54176394, 0.87517196", \
                  "0.03796052, 0.048308293, 0.057232883, 0.072077963, 0.093261882, 0.12706404, 0.170632, 0.24249591, 0.36265663, 0.5627791, 0.89620702", \
                  "0.045893432, 0.058760622, 0.069875518, 0.089354328, 0.12095639, 0.16440133, 0.21222305, 0.28431065, 0.40444458, 0.60456228, 0.93799703", \
                  "0.055901788, 0.072548895, 0.087045966, 0.11175403, 0.15297835, 0.21849406, 0.2834468, 0.36640019, 0.48871806, 0.68871758, 1.0220632", \
                  "0.063264575, 0.082127517, 0.098906432, 0.12809495, 0.17569601, 0.25277369, 0.33761709, 0.43805436, 0.57206968, 0.77329608, 1.1064856", \
                  "0.069476826, 0.089913651, 0.10831321, 0.14077824, 0.19446388, 0.27981515, 0.37665405, 0.49934222, 0.64798507, 0.85796862, 1.1910671", \
                  "0.085165811, 0.11293182, 0.13642158, 0.17661844, 0.24619021, 0.35874437, 0.48407886, 0.65720726, 0.88828503, 1.1616447, 1.5280629", \
                  "0.094087033, 0.1273216, 0.155581, 0.20331517, 0.2818935, 0.41324254, 0.56161638, 0.76212418, 1.0408405, 1.4022912, 1.8307336", \
                  "0.099693819, 0.13732969, 0.16945567, 0.22391523, 0.3112694, 0.45575969, 0.62254381, 0.84692693, 1.1582021, 1.5811751, 2.0964608");
        }
        cell_fall (delay_10x11) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.021032596, 0.024875936, 0.028275689, 0.034713665, 0.047310711, 0.072198512, 0.10670574, 0.16368563, 0.25903483, 0.41791256, 0.68268566", \
                  "0.03579626, 0.043020075, 0.048498668, 0.057192165, 0.071700581, 0.097121357, 0.13167188, 0.18869252, 0.28407348, 0.44297292, 0.70776014", \
                  "0.042026031, 0.053885287, 0.062615729, 0.075033867, 0.093023546, 0.12165827, 0.15680372, 0.21379652, 0.30916696, 0.468064, 0.73285137", \
                  "0.04980959, 0.064734532, 0.077674248, 0.099409037, 0.12739367, 0.16428199, 0.20476498, 0.26387045, 0.35912742, 0.51795595, 0.78270487", \
                  "0.060498805, 0.078481909, 0.094763596, 0.12347915, 0.17064355, 0.23195813, 0.28710752, 0.35755609, 0.45988255, 0.61848776, 0.88302153", \
                  "0.069531927, 0.088879679, 0.10691853, 0.13957913, 0.19494422, 0.28030019, 0.35460637, 0.44013824, 0.55378034, 0.71962409, 0.98381271", \
                  "0.077956662, 0.098155199, 0.11721148, 0.15243328, 0.21359679, 0.31205505, 0.40978922, 0.51360563, 0.6407265, 0.81817003, 1.0848605", \
                  "0.1021981, 0.12965515, 0.15274159, 0.19265012, 0.26612116, 0.3927932, 0.53855051, 0.72834274, 0.93024104, 1.1634347, 1.4740402", \
                  "0.11936979, 0.15245567, 0.18046176, 0.22747994, 0.30621046, 0.44765279, 0.61673441, 0.84908502, 1.1439262, 1.4531389, 1.819576", \
                  "0.1330696, 0.17070522, 0.2026904, 0.2566463, 0.34257332, 0.49258822, 0.6773482, 0.93742143, 1.2922612, 1.693508, 2.1310899");
        }
        rise_transition (delay_10x11) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.012041499, 0.016831114, 0.022047165, 0.032813097, 0.054991274, 0.099359586, 0.16115541, 0.26335756, 0.43449368, 0.71971915, 1.1950934", \
                  "0.023385571, 0.028614105, 0.032755912, 0.040755526, 0.058393467, 0.10004141, 0.16115614, 0.26335776, 0.43449382, 0.71971917, 1.1950935", \
                  "0.02929097, 0.03754019, 0.044013268, 0.05332076, 0.069523488, 0.10495232, 0.16273521, 0.26335779, 0.43449389, 0.71971918, 1.1950935", \
                  "0.038281635, 0.048708028, 0.057764966, 0.073146777, 0.094108617, 0.12686345, 0.17459213, 0.26764927, 0.4345948, 0.71971894, 1.1950934", \
                  "0.051689823, 0.065075623, 0.076730782, 0.097094504, 0.13050269, 0.1756787, 0.22228932, 0.29776339, 0.44706831, 0.72128382, 1.1950935", \
                  "0.062762728, 0.078161059, 0.091705861, 0.1152152, 0.15463485, 0.21532846, 0.27141668, 0.34706912, 0.47687233, 0.73341449, 1.1956672", \
                  "0.072817652, 0.089611527, 0.10461082, 0.13078623, 0.17463897, 0.24465683, 0.31523061, 0.3972714, 0.52170629, 0.75589533, 1.2033887", \
                  "0.10984018, 0.12924362, 0.14748035, 0.18067633, 0.23727925, 0.32885476, 0.43297098, 0.56802742, 0.72098822, 0.93096734, 1.296972", \
                  "0.14255898, 0.16588021, 0.18546452, 0.22212172, 0.28699378, 0.39336655, 0.51519602, 0.68110486, 0.89197998, 1.1310857, 1.4773093", \
                  "0.1727077, 0.19938394, 0.2219071, 0.26042861, 0.33081442, 0.44909525, 0.58385322, 0.77077505, 1.0235383, 1.3169253, 1.6810517");
        }
        fall_transition (delay_10x11) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.0093337041, 0.012832933, 0.016586204, 0.024446746, 0.040754567, 0.07380172, 0.11983656, 0.19596799, 0.32344806, 0.53591673, 0.89003065", \
                  "0.022257316, 0.024776431, 0.026761408, 0.032263131, 0.045347129, 0.075418644, 0.12000709, 0.1959677, 0.32344835, 0.53591693, 0.89003051", \
                  "0.032356918, 0.037865666, 0.041200286, 0.045877402, 0.055707253, 0.081564382, 0.12314488, 0.19647632, 0.32344791, 0.53591676, 0.89003066", \
                  "0.041989022, 0.0544026, 0.063345322, 0.07294413, 0.083788676, 0.10270789, 0.1372988, 0.20392592, 0.3252789, 0.53591687, 0.8900306", \
                  "0.053615286, 0.070340253, 0.085235583, 0.10922888, 0.13572536, 0.15998566, 0.18450561, 0.23761353, 0.34371093, 0.5422702, 0.89003063", \
                  "0.063539641, 0.081830289, 0.098649155, 0.12852751, 0.1733071, 0.21415477, 0.24347811, 0.28513439, 0.37747705, 0.56046515, 0.8960468", \
                  "0.073039067, 0.092057747, 0.1100357, 0.14277823, 0.19685035, 0.26060412, 0.3005188, 0.3428521, 0.42166034, 0.58801767, 0.90977987", \
                  "0.11157363, 0.13032857, 0.14948655, 0.18719068, 0.25613886, 0.37062154, 0.48006441, 0.56603091, 0.64622761, 0.76387318, 1.0234478", \
                  "0.14676824, 0.16918856, 0.18783655, 0.2259193, 0.30041738, 0.43231549, 0.58229313, 0.74428632, 0.8706872, 0.99488468, 1.2021341", \
                  "0.17924408, 0.20528468, 0.22680186, 0.26409746, 0.34035557, 0.4819223, 0.65234439, 0.87201409, 1.0665797, 1.2279052, 1.4163006");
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
      capacitance : 0.002759569;
      rise_capacitance : 0.0028102669;
      fall_capacitance : 0.0027088712;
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
      capacitance : 0.001206982;
      rise_capacitance : 0.0011819974;
      fall_capacitance : 0.0012319666;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_1x1) {
          index_1 ("0.0186");
          index_2 ("0.0186");
          values ("0.11864288");
        }
        fall_constraint (constraint_1x1) {
          index_1 ("0.0186");
          index_2 ("0.0186");
          values ("0.11618751");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_1x1) {
          index_1 ("0.0186");
          index_2 ("0.0186");
          values ("-0.045979343");
        }
        fall_constraint (constraint_1x1) {
          index_1 ("0.0186");
          index_2 ("0.0186");
          values ("-0.022086217");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0036669493;
      rise_capacitance : 0.0036112702;
      fall_capacitance : 0.0037226283;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_1x1) {
          index_1 ("0.0186");
          index_2 ("0.0186");
          values ("0.12798098");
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
          values ("0.18242836, 0.19565994, 0.21061307, 0.24147339, 0.28474112, 0.35635398, 0.47629961, 0.67626492, 1.0095877", \
                  "0.22573297, 0.23895983, 0.2539151, 0.28476934, 0.32803778, 0.39964892, 0.51959624, 0.71956191, 1.052885", \
                  "0.25740631, 0.27063939, 0.28558753, 0.3164394, 0.3597014, 0.43131106, 0.55125836, 0.75122465, 1.0845484", \
                  "0.29901756, 0.31227211, 0.32720854, 0.35803655, 0.40129024, 0.4728957, 0.59284174, 0.79280893, 1.1261332", \
                  "0.3452082, 0.35838201, 0.37326839, 0.4040532, 0.44728561, 0.51888257, 0.63882584, 0.83879232, 1.1721168", \
                  "0.4035836, 0.41654393, 0.43133789, 0.46204866, 0.50524627, 0.57682547, 0.6967606, 0.89672387, 1.2300467", \
                  "0.48876597, 0.50137521, 0.51603436, 0.54663458, 0.58978293, 0.66133237, 0.7812513, 0.98120602, 1.3145251");
        }
        cell_fall (delay_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.16319066, 0.17672311, 0.18960103, 0.21468704, 0.24924398, 0.30620838, 0.40152577, 0.5602921, 0.8244911", \
                  "0.20648645, 0.22002157, 0.23289793, 0.25798706, 0.29254437, 0.34950941, 0.44483059, 0.60363594, 0.8679793", \
                  "0.23749409, 0.25102653, 0.26390592, 0.28899484, 0.32355327, 0.38051933, 0.47584254, 0.63467075, 0.89912277", \
                  "0.27441882, 0.28794898, 0.30082808, 0.32592083, 0.36048061, 0.41744779, 0.51277261, 0.67162264, 0.9362169", \
                  "0.31299587, 0.32652542, 0.33940311, 0.36449462, 0.39905699, 0.45602517, 0.55135072, 0.710211, 0.97492667", \
                  "0.36213472, 0.37566844, 0.38854462, 0.41363513, 0.44819832, 0.50516685, 0.60049388, 0.75935585, 1.0241158", \
                  "0.43748984, 0.45101799, 0.46389144, 0.48897848, 0.5235422, 0.58051222, 0.6758401, 0.83470246, 1.0994666");
        }
        rise_transition (delay_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.019045005, 0.037036689, 0.057987329, 0.10165125, 0.16312307, 0.26507135, 0.43603722, 0.72118955, 1.1965432", \
                  "0.019028738, 0.037036409, 0.058000398, 0.1016586, 0.16312787, 0.26507229, 0.43603691, 0.7211902, 1.196544", \
                  "0.019070028, 0.037047239, 0.058004661, 0.10165864, 0.1631288, 0.26507043, 0.43603827, 0.72119071, 1.1965436", \
                  "0.019093333, 0.037055679, 0.058004707, 0.1016605, 0.16312879, 0.26507208, 0.43603838, 0.72119071, 1.1965439", \
                  "0.019221242, 0.03711479, 0.058040534, 0.10167338, 0.16313718, 0.26507449, 0.4360389, 0.72118993, 1.1965441", \
                  "0.019513054, 0.037249516, 0.058108876, 0.10169942, 0.16315278, 0.2650842, 0.43604254, 0.72119204, 1.1965441", \
                  "0.020069647, 0.037491394, 0.058222867, 0.10175429, 0.16318343, 0.26510037, 0.43604785, 0.72119246, 1.1965441");
        }
        fall_transition (delay_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.015231194, 0.03005344, 0.045600229, 0.077737275, 0.12327072, 0.1991017, 0.32643856, 0.53886328, 0.89295961", \
                  "0.015244187, 0.030044082, 0.0455825, 0.077736742, 0.12326546, 0.19909914, 0.32643824, 0.53886273, 0.89295936", \
                  "0.015214625, 0.030049603, 0.045595804, 0.077737245, 0.12326933, 0.19910111, 0.32643856, 0.53886327, 0.89296302", \
                  "0.015252435, 0.0300495, 0.045586373, 0.077739985, 0.12327062, 0.1991001, 0.32643706, 0.53886224, 0.89296269", \
                  "0.01524622, 0.030051586, 0.045594639, 0.07773886, 0.12327417, 0.19910385, 0.32643789, 0.53886217, 0.89296282", \
                  "0.015232112, 0.030015356, 0.045586005, 0.077726576, 0.12326999, 0.19910246, 0.32643844, 0.53886278, 0.89296254", \
                  "0.015192755, 0.030021933, 0.045579894, 0.077718965, 0.12326617, 0.19910194, 0.32643898, 0.53885713, 0.89296185");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (delay_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.23962173, 0.26380633, 0.2886797, 0.32318181, 0.3801119, 0.47538235, 0.63413132, 0.89838786", \
                  "0.27830071, 0.30248408, 0.32735686, 0.36185865, 0.41878871, 0.51406098, 0.67283009, 0.93716753", \
                  "0.31100012, 0.33736607, 0.36244179, 0.39702558, 0.45405642, 0.54946938, 0.70838296, 0.97285499", \
                  "0.37218182, 0.39853626, 0.42361952, 0.45821234, 0.51525912, 0.61069658, 0.76966529, 1.0342944", \
                  "0.44926757, 0.47557218, 0.50066007, 0.53526605, 0.5923361, 0.68781111, 0.84685198, 1.1116844", \
                  "0.54772786, 0.57395061, 0.59902927, 0.6336343, 0.69070933, 0.78619906, 0.9452781, 1.2102652", \
                  "0.67903553, 0.70511903, 0.73017865, 0.7647729, 0.82184179, 0.9173347, 1.0764338, 1.3415057");
        }
        fall_transition (delay_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.01785129, 0.046647138, 0.078429129, 0.12374604, 0.19938584, 0.32655825, 0.53889131, 0.89296687", \
                  "0.017855501, 0.046648492, 0.078428648, 0.12374634, 0.19938604, 0.3265584, 0.53889275, 0.89297027", \
                  "0.017830718, 0.046648213, 0.078433348, 0.12374383, 0.19938437, 0.32655776, 0.53889198, 0.89296986", \
                  "0.017893053, 0.046661096, 0.078437246, 0.12374612, 0.19938519, 0.32655702, 0.53889212, 0.89296989", \
                  "0.017893548, 0.046671528, 0.078439718, 0.12375403, 0.19938867, 0.32655951, 0.53889133, 0.89296906", \
                  "0.0179505, 0.046689057, 0.078448152, 0.12375992, 0.19939318, 0.32656151, 0.53889325, 0.89297003", \
                  "0.017993155, 0.046711794, 0.078466816, 0.12376792, 0.19939681, 0.32656238, 0.53889305, 0.89296979");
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
          values ("0.1268866, 0.15402015, 0.17494559, 0.21008994, 0.25475985, 0.32692348, 0.44718314, 0.64735972, 0.98082604", \
                  "0.17019582, 0.19732289, 0.21823838, 0.25336571, 0.29802486, 0.37018371, 0.49044497, 0.69062626, 1.024098", \
                  "0.20120097, 0.22833468, 0.24924847, 0.28436385, 0.32901377, 0.40116843, 0.52143149, 0.72161826, 1.0550968", \
                  "0.23809518, 0.26525489, 0.28617316, 0.32129302, 0.36594173, 0.43809428, 0.55835969, 0.75855409, 1.0920416", \
                  "0.2767033, 0.3038167, 0.32472557, 0.35986243, 0.40452643, 0.47668204, 0.59694881, 0.79714688, 1.1306388", \
                  "0.32591443, 0.35293655, 0.37381275, 0.40893217, 0.45360134, 0.52575932, 0.64602451, 0.84622451, 1.1797187", \
                  "0.40132553, 0.42826102, 0.44908338, 0.48416271, 0.52882236, 0.60098024, 0.72124396, 0.92143763, 1.2549286");
        }
        cell_fall (delay_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.13965406, 0.17250237, 0.19593742, 0.23101854, 0.27095565, 0.33083674, 0.42727096, 0.58648382, 0.85142263", \
                  "0.18294784, 0.21577541, 0.23922034, 0.27432266, 0.31427714, 0.37416873, 0.4706085, 0.62982388, 0.89476371", \
                  "0.21462028, 0.24739646, 0.27084143, 0.30597013, 0.34594635, 0.40585526, 0.50230729, 0.66153008, 0.92647492", \
                  "0.25627519, 0.28889366, 0.31232222, 0.34748534, 0.38750673, 0.44745506, 0.54394155, 0.70318454, 0.96814166", \
                  "0.3021119, 0.33492439, 0.35841287, 0.39364925, 0.43372503, 0.49372976, 0.59024952, 0.74951674, 1.0144879", \
                  "0.35959525, 0.39307793, 0.41680041, 0.45219927, 0.49235655, 0.55242682, 0.64898901, 0.8082685, 1.0732513", \
                  "0.44328105, 0.47797459, 0.50212728, 0.53783334, 0.57813753, 0.63830359, 0.73491796, 0.89423542, 1.159254");
        }
        rise_transition (delay_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.024648005, 0.049090069, 0.06990332, 0.10985573, 0.16769386, 0.2673703, 0.43762561, 0.72269991, 1.1980503", \
                  "0.024642615, 0.049064741, 0.06988689, 0.10985245, 0.16768723, 0.26736731, 0.43762591, 0.72270042, 1.1980503", \
                  "0.024618848, 0.049065104, 0.069880666, 0.10985102, 0.16769185, 0.26737009, 0.4376249, 0.72269975, 1.1980545", \
                  "0.024665016, 0.049113338, 0.069936605, 0.1098887, 0.16771399, 0.2673729, 0.43762463, 0.72269843, 1.1980541", \
                  "0.02459985, 0.049090795, 0.06994455, 0.1099266, 0.16775781, 0.26739366, 0.43762256, 0.72269445, 1.1980513", \
                  "0.024531503, 0.049007762, 0.069878014, 0.10990206, 0.16775443, 0.26739829, 0.43762033, 0.72268892, 1.1980482", \
                  "0.024528806, 0.048906068, 0.069761471, 0.10982189, 0.16772897, 0.26739238, 0.4376106, 0.7226643, 1.1980279");
        }
        fall_transition (delay_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.031563442, 0.05611493, 0.073193716, 0.10156214, 0.14101223, 0.210496, 0.33317521, 0.54329774, 0.89676692", \
                  "0.031629956, 0.056194806, 0.07325568, 0.10160101, 0.14102895, 0.21050742, 0.33317804, 0.54329817, 0.89676761", \
                  "0.031677908, 0.056277489, 0.073354315, 0.10167331, 0.14105879, 0.2105155, 0.33318153, 0.54329924, 0.89676785", \
                  "0.031903567, 0.056487247, 0.073535309, 0.10179984, 0.14112858, 0.21055664, 0.33320389, 0.54331212, 0.89677054", \
                  "0.033083957, 0.057253374, 0.074100596, 0.10214117, 0.14133364, 0.21068076, 0.33327876, 0.54334755, 0.89678918", \
                  "0.035242687, 0.058784154, 0.075244766, 0.10284913, 0.14174904, 0.2109188, 0.33340187, 0.54340358, 0.89681616", \
                  "0.038270107, 0.061205924, 0.07713081, 0.10407137, 0.14249774, 0.21134182, 0.3336363, 0.5435417, 0.89691197");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : preset;
        timing_sense : negative_unate;
        cell_rise (delay_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.19529381, 0.25449225, 0.29316675, 0.33986895, 0.4130279, 0.53363455, 0.73397618, 1.067559", \
                  "0.2366952, 0.29316704, 0.33183912, 0.37854411, 0.45170912, 0.57232114, 0.77266618, 1.1062473", \
                  "0.27520105, 0.32178771, 0.35960011, 0.40630587, 0.47947742, 0.60009596, 0.80044512, 1.1340273", \
                  "0.33627649, 0.38293824, 0.41728366, 0.46177697, 0.53402783, 0.65444205, 0.85477752, 1.1884016", \
                  "0.41299577, 0.46005629, 0.49444621, 0.53894805, 0.61121226, 0.73166813, 0.93207111, 1.2657882", \
                  "0.51103505, 0.55855056, 0.59299259, 0.63750716, 0.70978697, 0.83027379, 1.030697, 1.3644424", \
                  "0.64166148, 0.68991571, 0.72442441, 0.76892715, 0.84118743, 0.9616874, 1.1621807, 1.4960095");
        }
        rise_transition (delay_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.03538585, 0.082082456, 0.12002057, 0.17530888, 0.27261368, 0.4411596, 0.72556668, 1.200791", \
                  "0.035386879, 0.082087121, 0.12002397, 0.17531033, 0.2726137, 0.44115951, 0.72556884, 1.2007957", \
                  "0.035403483, 0.08210625, 0.12003931, 0.17531686, 0.27261587, 0.44116033, 0.72556911, 1.2007959", \
                  "0.035542116, 0.082175113, 0.1200677, 0.17532492, 0.27261179, 0.44116031, 0.72557002, 1.2007964", \
                  "0.035720628, 0.082307637, 0.12014431, 0.17532981, 0.27255509, 0.44107263, 0.72550698, 1.2007697", \
                  "0.036052145, 0.082501067, 0.12029124, 0.17544362, 0.27263726, 0.44109213, 0.72543599, 1.200649", \
                  "0.036671538, 0.082797703, 0.12046397, 0.17552219, 0.27265807, 0.4411143, 0.72548667, 1.2006673");
        }
      }
    }
  }
}
