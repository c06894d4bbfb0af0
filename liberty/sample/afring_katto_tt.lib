/* Written by afring.liberty */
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
  cell (sg13g2_inv_1) {
    area : 5.4432;
    cell_leakage_power : 47.354596;
    leakage_power () {
      when : "!A";
      value : 37.489516;
    }
    leakage_power () {
      when : "A";
      value : 57.219676;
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
        cell_rise (delay_14x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1356, 0.174, 0.252, 0.3294, 0.4854, 0.6408, 0.9516, 1.263, 1.5744, 1.8852, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.019524041, 0.036037718, 0.051932449, 0.083284199, 0.12670189, 0.19835818, 0.31823702, 0.5179678, 0.85081037", \
                  "0.032064559, 0.052451701, 0.068293911, 0.099745946, 0.14328633, 0.21505511, 0.33502049, 0.53481107, 0.86769259", \
                  "0.03957216, 0.067545456, 0.085161163, 0.11650232, 0.16003207, 0.23183289, 0.35184171, 0.55167054, 0.88458023", \
                  "0.045151906, 0.079329335, 0.10100738, 0.13344906, 0.17690841, 0.24868709, 0.36870518, 0.56855297, 0.90148071", \
                  "0.049594703, 0.089024444, 0.11422505, 0.15023939, 0.19362106, 0.26534532, 0.38534563, 0.5851959, 0.91813217", \
                  "0.056739954, 0.10507869, 0.13651128, 0.18154369, 0.22776421, 0.29934347, 0.41924911, 0.61906144, 0.95198923", \
                  "0.062272291, 0.11794254, 0.15467218, 0.20756417, 0.26115141, 0.33324327, 0.45301153, 0.65274084, 0.98562966", \
                  "0.07072559, 0.13848645, 0.18408056, 0.25058547, 0.31824052, 0.40176058, 0.52134865, 0.72082376, 1.0535574", \
                  "0.076995987, 0.15466205, 0.20747434, 0.28543929, 0.36529509, 0.46396086, 0.58967595, 0.78887542, 1.1213773", \
                  "0.085895738, 0.17967348, 0.24427443, 0.34103414, 0.44160572, 0.56664448, 0.72218342, 0.92548294, 1.257425", \
                  "0.091920818, 0.19881598, 0.27318998, 0.3852809, 0.50316483, 0.65092646, 0.83526958, 1.0626352, 1.3941854", \
                  "0.0961607, 0.21429545, 0.29701335, 0.4223953, 0.55518612, 0.72298063, 0.9332532, 1.1926391, 1.5312639", \
                  "0.099167083, 0.22719819, 0.31728663, 0.45451058, 0.60044367, 0.78615626, 1.0200619, 1.3090587, 1.6682288", \
                  "0.1026889, 0.2477489, 0.35064139, 0.50846047, 0.6772733, 0.89417752, 1.1701637, 1.512912, 1.9348758");
        }
        cell_fall (delay_14x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1356, 0.174, 0.252, 0.3294, 0.4854, 0.6408, 0.9516, 1.263, 1.5744, 1.8852, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.017916238, 0.031151392, 0.043790692, 0.068713212, 0.10323891, 0.16023096, 0.25558818, 0.41447075, 0.67924682", \
                  "0.030694296, 0.048622948, 0.061257525, 0.086282735, 0.1209058, 0.17797671, 0.27339133, 0.43231234, 0.697113", \
                  "0.038763381, 0.06363005, 0.079083165, 0.10407612, 0.13869056, 0.19578299, 0.29122384, 0.45016667, 0.71498304", \
                  "0.044981093, 0.075573491, 0.094743616, 0.12204436, 0.15658423, 0.21365149, 0.30909116, 0.4680408, 0.73286445", \
                  "0.050084262, 0.08555436, 0.10797304, 0.13961258, 0.174295, 0.23130116, 0.32671634, 0.48565868, 0.75048163", \
                  "0.058580614, 0.10244013, 0.13060499, 0.17056311, 0.21049294, 0.26730755, 0.36261118, 0.52149991, 0.78629854", \
                  "0.065490187, 0.1163266, 0.14939545, 0.1966026, 0.24388073, 0.30321832, 0.39834731, 0.55713629, 0.82188189", \
                  "0.076763069, 0.13921595, 0.18057869, 0.24036203, 0.30062253, 0.37415526, 0.47069409, 0.62916512, 0.89372384", \
                  "0.085829084, 0.15784861, 0.20611395, 0.2765473, 0.34806496, 0.43558111, 0.54311445, 0.70116989, 0.96544751", \
                  "0.10030091, 0.18804184, 0.24763961, 0.335802, 0.42650214, 0.5383455, 0.67602135, 0.84583916, 1.1093424", \
                  "0.11190363, 0.212584, 0.28151367, 0.38442181, 0.4912861, 0.6241323, 0.78837394, 0.98846602, 1.2540673", \
                  "0.12171566, 0.2335048, 0.31055555, 0.42621695, 0.54718714, 0.69861885, 0.8867846, 1.1164505, 1.3992695", \
                  "0.13028234, 0.25184969, 0.33615363, 0.46312476, 0.59672449, 0.76486679, 0.97486827, 1.2318408, 1.5441765", \
                  "0.14493739, 0.28333312, 0.38028946, 0.52709772, 0.68275775, 0.88032737, 1.1293337, 1.435888, 1.8091871");
        }
        rise_transition (delay_14x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1356, 0.174, 0.252, 0.3294, 0.4854, 0.6408, 0.9516, 1.263, 1.5744, 1.8852, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.010789107, 0.032775194, 0.054931105, 0.099248106, 0.16097558, 0.26306314, 0.4340081, 0.71891428, 1.1937572", \
                  "0.020271431, 0.035761361, 0.055398034, 0.099248203, 0.16097581, 0.26306285, 0.43400793, 0.71891441, 1.1937573", \
                  "0.028004357, 0.044753989, 0.060812269, 0.10003132, 0.16097617, 0.263063, 0.43400795, 0.71891444, 1.1937572", \
                  "0.034563072, 0.055063328, 0.06933859, 0.10430462, 0.16136362, 0.26306325, 0.43400811, 0.71891424, 1.1937573", \
                  "0.040276408, 0.064031823, 0.079323884, 0.11081555, 0.16410119, 0.26306302, 0.43400795, 0.71891443, 1.1937571", \
                  "0.050471136, 0.080217109, 0.099073945, 0.1282335, 0.17498833, 0.26575431, 0.43400784, 0.71891446, 1.1937572", \
                  "0.059470457, 0.094373838, 0.11642848, 0.14860883, 0.19031949, 0.27393063, 0.43433792, 0.71891442, 1.1937571", \
                  "0.075671271, 0.1192069, 0.14713425, 0.18708229, 0.22869035, 0.30071817, 0.44540864, 0.71891438, 1.1937572", \
                  "0.090063963, 0.14081029, 0.17388196, 0.22100616, 0.26919716, 0.33572684, 0.46721149, 0.72382355, 1.1937572", \
                  "0.11598535, 0.17874625, 0.22027058, 0.28024126, 0.34078276, 0.4165882, 0.5298581, 0.75746229, 1.1964524", \
                  "0.13973425, 0.2125919, 0.2609481, 0.33193663, 0.40378972, 0.49262892, 0.60700539, 0.81142704, 1.2187564", \
                  "0.16215982, 0.24364119, 0.29806016, 0.37853029, 0.46075303, 0.56188526, 0.68931614, 0.87822048, 1.2575957", \
                  "0.18368292, 0.27253903, 0.33264355, 0.42143639, 0.51308504, 0.6258274, 0.76667159, 0.95327688, 1.3083201", \
                  "0.22513805, 0.32630369, 0.39651631, 0.49993411, 0.60804846, 0.74223892, 0.90852648, 1.1166646, 1.4349748");
        }
        fall_transition (delay_14x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1356, 0.174, 0.252, 0.3294, 0.4854, 0.6408, 0.9516, 1.263, 1.5744, 1.8852, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.0080508256, 0.024232836, 0.040752855, 0.073802784, 0.11983582, 0.19596814, 0.32344815, 0.53591686, 0.89003059", \
                  "0.016748631, 0.027820082, 0.041684054, 0.073802547, 0.11983632, 0.19596817, 0.32344787, 0.53591665, 0.89003062", \
                  "0.024052611, 0.037276954, 0.047836576, 0.075408399, 0.11983651, 0.19596764, 0.3234483, 0.53591688, 0.89003047", \
                  "0.030370051, 0.046713121, 0.056984543, 0.080586061, 0.12112116, 0.19596805, 0.32344814, 0.53591682, 0.89003062", \
                  "0.035947259, 0.055165419, 0.067017183, 0.08785762, 0.12490829, 0.19609871, 0.32344829, 0.53591688, 0.89003047", \
                  "0.046051399, 0.070545339, 0.08542934, 0.1066566, 0.13756255, 0.20117866, 0.3234482, 0.53591681, 0.89003057", \
                  "0.055027946, 0.084147997, 0.10183703, 0.12671978, 0.1544148, 0.21134598, 0.32551263, 0.53591688, 0.89003053", \
                  "0.071187071, 0.10834891, 0.13117852, 0.16289683, 0.1946807, 0.24150448, 0.3410993, 0.53691426, 0.8900306", \
                  "0.085738531, 0.12972629, 0.15704887, 0.1950546, 0.23269487, 0.27947995, 0.36661665, 0.54687422, 0.8900305", \
                  "0.11212288, 0.167582, 0.20262214, 0.25182839, 0.30029685, 0.35910511, 0.4356455, 0.58874348, 0.8994832", \
                  "0.13637434, 0.20137115, 0.24310498, 0.30204482, 0.36040035, 0.43065081, 0.51719678, 0.649626, 0.93097019", \
                  "0.15928701, 0.23258346, 0.28018087, 0.34783837, 0.41519565, 0.49622239, 0.59513205, 0.72269524, 0.97773819", \
                  "0.18127043, 0.26191062, 0.31470442, 0.3903654, 0.46596561, 0.55714351, 0.66783724, 0.80360196, 1.0355947", \
                  "0.22355833, 0.31675282, 0.37875301, 0.46866632, 0.55910508, 0.6689153, 0.80190743, 0.9630088, 1.1752008");
        }
      }
    }
  }
}
