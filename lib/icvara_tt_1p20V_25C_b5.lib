/* icvara_tt_1p20V_25C_b5.lib : written by icvara.characterise from ngspice runs */

library (icvara_tt_1p20V_25C_b5) {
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
  voltage_map (VBP, 1.01818);
  voltage_map (VBN, 0.181818);
  operating_conditions (icvara_tt_1p20V_25C_b5) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : icvara_tt_1p20V_25C_b5;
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
    cell_leakage_power : 113.353;
    leakage_power () {
      value : 61.885;
      when : "!A";
    }
    leakage_power () {
      value : 164.821;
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
      capacitance : 0.00314808;
      rise_capacitance : 0.00314764;
      fall_capacitance : 0.00314853;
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
            "0.0183391, 0.0771969, 0.117542, 0.184149, 0.295598, 0.481291, 0.790746", \
            "0.0367224, 0.109532, 0.149953, 0.216668, 0.328213, 0.513981, 0.823487", \
            "0.0459022, 0.141985, 0.182498, 0.249185, 0.360731, 0.546516, 0.856042", \
            "0.0574625, 0.193429, 0.246076, 0.314793, 0.426279, 0.612005, 0.921503", \
            "0.0708387, 0.262098, 0.338982, 0.435534, 0.558002, 0.743695, 1.05302", \
            "0.0841102, 0.348879, 0.459717, 0.601271, 0.780845, 1.00562, 1.31656", \
            "0.092848, 0.454354, 0.610078, 0.813059, 1.07593, 1.40814, 1.82335" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0115417, 0.0949982, 0.153538, 0.250353, 0.412467, 0.682657, 1.13297", \
            "0.0285742, 0.0967283, 0.15355, 0.250369, 0.412477, 0.682663, 1.13297", \
            "0.040382, 0.109061, 0.158516, 0.250461, 0.412477, 0.682663, 1.13297", \
            "0.0587689, 0.147467, 0.187278, 0.265125, 0.414181, 0.682663, 1.13297", \
            "0.0882831, 0.215785, 0.265202, 0.330904, 0.453712, 0.692349, 1.13297", \
            "0.136924, 0.318947, 0.391376, 0.482351, 0.599408, 0.791261, 1.17043", \
            "0.220815, 0.475602, 0.580917, 0.715033, 0.884802, 1.09923, 1.40534" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0170822, 0.0640951, 0.0963084, 0.149508, 0.238535, 0.386881, 0.634101", \
            "0.0363531, 0.0983382, 0.130598, 0.183862, 0.272942, 0.421327, 0.668575", \
            "0.0470594, 0.131883, 0.164987, 0.218176, 0.307227, 0.455603, 0.70285", \
            "0.0618121, 0.183527, 0.229638, 0.287497, 0.376348, 0.524596, 0.771768", \
            "0.0815419, 0.255772, 0.323867, 0.408714, 0.515172, 0.663459, 0.910273", \
            "0.107419, 0.353325, 0.453042, 0.57893, 0.737237, 0.933911, 1.1883", \
            "0.141274, 0.482959, 0.626003, 0.809737, 1.04457, 1.33837, 1.70267" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00885078, 0.0706109, 0.114127, 0.186095, 0.306603, 0.507448, 0.842191", \
            "0.024856, 0.0733232, 0.114247, 0.186111, 0.306615, 0.507451, 0.842194", \
            "0.0362011, 0.0868629, 0.121135, 0.18692, 0.306609, 0.507455, 0.842191", \
            "0.0545544, 0.12473, 0.152263, 0.205134, 0.310855, 0.507455, 0.842193", \
            "0.0843544, 0.188364, 0.2267, 0.275315, 0.35669, 0.523892, 0.842262", \
            "0.133849, 0.287792, 0.345307, 0.416363, 0.506071, 0.633942, 0.895425", \
            "0.219179, 0.443564, 0.529951, 0.637283, 0.770712, 0.936306, 1.1503" \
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
            "0.0039155, 0.00425637, 0.00429151, 0.00431491, 0.00433055, 0.00433729, 0.00434384", \
            "0.00402064, 0.00408636, 0.0041481, 0.00420621, 0.00425555, 0.00428928, 0.00431183", \
            "0.00432754, 0.00412145, 0.00414239, 0.0041841, 0.00422954, 0.00426727, 0.00429782", \
            "0.00506955, 0.00441074, 0.00432348, 0.00427878, 0.00426952, 0.00428225, 0.00430081", \
            "0.00674016, 0.0053559, 0.00505875, 0.00480385, 0.00461149, 0.00448922, 0.00442078", \
            "0.0103119, 0.00782554, 0.00715988, 0.00650359, 0.00589943, 0.00539816, 0.00502471", \
            "0.0177348, 0.0137056, 0.0124192, 0.0110555, 0.0096673, 0.00835103, 0.00720258" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000625627, -0.000298591, -0.000271038, -0.000252957, -0.000241479, -0.000234469, -0.000230233", \
            "-0.000587828, -0.00044476, -0.000383156, -0.000331932, -0.000293758, -0.000267689, -0.000250705", \
            "-0.00030162, -0.000436107, -0.000399159, -0.000355067, -0.000314836, -0.000283865, -0.000262207", \
            "0.00042343, -0.000195405, -0.00025489, -0.00027787, -0.000276851, -0.000265857, -0.000253745", \
            "0.00207985, 0.00067872, 0.00040558, 0.000185708, 2.82695e-05, -7.26585e-05, -0.000133849", \
            "0.00564303, 0.00305858, 0.00239278, 0.00176109, 0.0012034, 0.000756941, 0.000427034", \
            "0.0130619, 0.00885363, 0.00751176, 0.00611999, 0.00475013, 0.00349815, 0.00243832" \
          );
        }
      }
    }
  }
}
