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
      capacitance : 0.00303026;
      rise_capacitance : 0.00302987;
      fall_capacitance : 0.00303066;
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
            "0.0250692, 0.116569, 0.179377, 0.283136, 0.456795, 0.746175, 1.22844", \
            "0.0512921, 0.15043, 0.213424, 0.317344, 0.491124, 0.780589, 1.26291", \
            "0.0660598, 0.184525, 0.247501, 0.351457, 0.525292, 0.814804, 1.29717", \
            "0.0850593, 0.251875, 0.316353, 0.42025, 0.594067, 0.883597, 1.36599", \
            "0.107876, 0.352927, 0.444676, 0.55867, 0.732395, 1.02179, 1.5041", \
            "0.132829, 0.486706, 0.624796, 0.795612, 1.0079, 1.29876, 1.78073", \
            "0.155463, 0.654229, 0.858563, 1.11568, 1.43689, 1.83234, 2.33528" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0172157, 0.146403, 0.236376, 0.385185, 0.634352, 1.04963, 1.74176", \
            "0.034041, 0.14642, 0.236392, 0.385196, 0.634357, 1.04962, 1.74176", \
            "0.0493937, 0.150546, 0.236393, 0.385193, 0.634359, 1.04962, 1.74176", \
            "0.0736065, 0.178381, 0.250031, 0.386656, 0.634359, 1.04962, 1.74176", \
            "0.111207, 0.257836, 0.315381, 0.425393, 0.643713, 1.04962, 1.74176", \
            "0.170932, 0.390949, 0.471288, 0.572746, 0.742464, 1.08691, 1.74224", \
            "0.269804, 0.594715, 0.717605, 0.867832, 1.05604, 1.32365, 1.8622" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0235148, 0.101916, 0.155759, 0.244721, 0.393625, 0.64176, 1.0553", \
            "0.050338, 0.137012, 0.190988, 0.280065, 0.429052, 0.677244, 1.09082", \
            "0.0664294, 0.172314, 0.226233, 0.315306, 0.464314, 0.712528, 1.12612", \
            "0.0887566, 0.240771, 0.297571, 0.386423, 0.535318, 0.783485, 1.19706", \
            "0.118674, 0.343399, 0.426898, 0.529992, 0.678346, 0.926134, 1.33949", \
            "0.158017, 0.485908, 0.611937, 0.767526, 0.960569, 1.21273, 1.62509", \
            "0.209409, 0.67775, 0.865636, 1.10072, 1.39354, 1.75342, 2.19966" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0137651, 0.117362, 0.189516, 0.308847, 0.50866, 0.841681, 1.39672", \
            "0.0298124, 0.117391, 0.189528, 0.308858, 0.508667, 0.841684, 1.39671", \
            "0.044381, 0.122717, 0.189842, 0.308853, 0.508666, 0.841686, 1.39671", \
            "0.0680836, 0.152025, 0.20581, 0.311817, 0.508667, 0.841684, 1.39671", \
            "0.10559, 0.229134, 0.274054, 0.354638, 0.522281, 0.841685, 1.39671", \
            "0.165748, 0.355769, 0.422337, 0.504868, 0.628145, 0.889103, 1.40008", \
            "0.265558, 0.554678, 0.658355, 0.783482, 0.937823, 1.13869, 1.53922" \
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
            "0.00319797, 0.00342551, 0.0034426, 0.00345372, 0.00346168, 0.00346361, 0.00346549", \
            "0.00311687, 0.00330247, 0.00335176, 0.00339028, 0.00341964, 0.00343757, 0.00344945", \
            "0.00319646, 0.00326174, 0.00330942, 0.00335645, 0.0033936, 0.00341953, 0.00343941", \
            "0.00344281, 0.00328456, 0.00330024, 0.00333187, 0.00336853, 0.00340046, 0.00342434", \
            "0.00405477, 0.00352481, 0.00345239, 0.00341182, 0.00340137, 0.0034093, 0.00342419", \
            "0.00544511, 0.0043042, 0.00406289, 0.00385381, 0.00369207, 0.003586, 0.00352588", \
            "0.00845221, 0.00634429, 0.00579898, 0.005264, 0.00476946, 0.00435439, 0.00404027" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000331881, -0.000122574, -0.000108381, -9.93282e-05, -9.37409e-05, -9.04697e-05, -8.86504e-05", \
            "-0.00044554, -0.000226022, -0.000180947, -0.000147557, -0.000124499, -0.000109554, -0.000100137", \
            "-0.000369049, -0.00026957, -0.000220748, -0.000178737, -0.000146741, -0.000124645, -0.000110175", \
            "-0.000116338, -0.000251699, -0.000229206, -0.000196963, -0.000164873, -0.000138964, -0.000120363", \
            "0.000512469, -1.11261e-05, -7.69874e-05, -0.000111391, -0.000121093, -0.000117595, -0.000110043", \
            "0.00193025, 0.000799296, 0.000554248, 0.00034532, 0.000186323, 7.92831e-05, 1.2567e-05", \
            "0.00496902, 0.00293071, 0.00237117, 0.00181996, 0.00131307, 0.000890483, 0.000568054" \
          );
        }
      }
    }
  }
}
