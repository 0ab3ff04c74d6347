/* icvara_ss_1p08V_125C_b1.lib : written by icvara.characterise from ngspice runs */

library (icvara_ss_1p08V_125C_b1) {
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
  voltage_map (VBP, 1.04727);
  voltage_map (VBN, 0.0327273);
  operating_conditions (icvara_ss_1p08V_125C_b1) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : icvara_ss_1p08V_125C_b1;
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
    cell_leakage_power : 336.754;
    leakage_power () {
      value : 150.015;
      when : "!A";
    }
    leakage_power () {
      value : 523.492;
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
      capacitance : 0.00301704;
      rise_capacitance : 0.00301664;
      fall_capacitance : 0.00301744;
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
            "0.0261486, 0.122959, 0.189428, 0.299245, 0.483047, 0.789335, 1.29978", \
            "0.0543191, 0.157768, 0.224433, 0.334413, 0.51834, 0.824712, 1.33522", \
            "0.0708899, 0.192759, 0.259428, 0.369464, 0.553453, 0.859878, 1.37042", \
            "0.092601, 0.262961, 0.330107, 0.440096, 0.624094, 0.930557, 1.44114", \
            "0.119074, 0.373259, 0.465913, 0.582217, 0.766106, 1.07247, 1.58302", \
            "0.148992, 0.522642, 0.66379, 0.836767, 1.05048, 1.35681, 1.86706", \
            "0.178576, 0.713579, 0.926569, 1.19073, 1.51706, 1.91591, 2.43642" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0179758, 0.154479, 0.249548, 0.406783, 0.670059, 1.10885, 1.84018", \
            "0.0341071, 0.154498, 0.249558, 0.406793, 0.670062, 1.10885, 1.84017", \
            "0.0501046, 0.157325, 0.249565, 0.406791, 0.670066, 1.10885, 1.84017", \
            "0.0758194, 0.182333, 0.26006, 0.407246, 0.670063, 1.10885, 1.84017", \
            "0.115638, 0.26083, 0.320414, 0.439964, 0.675682, 1.10885, 1.84017", \
            "0.17837, 0.399754, 0.478373, 0.578849, 0.763103, 1.13589, 1.84017", \
            "0.281463, 0.615912, 0.737038, 0.883905, 1.06858, 1.35175, 1.93585" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0243396, 0.106671, 0.163232, 0.256693, 0.413131, 0.673827, 1.1083", \
            "0.0527487, 0.142579, 0.199288, 0.292867, 0.44939, 0.710142, 1.14465", \
            "0.0702221, 0.178634, 0.235312, 0.32891, 0.485463, 0.746243, 1.18077", \
            "0.0944727, 0.249886, 0.308149, 0.401574, 0.558056, 0.818815, 1.25334", \
            "0.126648, 0.359932, 0.444328, 0.548176, 0.704155, 0.964617, 1.39898", \
            "0.168218, 0.514515, 0.643492, 0.801203, 0.995666, 1.25729, 1.69083", \
            "0.221103, 0.723381, 0.919317, 1.1611, 1.45891, 1.82216, 2.27745" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0143029, 0.123233, 0.199096, 0.324567, 0.534655, 0.884803, 1.46838", \
            "0.0299059, 0.123256, 0.199109, 0.324577, 0.534661, 0.884799, 1.46838", \
            "0.0450521, 0.127342, 0.199144, 0.324577, 0.534659, 0.8848, 1.46838", \
            "0.0699634, 0.154313, 0.212527, 0.326225, 0.53466, 0.884801, 1.46838", \
            "0.109503, 0.231646, 0.276587, 0.364096, 0.544425, 0.8848, 1.46838", \
            "0.172456, 0.363395, 0.428375, 0.509354, 0.640954, 0.922519, 1.46929", \
            "0.275983, 0.573141, 0.675231, 0.797333, 0.948259, 1.15477, 1.58841" \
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
            "0.00316977, 0.00339002, 0.00340564, 0.00341579, 0.00342272, 0.00342427, 0.00342619", \
            "0.00305955, 0.0032701, 0.00331852, 0.00335557, 0.0033837, 0.00340025, 0.00341117", \
            "0.0031024, 0.00321898, 0.003271, 0.00331955, 0.00335668, 0.00338223, 0.00340115", \
            "0.00326719, 0.00320304, 0.00323546, 0.00327881, 0.00332164, 0.00335719, 0.00338411", \
            "0.00370164, 0.00333456, 0.00330188, 0.00329663, 0.00331356, 0.00334111, 0.00336803", \
            "0.00472083, 0.00384271, 0.00368053, 0.00355118, 0.00346341, 0.00341896, 0.00340388", \
            "0.00697669, 0.0052495, 0.00484642, 0.00446726, 0.0041341, 0.00387265, 0.00369057" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000330682, -0.000129721, -0.000116794, -0.000108698, -0.000103775, -0.000100831, -9.91573e-05", \
            "-0.000470852, -0.00022975, -0.000185982, -0.000154205, -0.000132536, -0.00011843, -0.000109713", \
            "-0.000430646, -0.00028241, -0.000230458, -0.00018757, -0.000155737, -0.000133927, -0.000119917", \
            "-0.000258634, -0.00030148, -0.000263769, -0.00022133, -0.000183153, -0.000153712, -0.000133306", \
            "0.000194573, -0.000168449, -0.000195475, -0.000196386, -0.000180335, -0.000158816, -0.000139647", \
            "0.00124543, 0.000372113, 0.000205541, 7.50187e-05, -1.2248e-05, -6.04659e-05, -8.3455e-05", \
            "0.00353906, 0.00187294, 0.00145497, 0.00105859, 0.00071115, 0.000438403, 0.00024405" \
          );
        }
      }
    }
  }
}
