/* icvara_ss_1p08V_125C_b5.lib : written by icvara.characterise from ngspice runs */

library (icvara_ss_1p08V_125C_b5) {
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0);
  voltage_map (VBP, 0.916364);
  voltage_map (VBN, 0.163636);
  operating_conditions (icvara_ss_1p08V_125C_b5) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : icvara_ss_1p08V_125C_b5;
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
    cell_leakage_power : 584.815;
    leakage_power () {
      value : 294.155;
      when : "!A";
    }
    leakage_power () {
      value : 875.475;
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
      capacitance : 0.00303056;
      rise_capacitance : 0.00303017;
      fall_capacitance : 0.00303094;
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
            "0.0250723, 0.116571, 0.17938, 0.283139, 0.456797, 0.746178, 1.22845", \
            "0.0512976, 0.150433, 0.213426, 0.317346, 0.491127, 0.780592, 1.26292", \
            "0.0660675, 0.184528, 0.247504, 0.35146, 0.525295, 0.814807, 1.29717", \
            "0.0850705, 0.251879, 0.316356, 0.420252, 0.59407, 0.8836, 1.36599", \
            "0.107892, 0.352932, 0.44468, 0.558672, 0.732398, 1.02179, 1.5041", \
            "0.13285, 0.486714, 0.624802, 0.795616, 1.00791, 1.29876, 1.78074", \
            "0.155493, 0.65424, 0.858572, 1.11568, 1.4369, 1.83234, 2.33529" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0172197, 0.146407, 0.23638, 0.385189, 0.634357, 1.04963, 1.74177", \
            "0.0340443, 0.146424, 0.236396, 0.3852, 0.634361, 1.04963, 1.74176", \
            "0.0493981, 0.15055, 0.236397, 0.385197, 0.634363, 1.04963, 1.74176", \
            "0.0736133, 0.178385, 0.250035, 0.38666, 0.634363, 1.04963, 1.74176", \
            "0.111217, 0.257839, 0.315383, 0.425397, 0.643717, 1.04963, 1.74176", \
            "0.170947, 0.390953, 0.471291, 0.572749, 0.742467, 1.08691, 1.74224", \
            "0.269824, 0.594721, 0.71761, 0.867835, 1.05604, 1.32366, 1.86221" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0235174, 0.101919, 0.155761, 0.244724, 0.393627, 0.641763, 1.0553", \
            "0.0503429, 0.137015, 0.19099, 0.280067, 0.429054, 0.677247, 1.09082", \
            "0.0664365, 0.172316, 0.226235, 0.315309, 0.464316, 0.712531, 1.12612", \
            "0.0887668, 0.240774, 0.297573, 0.386425, 0.53532, 0.783487, 1.19706", \
            "0.118688, 0.343403, 0.426901, 0.529994, 0.678349, 0.926136, 1.33949", \
            "0.158037, 0.485915, 0.611942, 0.76753, 0.960572, 1.21273, 1.62509", \
            "0.209437, 0.67776, 0.865643, 1.10072, 1.39355, 1.75343, 2.19967" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0137684, 0.117365, 0.189519, 0.308851, 0.508663, 0.841685, 1.39672", \
            "0.0298153, 0.117395, 0.189531, 0.308861, 0.50867, 0.841688, 1.39672", \
            "0.044385, 0.12272, 0.189845, 0.308856, 0.50867, 0.841689, 1.39671", \
            "0.0680895, 0.152027, 0.205813, 0.31182, 0.50867, 0.841687, 1.39672", \
            "0.105599, 0.229137, 0.274056, 0.354641, 0.522284, 0.841688, 1.39671", \
            "0.165761, 0.355772, 0.42234, 0.50487, 0.628147, 0.889106, 1.40008", \
            "0.265577, 0.554683, 0.658359, 0.783484, 0.937826, 1.13869, 1.53923" \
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
            "0.00319817, 0.00342561, 0.0034427, 0.00345382, 0.00346168, 0.00346361, 0.00346549", \
            "0.00311705, 0.00330267, 0.00335196, 0.00339048, 0.00341964, 0.00343757, 0.00344945", \
            "0.00319662, 0.00326194, 0.00330962, 0.00335665, 0.0033946, 0.00342053, 0.00343941", \
            "0.00344295, 0.00328466, 0.00330034, 0.00333207, 0.00336853, 0.00340046, 0.00342434", \
            "0.00405488, 0.00352501, 0.00345259, 0.00341202, 0.00340137, 0.0034093, 0.00342419", \
            "0.00544517, 0.0043043, 0.00406309, 0.00385391, 0.00369207, 0.003586, 0.00352588", \
            "0.00845221, 0.00634439, 0.00579908, 0.0052642, 0.00476946, 0.00435439, 0.00404027" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.00033119, -0.000121922, -0.000107729, -9.86773e-05, -9.30901e-05, -8.9819e-05, -8.79996e-05", \
            "-0.000444877, -0.000225369, -0.000180295, -0.000146906, -0.000123849, -0.000108903, -9.94861e-05", \
            "-0.000368404, -0.000268917, -0.000220096, -0.000178086, -0.000146091, -0.000123993, -0.000109524", \
            "-0.000115716, -0.000251048, -0.000228555, -0.000196313, -0.000164223, -0.000138316, -0.000119713", \
            "0.00051306, -1.0481e-05, -7.63394e-05, -0.000110742, -0.000120443, -0.000116944, -0.000109392", \
            "0.0019308, 0.000799931, 0.00055489, 0.000345965, 0.000186971, 7.99322e-05, 1.32165e-05", \
            "0.00496952, 0.00293133, 0.0023718, 0.0018206, 0.00131371, 0.000891134, 0.000568703" \
          );
        }
      }
    }
  }
  cell (icvara_inv_2) {
    area : 10.8864;
    cell_leakage_power : 1169.63;
    leakage_power () {
      value : 588.31;
      when : "!A";
    }
    leakage_power () {
      value : 1750.95;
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
      capacitance : 0.00588141;
      rise_capacitance : 0.00588062;
      fall_capacitance : 0.00588219;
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
            "0.0233464, 0.0696821, 0.10121, 0.15318, 0.24007, 0.384801, 0.62596", \
            "0.0481357, 0.103392, 0.135039, 0.187179, 0.274236, 0.419099, 0.660354", \
            "0.0616345, 0.137058, 0.16916, 0.221268, 0.308345, 0.453255, 0.694558", \
            "0.0788337, 0.188927, 0.233644, 0.29015, 0.377168, 0.522042, 0.76335", \
            "0.0992372, 0.258833, 0.325704, 0.409631, 0.514976, 0.660433, 0.901598", \
            "0.121043, 0.347189, 0.446067, 0.572024, 0.73078, 0.927419, 1.17864", \
            "0.139596, 0.453126, 0.595091, 0.780033, 1.01782, 1.31524, 1.68229" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0150995, 0.0796893, 0.124678, 0.199077, 0.323661, 0.531301, 0.877366", \
            "0.0323408, 0.0818261, 0.124695, 0.199097, 0.323669, 0.531309, 0.877364", \
            "0.0469451, 0.0951987, 0.131408, 0.199852, 0.323672, 0.531304, 0.877367", \
            "0.0699036, 0.134843, 0.163386, 0.218903, 0.328337, 0.531307, 0.877367", \
            "0.105747, 0.203079, 0.24197, 0.291953, 0.377307, 0.549902, 0.87762", \
            "0.163112, 0.308137, 0.367251, 0.440712, 0.533842, 0.667703, 0.937443", \
            "0.258986, 0.468545, 0.558314, 0.671039, 0.811064, 0.98431, 1.20863" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0220206, 0.0617333, 0.0887481, 0.133296, 0.207792, 0.331889, 0.538675", \
            "0.0474646, 0.0967077, 0.123818, 0.168494, 0.243107, 0.367295, 0.574145", \
            "0.0624033, 0.130963, 0.159167, 0.203758, 0.278354, 0.402555, 0.609426", \
            "0.0830377, 0.183543, 0.224211, 0.275219, 0.349544, 0.473598, 0.6804", \
            "0.110609, 0.257622, 0.318602, 0.395021, 0.490787, 0.616823, 0.823172", \
            "0.146836, 0.357961, 0.448732, 0.563816, 0.708504, 0.88743, 1.11023", \
            "0.194169, 0.491036, 0.623074, 0.793587, 1.01135, 1.28271, 1.61694" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0120696, 0.0638627, 0.0999392, 0.159605, 0.25951, 0.426021, 0.703538", \
            "0.028474, 0.0665875, 0.10013, 0.159617, 0.259522, 0.426024, 0.703543", \
            "0.0423542, 0.0806464, 0.107979, 0.161127, 0.259515, 0.426029, 0.703541", \
            "0.0648957, 0.119212, 0.141287, 0.182155, 0.266307, 0.426024, 0.703543", \
            "0.100698, 0.183974, 0.216174, 0.256814, 0.318762, 0.449663, 0.70526", \
            "0.158528, 0.28615, 0.335964, 0.397128, 0.473466, 0.573793, 0.7746", \
            "0.255218, 0.446056, 0.523648, 0.61925, 0.736401, 0.879376, 1.05776" \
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
            "0.00632354, 0.00673548, 0.00678989, 0.00682766, 0.00685456, 0.00686622, 0.00687598", \
            "0.00620113, 0.00642671, 0.00653042, 0.00662979, 0.00671548, 0.00677714, 0.0068179", \
            "0.00637881, 0.00639063, 0.00645724, 0.00654851, 0.00664141, 0.00671906, 0.00677983", \
            "0.0068952, 0.00656598, 0.00653849, 0.00655296, 0.00660325, 0.00667091, 0.00673668", \
            "0.00815487, 0.00728297, 0.00708428, 0.00692075, 0.00681295, 0.00676961, 0.00677137", \
            "0.0109861, 0.00925096, 0.00875587, 0.00826624, 0.00781834, 0.007456, 0.00720176", \
            "0.0170636, 0.0140357, 0.0130315, 0.0119627, 0.0108761, 0.00984778, 0.00895254" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000387772, 1.63003e-06, 4.75466e-05, 7.89696e-05, 9.98631e-05, 0.000112782, 0.000120458", \
            "-0.000574491, -0.000280756, -0.000174998, -8.17295e-05, -8.85624e-06, 4.25381e-05, 7.64891e-05", \
            "-0.000401537, -0.000338736, -0.000255893, -0.000162086, -7.49564e-05, -6.02235e-06, 4.30259e-05", \
            "0.000128384, -0.000178613, -0.000189055, -0.000159835, -0.000103362, -4.05296e-05, 1.36385e-05", \
            "0.00141993, 0.000556701, 0.000361364, 0.00020827, 0.000114105, 7.58778e-05, 7.25548e-05", \
            "0.00430047, 0.00260719, 0.00210212, 0.00160286, 0.00115184, 0.000793197, 0.000540629", \
            "0.0104329, 0.00756957, 0.00656301, 0.00547078, 0.00435074, 0.00329357, 0.00238047" \
          );
        }
      }
    }
  }
  cell (icvara_nand2_1) {
    area : 10.8864;
    cell_leakage_power : 630.772;
    leakage_power () {
      value : 143.642;
      when : "!A&!B";
    }
    leakage_power () {
      value : 329.225;
      when : "!A&B";
    }
    leakage_power () {
      value : 300.08;
      when : "A&!B";
    }
    leakage_power () {
      value : 1750.14;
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
      capacitance : 0.00307011;
      rise_capacitance : 0.00306963;
      fall_capacitance : 0.00307059;
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      related_bias_pin : "VBP VBN";
      max_transition : 2.5074;
      capacitance : 0.00310794;
      rise_capacitance : 0.00312947;
      fall_capacitance : 0.0030864;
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
            "0.0310803, 0.122322, 0.185113, 0.288861, 0.462512, 0.751886, 1.23415", \
            "0.0606604, 0.156258, 0.219245, 0.323152, 0.496917, 0.786364, 1.26867", \
            "0.0791325, 0.190266, 0.253302, 0.357273, 0.531099, 0.820597, 1.30294", \
            "0.103394, 0.258061, 0.322026, 0.426008, 0.599862, 0.889395, 1.37177", \
            "0.132689, 0.361636, 0.451452, 0.564218, 0.738073, 1.02754, 1.50987", \
            "0.164537, 0.498606, 0.634086, 0.802847, 1.01354, 1.30428, 1.78638", \
            "0.192168, 0.668702, 0.87014, 1.12485, 1.44415, 1.8381, 2.34047" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0248601, 0.154053, 0.244024, 0.392833, 0.642, 1.05728, 1.7494", \
            "0.0393727, 0.154074, 0.244037, 0.392839, 0.642006, 1.05727, 1.7494", \
            "0.057103, 0.157341, 0.244041, 0.392845, 0.642005, 1.05727, 1.7494", \
            "0.0857052, 0.183675, 0.256402, 0.393981, 0.642003, 1.05727, 1.7494", \
            "0.13025, 0.263229, 0.320286, 0.431369, 0.650715, 1.05727, 1.7494", \
            "0.200069, 0.400275, 0.478021, 0.577605, 0.748156, 1.09359, 1.74979", \
            "0.312918, 0.61216, 0.730483, 0.876967, 1.06239, 1.3294, 1.86868" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0443871, 0.186719, 0.284845, 0.446984, 0.718373, 1.17063, 1.92434", \
            "0.073298, 0.216683, 0.315091, 0.477464, 0.749027, 1.2014, 1.95519", \
            "0.0950732, 0.247168, 0.345564, 0.507991, 0.779625, 1.23206, 1.9859", \
            "0.126052, 0.309725, 0.407638, 0.569825, 0.841375, 1.2938, 2.04765", \
            "0.168806, 0.425422, 0.534486, 0.695454, 0.96621, 1.41819, 2.1718", \
            "0.227628, 0.58897, 0.7441, 0.944824, 1.21906, 1.669, 2.4213", \
            "0.309456, 0.811528, 1.03286, 1.32041, 1.69367, 2.17764, 2.92519" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0362784, 0.222577, 0.352296, 0.566832, 0.926053, 1.52475, 2.52259", \
            "0.0451353, 0.222592, 0.352306, 0.566836, 0.926057, 1.52476, 2.52259", \
            "0.0628133, 0.222602, 0.352303, 0.566838, 0.926054, 1.52476, 2.52259", \
            "0.0910923, 0.236633, 0.354755, 0.566837, 0.926055, 1.52476, 2.52259", \
            "0.135364, 0.300016, 0.39515, 0.580171, 0.926057, 1.52476, 2.52259", \
            "0.204737, 0.437574, 0.536149, 0.682949, 0.974048, 1.5291, 2.52259", \
            "0.316924, 0.651415, 0.790823, 0.971286, 1.21729, 1.66972, 2.5547" \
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
            "0.034125, 0.125343, 0.188189, 0.29199, 0.465688, 0.755099, 1.23739", \
            "0.0657522, 0.159523, 0.222464, 0.326344, 0.5001, 0.78955, 1.27187", \
            "0.0870863, 0.193733, 0.256687, 0.360586, 0.534362, 0.82383, 1.30616", \
            "0.115806, 0.262079, 0.325645, 0.429518, 0.603271, 0.892728, 1.37505", \
            "0.151521, 0.368324, 0.456329, 0.567991, 0.741708, 1.03104, 1.51327", \
            "0.19264, 0.509571, 0.642212, 0.808699, 1.01766, 1.30804, 1.78998", \
            "0.234689, 0.686635, 0.883683, 1.13472, 1.45114, 1.84297, 2.34437" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0284736, 0.15796, 0.248029, 0.396939, 0.646216, 1.06161, 1.75385", \
            "0.0404479, 0.157984, 0.248034, 0.396944, 0.646218, 1.0616, 1.75385", \
            "0.0584698, 0.160934, 0.248049, 0.396948, 0.646221, 1.0616, 1.75385", \
            "0.0875592, 0.186273, 0.259859, 0.397995, 0.64622, 1.0616, 1.75385", \
            "0.132637, 0.264721, 0.322465, 0.434622, 0.65468, 1.0616, 1.75385", \
            "0.201345, 0.401966, 0.479636, 0.579258, 0.751155, 1.09748, 1.75422", \
            "0.308602, 0.613166, 0.731862, 0.878512, 1.06404, 1.33207, 1.87243" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0488228, 0.190451, 0.288516, 0.450614, 0.721978, 1.17422, 1.92792", \
            "0.0778255, 0.220539, 0.318822, 0.481093, 0.75258, 1.2049, 1.95866", \
            "0.0999458, 0.249326, 0.347731, 0.51012, 0.781705, 1.2341, 1.9879", \
            "0.132236, 0.307236, 0.405802, 0.568344, 0.840071, 1.29258, 2.04647", \
            "0.176201, 0.413461, 0.522151, 0.685221, 0.957146, 1.4098, 2.1638", \
            "0.237571, 0.573165, 0.717527, 0.912413, 1.19136, 1.64432, 2.39845", \
            "0.326164, 0.801042, 1.00479, 1.27026, 1.62522, 2.11342, 2.86828" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0362794, 0.222577, 0.352296, 0.566832, 0.926053, 1.52475, 2.52259", \
            "0.0406014, 0.222592, 0.352306, 0.566834, 0.926057, 1.52476, 2.52259", \
            "0.0527433, 0.222606, 0.352305, 0.566836, 0.926057, 1.52476, 2.52259", \
            "0.0763429, 0.232313, 0.354214, 0.566838, 0.926057, 1.52476, 2.52259", \
            "0.118223, 0.278846, 0.383471, 0.577128, 0.92611, 1.52476, 2.52259", \
            "0.18488, 0.386928, 0.489649, 0.653358, 0.962823, 1.52926, 2.52259", \
            "0.286715, 0.569952, 0.695937, 0.874537, 1.14619, 1.6353, 2.55004" \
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
            "0.00396751, 0.00415165, 0.0041659, 0.00417528, 0.00418145, 0.00418225, 0.00418391", \
            "0.00379404, 0.0040406, 0.00408926, 0.00412544, 0.00415241, 0.00416721, 0.00417687", \
            "0.00383121, 0.00398756, 0.00404362, 0.00409279, 0.00412937, 0.00415217, 0.00416882", \
            "0.0040223, 0.00397468, 0.00401343, 0.00405941, 0.00410129, 0.00413408, 0.00415674", \
            "0.00455115, 0.00415421, 0.00411406, 0.00410444, 0.00411612, 0.00413591, 0.00415457", \
            "0.00580261, 0.00484477, 0.00463783, 0.0044684, 0.00434878, 0.00427658, 0.00423723", \
            "0.00857242, 0.0067359, 0.00623065, 0.00573963, 0.00529811, 0.0049409, 0.00467956" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000655017, 0.000805473, 0.000818485, 0.000826791, 0.000831845, 0.000834632, 0.000835733", \
            "0.000490667, 0.000702117, 0.000745224, 0.000777746, 0.000800487, 0.000815365, 0.00082407", \
            "0.000530206, 0.000653749, 0.000702315, 0.000744379, 0.000776698, 0.000799214, 0.000813311", \
            "0.000725369, 0.000656518, 0.000683549, 0.000718925, 0.000753485, 0.000781387, 0.000800747", \
            "0.00125843, 0.000860919, 0.000808368, 0.000783956, 0.000782042, 0.000791752, 0.000803341", \
            "0.00251421, 0.00159236, 0.00137552, 0.00118919, 0.00104868, 0.000956968, 0.000902363", \
            "0.0052859, 0.00354887, 0.00304574, 0.00254215, 0.00207474, 0.00168547, 0.0013917" \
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
            "0.0049279, 0.0050331, 0.00505108, 0.00506769, 0.00508464, 0.00509654, 0.00511138", \
            "0.00480742, 0.00496136, 0.00499684, 0.00502755, 0.0050556, 0.0050775, 0.00509634", \
            "0.00484548, 0.00494132, 0.004978, 0.00501452, 0.00504556, 0.00506946, 0.0050933", \
            "0.00502568, 0.00496624, 0.00498552, 0.00501284, 0.00504148, 0.00506738, 0.00509022", \
            "0.00553017, 0.00517729, 0.00512667, 0.00509948, 0.00509232, 0.00509623, 0.00510707", \
            "0.00672123, 0.00589138, 0.00568466, 0.00550657, 0.00537001, 0.00527792, 0.00522176", \
            "0.00932482, 0.00781105, 0.00731783, 0.00682405, 0.00637039, 0.0059943, 0.00571113" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00056859, 0.000655025, 0.000662689, 0.000667496, 0.000670327, 0.000671734, 0.000671992", \
            "0.000424039, 0.000584782, 0.000613501, 0.000634831, 0.000649581, 0.000659148, 0.000664459", \
            "0.000402118, 0.000540518, 0.000577413, 0.000607941, 0.000630762, 0.000646385, 0.000655847", \
            "0.000460105, 0.00051279, 0.000545104, 0.000578399, 0.000607525, 0.000629713, 0.000644452", \
            "0.000782268, 0.000605853, 0.000595151, 0.000598656, 0.000611633, 0.000627354, 0.000640475", \
            "0.00179966, 0.00110547, 0.00096989, 0.00086011, 0.000781216, 0.00073178, 0.000703024", \
            "0.00424401, 0.00269529, 0.00228433, 0.00189433, 0.0015494, 0.00127076, 0.00106372" \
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
      capacitance : 0.00906124;
      rise_capacitance : 0.00906292;
      fall_capacitance : 0.00905956;
    }
    pin (PB) {
      direction : inout;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      related_bias_pin : "VBP VBN";
      capacitance : 0.000342018;
    }
    pin (NT) {
      direction : inout;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      related_bias_pin : "VBP VBN";
      capacitance : 0.000354122;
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
      capacitance : 0.00886983;
      rise_capacitance : 0.0088715;
      fall_capacitance : 0.00886817;
    }
    pin (PT) {
      direction : inout;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      related_bias_pin : "VBP VBN";
      capacitance : 0.00852179;
    }
    pin (PB) {
      direction : inout;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      related_bias_pin : "VBP VBN";
      capacitance : 0.000345666;
    }
    pin (NT) {
      direction : inout;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      related_bias_pin : "VBP VBN";
      capacitance : 0.00035409;
    }
    pin (NB) {
      direction : inout;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      related_bias_pin : "VBP VBN";
      capacitance : 0.00509641;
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
      capacitance : 0.00422979;
    }
    pin (B) {
      direction : inout;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      related_bias_pin : "VBP VBN";
      capacitance : 0.00434299;
    }
  }
}
