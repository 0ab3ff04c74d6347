/* icvara_tt_1p20V_25C_b6.lib : written by icvara.characterise from ngspice runs */

library (icvara_tt_1p20V_25C_b6) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_leakage_power_density : 0;
  default_max_capacitance : 0.3;
  default_max_transition : 2.5074;
  default_output_pin_cap : 0;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  voltage_map (VBP, 0.981818);
  voltage_map (VBN, 0.218182);
  operating_conditions (icvara_tt_1p20V_25C_b6) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : icvara_tt_1p20V_25C_b6;
  lu_table_template (TIMING_DELAY_7x7ds1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (POWER_7x7ds1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (icvara_inv_1) {
    area : 10.8864;
    cell_leakage_power : 134.392;
    leakage_power () {
      value : 70.8259;
      when : "!A";
    }
    leakage_power () {
      value : 197.958;
      when : "A";
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    pg_pin (VBP) {
      pg_type : nwell;
      physical_connection : device_layer;
      voltage_name : "VBP";
    }
    pg_pin (VBN) {
      pg_type : pwell;
      physical_connection : device_layer;
      voltage_name : "VBN";
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      related_bias_pin : "VBP VBN";
      max_transition : 2.5074;
      capacitance : 0.00315183;
      rise_capacitance : 0.00315138;
      fall_capacitance : 0.00315227;
    }
    pin (Y) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      related_bias_pin : "VBP VBN";
      function : "!A";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.018157, 0.0762203, 0.116024, 0.181734, 0.291681, 0.474871, 0.780154", \
            "0.0360728, 0.108312, 0.148185, 0.213992, 0.324035, 0.507299, 0.812632", \
            "0.0450122, 0.140448, 0.180488, 0.246265, 0.356301, 0.539578, 0.844929", \
            "0.0562074, 0.190751, 0.243226, 0.311385, 0.421357, 0.604565, 0.90988", \
            "0.0691025, 0.257597, 0.333952, 0.43011, 0.552087, 0.735272, 1.0404", \
            "0.0817357, 0.341861, 0.451374, 0.591754, 0.770429, 0.994576, 1.30197", \
            "0.0895722, 0.444049, 0.597289, 0.797574, 1.05788, 1.38806, 1.80183" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.011476, 0.0937953, 0.151575, 0.247132, 0.40714, 0.673819, 1.11828", \
            "0.0284909, 0.0956732, 0.151589, 0.247145, 0.407148, 0.673823, 1.11828", \
            "0.0400537, 0.108345, 0.156925, 0.247298, 0.407149, 0.673824, 1.11828", \
            "0.0582117, 0.14691, 0.186262, 0.262704, 0.4092, 0.673825, 1.11828", \
            "0.0874282, 0.214318, 0.263941, 0.329457, 0.450105, 0.684556, 1.11828", \
            "0.135666, 0.315892, 0.388314, 0.479626, 0.597182, 0.785965, 1.15841", \
            "0.218985, 0.47041, 0.57498, 0.7088, 0.879004, 1.09437, 1.39769" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0169352, 0.0633554, 0.0951635, 0.147693, 0.235597, 0.382069, 0.626169", \
            "0.0357969, 0.0973809, 0.129227, 0.181811, 0.269766, 0.416278, 0.660405", \
            "0.0462908, 0.130547, 0.163395, 0.215905, 0.303824, 0.450323, 0.694445", \
            "0.0607607, 0.181196, 0.227167, 0.284797, 0.372504, 0.518863, 0.762901", \
            "0.0801728, 0.251898, 0.319515, 0.404013, 0.510216, 0.65685, 0.900505", \
            "0.105711, 0.347333, 0.445878, 0.570716, 0.72821, 0.924311, 1.1768", \
            "0.139322, 0.47432, 0.615136, 0.796477, 1.02902, 1.32099, 1.68399" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00881485, 0.0697336, 0.112694, 0.183745, 0.302714, 0.500998, 0.831471", \
            "0.0247031, 0.0726227, 0.112835, 0.183755, 0.302722, 0.501003, 0.831472", \
            "0.0359194, 0.0864999, 0.120084, 0.184745, 0.302727, 0.501004, 0.831474", \
            "0.054132, 0.124302, 0.151754, 0.203593, 0.307429, 0.501001, 0.831472", \
            "0.0837508, 0.187264, 0.225747, 0.27455, 0.354468, 0.518617, 0.831665", \
            "0.132944, 0.285533, 0.343016, 0.41429, 0.504368, 0.630894, 0.887463", \
            "0.217905, 0.439722, 0.525549, 0.632614, 0.766304, 0.932585, 1.14629" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VDD";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00392501, 0.00426585, 0.00430168, 0.00432557, 0.00434149, 0.00434918, 0.00435467", \
            "0.00405583, 0.00410134, 0.00416097, 0.00421786, 0.00426648, 0.00430017, 0.00432266", \
            "0.00439171, 0.00415153, 0.00416566, 0.00420265, 0.00424447, 0.00428116, 0.00431066", \
            "0.00519479, 0.00448131, 0.00437925, 0.00432124, 0.00430145, 0.00430615, 0.00431964", \
            "0.00699071, 0.00552468, 0.00519991, 0.0049162, 0.00469742, 0.00455111, 0.0044656", \
            "0.0108144, 0.0082176, 0.00750544, 0.00679553, 0.00613434, 0.00557804, 0.00515553", \
            "0.0187415, 0.0145814, 0.013224, 0.0117724, 0.0102812, 0.00885289, 0.00759138" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000624911, -0.000296872, -0.000268709, -0.000250235, -0.000238447, -0.000231226, -0.000226881", \
            "-0.000563485, -0.000438872, -0.000378745, -0.000328189, -0.000290253, -0.000264241, -0.000247288", \
            "-0.000248731, -0.000417185, -0.000385755, -0.000345484, -0.000307685, -0.000278183, -0.000257436", \
            "0.0005375, -0.000139382, -0.000212569, -0.000247254, -0.000255282, -0.000250691, -0.000242918", \
            "0.00231993, 0.000828259, 0.000527244, 0.000279903, 9.76407e-05, -2.35031e-05, -9.99308e-05", \
            "0.00613621, 0.00342756, 0.00271085, 0.00202423, 0.0014108, 0.000912638, 0.000538808", \
            "0.0140607, 0.00970741, 0.00828493, 0.00679491, 0.00531592, 0.00395186, 0.00278518" \
          );
        }
      }
    }
  }
  cell (icvara_inv_2) {
    area : 10.8864;
    cell_leakage_power : 268.784;
    leakage_power () {
      value : 141.652;
      when : "!A";
    }
    leakage_power () {
      value : 395.916;
      when : "A";
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    pg_pin (VBP) {
      pg_type : nwell;
      physical_connection : device_layer;
      voltage_name : "VBP";
    }
    pg_pin (VBN) {
      pg_type : pwell;
      physical_connection : device_layer;
      voltage_name : "VBN";
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      related_bias_pin : "VBP VBN";
      max_transition : 2.5074;
      capacitance : 0.00612382;
      rise_capacitance : 0.00612283;
      fall_capacitance : 0.00612482;
    }
    pin (Y) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      related_bias_pin : "VBP VBN";
      function : "!A";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0170952, 0.0464686, 0.0664828, 0.0994275, 0.154464, 0.246102, 0.398771", \
            "0.0335377, 0.0784599, 0.0985711, 0.131573, 0.186697, 0.278431, 0.43118", \
            "0.0415815, 0.103631, 0.129704, 0.163895, 0.218984, 0.310703, 0.463458", \
            "0.051635, 0.137969, 0.175363, 0.22307, 0.284102, 0.375796, 0.528473", \
            "0.0629542, 0.182011, 0.235399, 0.304607, 0.393406, 0.505418, 0.659239", \
            "0.0735201, 0.235926, 0.310517, 0.409049, 0.53801, 0.702368, 0.909014", \
            "0.0787278, 0.298097, 0.400676, 0.5378, 0.720416, 0.958228, 1.26195" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0103951, 0.0509516, 0.0798413, 0.12762, 0.207621, 0.340961, 0.563193", \
            "0.0268556, 0.0589984, 0.0830821, 0.127857, 0.207635, 0.340968, 0.563198", \
            "0.0378077, 0.0783141, 0.0978971, 0.135989, 0.208909, 0.340969, 0.563199", \
            "0.0550979, 0.112537, 0.136846, 0.169387, 0.229686, 0.346696, 0.5632", \
            "0.0831313, 0.164774, 0.199941, 0.244903, 0.30335, 0.397687, 0.58376", \
            "0.129798, 0.24418, 0.294904, 0.360578, 0.4448, 0.552018, 0.703556", \
            "0.211285, 0.368692, 0.440472, 0.534689, 0.657675, 0.814242, 1.01176" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0160652, 0.0395893, 0.0555722, 0.0818958, 0.125889, 0.199152, 0.321219", \
            "0.0335611, 0.0730131, 0.0896088, 0.115955, 0.159997, 0.233311, 0.355419", \
            "0.0431881, 0.0983739, 0.121197, 0.150167, 0.194117, 0.267381, 0.38947", \
            "0.0565219, 0.134588, 0.167658, 0.209544, 0.262687, 0.336137, 0.458058", \
            "0.0743599, 0.184179, 0.232113, 0.293591, 0.371832, 0.469798, 0.596217", \
            "0.0978492, 0.250487, 0.318863, 0.407945, 0.523067, 0.668362, 0.849623", \
            "0.128844, 0.338086, 0.434067, 0.560717, 0.726926, 0.940316, 1.20977" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00805899, 0.0378786, 0.0593571, 0.0948825, 0.154368, 0.253508, 0.418744", \
            "0.0235291, 0.0470164, 0.06369, 0.095696, 0.15439, 0.253522, 0.418753", \
            "0.0341672, 0.0659042, 0.0795506, 0.10543, 0.157095, 0.253521, 0.418752", \
            "0.0515266, 0.0978223, 0.116633, 0.140853, 0.180828, 0.26276, 0.418907", \
            "0.0799406, 0.148153, 0.176015, 0.211067, 0.255849, 0.319095, 0.447295", \
            "0.127534, 0.227146, 0.268663, 0.321136, 0.387258, 0.470003, 0.576767", \
            "0.210519, 0.353369, 0.414669, 0.492781, 0.591992, 0.715702, 0.86919" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VDD";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00777977, 0.0083473, 0.00845216, 0.00853035, 0.00858498, 0.00861537, 0.00863835", \
            "0.00810411, 0.00805018, 0.00812995, 0.00823833, 0.00835696, 0.00845535, 0.00852933", \
            "0.00880685, 0.00832506, 0.00827233, 0.00828131, 0.00833794, 0.00841433, 0.00849231", \
            "0.0104546, 0.00929552, 0.00902099, 0.00879227, 0.00863991, 0.00857129, 0.00856227", \
            "0.0141025, 0.0119094, 0.0112545, 0.0105982, 0.00999183, 0.00950022, 0.0091542", \
            "0.0218174, 0.0181617, 0.0168843, 0.0154971, 0.0140627, 0.0126901, 0.0114901", \
            "0.0377479, 0.0322265, 0.030002, 0.0274198, 0.0245634, 0.0215878, 0.0186648" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.00090929, -0.000334037, -0.000247004, -0.000185031, -0.000143109, -0.000115993, -9.92826e-05", \
            "-0.000718039, -0.000643067, -0.000536612, -0.00041993, -0.000314298, -0.000232206, -0.000174359", \
            "-5.28903e-05, -0.0004541, -0.000457895, -0.000413078, -0.000340164, -0.000264841, -0.000202567", \
            "0.00156495, 0.000420927, 0.000183112, 7.63585e-06, -9.19231e-05, -0.000128228, -0.000129422", \
            "0.00518882, 0.00292222, 0.00227451, 0.00165353, 0.00111201, 0.000696179, 0.000409338", \
            "0.0128913, 0.00907068, 0.00773993, 0.00632759, 0.00491811, 0.00362516, 0.00253901", \
            "0.0288177, 0.0230643, 0.0207226, 0.018007, 0.015049, 0.0120591, 0.00922884" \
          );
        }
      }
    }
  }
  cell (icvara_nand2_1) {
    area : 10.8864;
    cell_leakage_power : 151.545;
    leakage_power () {
      value : 50.0952;
      when : "!A&!B";
    }
    leakage_power () {
      value : 94.6619;
      when : "!A&B";
    }
    leakage_power () {
      value : 65.5087;
      when : "A&!B";
    }
    leakage_power () {
      value : 395.916;
      when : "A&B";
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    pg_pin (VBP) {
      pg_type : nwell;
      physical_connection : device_layer;
      voltage_name : "VBP";
    }
    pg_pin (VBN) {
      pg_type : pwell;
      physical_connection : device_layer;
      voltage_name : "VBN";
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      related_bias_pin : "VBP VBN";
      max_transition : 2.5074;
      capacitance : 0.00319141;
      rise_capacitance : 0.00319088;
      fall_capacitance : 0.00319193;
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      related_bias_pin : "VBP VBN";
      max_transition : 2.5074;
      capacitance : 0.00323223;
      rise_capacitance : 0.0032547;
      fall_capacitance : 0.00320975;
    }
    pin (Y) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      related_bias_pin : "VBP VBN";
      function : "!(A*B)";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0218187, 0.079835, 0.119623, 0.185324, 0.295264, 0.478449, 0.783729", \
            "0.0434845, 0.111892, 0.151803, 0.217622, 0.32766, 0.510915, 0.81624", \
            "0.0546931, 0.14404, 0.184022, 0.249858, 0.359917, 0.543197, 0.848543", \
            "0.0686224, 0.19553, 0.247041, 0.314833, 0.424893, 0.608151, 0.913482", \
            "0.0840446, 0.263634, 0.33883, 0.434048, 0.555365, 0.738691, 1.04391", \
            "0.0973879, 0.348174, 0.456665, 0.596187, 0.774149, 0.997688, 1.30513", \
            "0.100366, 0.446714, 0.59985, 0.800165, 1.06052, 1.3907, 1.80437" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0156272, 0.0985341, 0.156309, 0.251869, 0.411877, 0.678557, 1.12302", \
            "0.0332947, 0.0999838, 0.15633, 0.25188, 0.411887, 0.678562, 1.12301", \
            "0.0471203, 0.111859, 0.16105, 0.251967, 0.411886, 0.678562, 1.12301", \
            "0.0689044, 0.150199, 0.189638, 0.266651, 0.413697, 0.678561, 1.12301", \
            "0.103452, 0.219964, 0.268069, 0.332841, 0.453922, 0.688901, 1.12301", \
            "0.159282, 0.326436, 0.396243, 0.485315, 0.601163, 0.789875, 1.16265", \
            "0.252533, 0.490152, 0.591174, 0.721209, 0.887852, 1.10036, 1.40227" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0285125, 0.113247, 0.171473, 0.267636, 0.428556, 0.696696, 1.14356", \
            "0.0526068, 0.142527, 0.200884, 0.297187, 0.458229, 0.726459, 1.17338", \
            "0.0674585, 0.172528, 0.230677, 0.326889, 0.487908, 0.756142, 1.20308", \
            "0.0886817, 0.230007, 0.291607, 0.387299, 0.547985, 0.816036, 1.26287", \
            "0.118822, 0.312973, 0.398236, 0.509709, 0.669924, 0.937094, 1.38336", \
            "0.161729, 0.426427, 0.545429, 0.701892, 0.907284, 1.18213, 1.62633", \
            "0.223982, 0.582819, 0.746234, 0.964011, 1.25319, 1.62967, 2.11874" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0212432, 0.132647, 0.210219, 0.338506, 0.553314, 0.911327, 1.50801", \
            "0.0358101, 0.132658, 0.21023, 0.338517, 0.553318, 0.911331, 1.50802", \
            "0.0493041, 0.138741, 0.210893, 0.338511, 0.553321, 0.911329, 1.50802", \
            "0.0707304, 0.167884, 0.228266, 0.342804, 0.553317, 0.911332, 1.50802", \
            "0.104997, 0.236327, 0.294612, 0.387886, 0.570499, 0.911573, 1.50802", \
            "0.16078, 0.342661, 0.422233, 0.527488, 0.679087, 0.966943, 1.51516", \
            "0.254453, 0.50635, 0.617192, 0.7633, 0.956554, 1.21619, 1.66754" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0239437, 0.0818274, 0.121624, 0.187339, 0.297294, 0.480493, 0.785782", \
            "0.0483945, 0.114154, 0.154003, 0.219768, 0.329762, 0.51299, 0.818298", \
            "0.0619485, 0.146472, 0.18637, 0.252124, 0.362109, 0.545332, 0.850639", \
            "0.0793494, 0.199448, 0.249917, 0.317273, 0.427229, 0.610393, 0.915651", \
            "0.10009, 0.269962, 0.343546, 0.437459, 0.557908, 0.741101, 1.0462", \
            "0.122333, 0.358601, 0.464537, 0.601925, 0.77821, 1.00052, 1.30763", \
            "0.141224, 0.465336, 0.614016, 0.810509, 1.06779, 1.39568, 1.80776" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0181579, 0.101274, 0.159105, 0.254719, 0.414784, 0.681523, 1.12605", \
            "0.0347261, 0.102567, 0.159127, 0.254732, 0.414787, 0.681525, 1.12604", \
            "0.0489233, 0.113977, 0.163608, 0.254811, 0.414787, 0.681524, 1.12604", \
            "0.0710547, 0.151511, 0.191568, 0.26913, 0.416526, 0.681524, 1.12604", \
            "0.105084, 0.22147, 0.269458, 0.334536, 0.456284, 0.691703, 1.12604", \
            "0.158416, 0.327505, 0.397487, 0.486612, 0.602485, 0.792064, 1.1654", \
            "0.245125, 0.487853, 0.590224, 0.721294, 0.888584, 1.10148, 1.40417" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0315127, 0.11575, 0.173924, 0.27005, 0.430948, 0.699073, 1.14593", \
            "0.0543472, 0.142769, 0.201122, 0.2974, 0.458413, 0.726619, 1.17352", \
            "0.0688696, 0.169364, 0.227793, 0.324152, 0.485239, 0.753503, 1.20045", \
            "0.0890877, 0.219271, 0.281539, 0.378024, 0.539191, 0.807516, 1.25451", \
            "0.117887, 0.295405, 0.374895, 0.484772, 0.647629, 0.916021, 1.36302", \
            "0.159755, 0.404649, 0.512647, 0.656518, 0.853806, 1.13328, 1.58038", \
            "0.219369, 0.558005, 0.708028, 0.905883, 1.1695, 1.52362, 2.01461" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.021242, 0.132646, 0.210219, 0.338506, 0.553314, 0.911327, 1.50801", \
            "0.0303216, 0.132669, 0.210232, 0.338517, 0.553319, 0.911331, 1.50802", \
            "0.0416119, 0.137069, 0.210918, 0.338516, 0.55332, 0.911332, 1.50802", \
            "0.0619966, 0.158185, 0.22364, 0.342283, 0.553319, 0.911332, 1.50802", \
            "0.0953854, 0.210563, 0.272908, 0.375622, 0.567386, 0.912139, 1.50802", \
            "0.14715, 0.300142, 0.373356, 0.480443, 0.648351, 0.955243, 1.51596", \
            "0.230532, 0.444528, 0.540044, 0.671055, 0.859428, 1.14295, 1.63146" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VDD";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0048908, 0.00520935, 0.00523988, 0.00526057, 0.00527449, 0.00528018, 0.00528567", \
            "0.00485417, 0.00503464, 0.00510577, 0.00516546, 0.00521248, 0.00524317, 0.00526366", \
            "0.00511357, 0.00503743, 0.00508326, 0.00513885, 0.00518847, 0.00522516, 0.00525265", \
            "0.00580202, 0.00527671, 0.00522395, 0.00520984, 0.00522045, 0.00524015, 0.00525864", \
            "0.00740901, 0.00617618, 0.00590651, 0.0056865, 0.00553042, 0.00543311, 0.0053766", \
            "0.010906, 0.0086243, 0.00797174, 0.00733453, 0.00676134, 0.00629904, 0.00595753", \
            "0.0182407, 0.0145301, 0.0132483, 0.0118764, 0.0104872, 0.00919089, 0.00807938" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000499035, 0.000758835, 0.000785488, 0.000803321, 0.000814628, 0.000821655, 0.000825905", \
            "0.000446489, 0.000607756, 0.000668623, 0.000720233, 0.000759345, 0.000786456, 0.000804373", \
            "0.000682864, 0.000609355, 0.00064758, 0.000693005, 0.000735005, 0.000767865, 0.000791213", \
            "0.00133271, 0.000837926, 0.000783563, 0.000763312, 0.000766857, 0.000780747, 0.000795779", \
            "0.00288149, 0.00169354, 0.0014334, 0.00121885, 0.00106364, 0.00096513, 0.00090745", \
            "0.00631249, 0.00403364, 0.00340404, 0.00278882, 0.00223444, 0.00178632, 0.00145599", \
            "0.0135819, 0.00972995, 0.00846758, 0.00713349, 0.00578806, 0.00453474, 0.00346326" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : "VDD";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0061573, 0.00632776, 0.0063529, 0.0063751, 0.00639553, 0.00640924, 0.00642577", \
            "0.00615583, 0.00623965, 0.00628099, 0.00631939, 0.00635552, 0.00638324, 0.00640576", \
            "0.00640383, 0.00629024, 0.00630468, 0.00633098, 0.00635851, 0.00638223, 0.00640676", \
            "0.00707285, 0.00657463, 0.00649946, 0.00645536, 0.00643449, 0.00643021, 0.00643574", \
            "0.00863688, 0.00751819, 0.00723693, 0.00699363, 0.00680646, 0.00667618, 0.00659271", \
            "0.0120161, 0.0100417, 0.00938286, 0.00872256, 0.00811739, 0.00761511, 0.00723564", \
            "0.019049, 0.0160516, 0.014825, 0.0134344, 0.0119903, 0.010631, 0.0094585" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000432172, 0.000593625, 0.000610124, 0.000621155, 0.000628086, 0.000632373, 0.000634936", \
            "0.000282574, 0.000470799, 0.00051884, 0.000557821, 0.00058661, 0.000606273, 0.000619202", \
            "0.000360095, 0.000438128, 0.000481878, 0.000524781, 0.000560936, 0.000587861, 0.00060649", \
            "0.000777782, 0.00055111, 0.00054263, 0.000551154, 0.000569118, 0.00058843, 0.000604638", \
            "0.00209655, 0.00117104, 0.00100262, 0.00087015, 0.00077716, 0.000718941, 0.000684711", \
            "0.00526381, 0.00316337, 0.00263309, 0.00214122, 0.00171427, 0.00137521, 0.00112537", \
            "0.0120619, 0.00836535, 0.00717575, 0.00595757, 0.00477702, 0.00371425, 0.00282453" \
          );
        }
      }
    }
  }
  cell (icvara_vbbhead_1) {
    area : 54.432;
    dont_use : true;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    pg_pin (VBP) {
      pg_type : nwell;
      physical_connection : device_layer;
      voltage_name : "VBP";
    }
    pg_pin (VBN) {
      pg_type : pwell;
      physical_connection : device_layer;
      voltage_name : "VBN";
    }
    pin (SEL) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      related_bias_pin : "VBP VBN";
      max_transition : 2.5074;
      capacitance : 0.00946621;
      rise_capacitance : 0.00946783;
      fall_capacitance : 0.00946458;
    }
    pin (PB) {
      direction : inout;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      related_bias_pin : "VBP VBN";
      capacitance : 0.000339085;
    }
    pin (NT) {
      direction : inout;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      related_bias_pin : "VBP VBN";
      capacitance : 0.00035119;
    }
  }
  cell (icvara_vbbslice_1) {
    area : 54.432;
    dont_use : true;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    pg_pin (VBP) {
      pg_type : nwell;
      physical_connection : device_layer;
      voltage_name : "VBP";
    }
    pg_pin (VBN) {
      pg_type : pwell;
      physical_connection : device_layer;
      voltage_name : "VBN";
    }
    pin (SEL) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      related_bias_pin : "VBP VBN";
      max_transition : 2.5074;
      capacitance : 0.00921721;
      rise_capacitance : 0.00921917;
      fall_capacitance : 0.00921525;
    }
    pin (PT) {
      direction : inout;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      related_bias_pin : "VBP VBN";
      capacitance : 0.00812465;
    }
    pin (PB) {
      direction : inout;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      related_bias_pin : "VBP VBN";
      capacitance : 0.000342732;
    }
    pin (NT) {
      direction : inout;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      related_bias_pin : "VBP VBN";
      capacitance : 0.000351156;
    }
    pin (NB) {
      direction : inout;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      related_bias_pin : "VBP VBN";
      capacitance : 0.00497045;
    }
  }
  cell (icvara_vbbspan_1) {
    area : 170.554;
    dont_use : true;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    pg_pin (VBP) {
      pg_type : nwell;
      physical_connection : device_layer;
      voltage_name : "VBP";
    }
    pg_pin (VBN) {
      pg_type : pwell;
      physical_connection : device_layer;
      voltage_name : "VBN";
    }
    pin (T) {
      direction : inout;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      related_bias_pin : "VBP VBN";
      capacitance : 0.00422961;
    }
    pin (B) {
      direction : inout;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      related_bias_pin : "VBP VBN";
      capacitance : 0.00434282;
    }
  }
}
