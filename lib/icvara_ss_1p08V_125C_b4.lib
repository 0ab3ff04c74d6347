/* icvara_ss_1p08V_125C_b4.lib : written by icvara.characterise from ngspice runs */

library (icvara_ss_1p08V_125C_b4) {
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
  voltage_map (VBP, 0.949091);
  voltage_map (VBN, 0.130909);
  operating_conditions (icvara_ss_1p08V_125C_b4) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : icvara_ss_1p08V_125C_b4;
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
    cell_leakage_power : 497.321;
    leakage_power () {
      value : 240.567;
      when : "!A";
    }
    leakage_power () {
      value : 754.075;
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
      capacitance : 0.0030268;
      rise_capacitance : 0.00302641;
      fall_capacitance : 0.00302719;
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
            "0.0253385, 0.118164, 0.181885, 0.287156, 0.463344, 0.756942, 1.24624", \
            "0.0520607, 0.152277, 0.216183, 0.321615, 0.497927, 0.791608, 1.28096", \
            "0.067274, 0.186597, 0.2505, 0.355973, 0.532342, 0.826073, 1.31547", \
            "0.0869424, 0.254735, 0.319829, 0.425246, 0.601604, 0.895359, 1.38478", \
            "0.110626, 0.358143, 0.450151, 0.564631, 0.740894, 1.03453, 1.52388", \
            "0.136783, 0.495828, 0.634778, 0.806209, 1.0189, 1.31342, 1.80245", \
            "0.161099, 0.66908, 0.875757, 1.13483, 1.45749, 1.85391, 2.36086" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0173974, 0.148413, 0.239656, 0.390564, 0.643246, 1.06438, 1.76628", \
            "0.0340459, 0.148435, 0.239672, 0.390572, 0.64325, 1.06438, 1.76627", \
            "0.0495624, 0.152205, 0.239666, 0.390574, 0.643252, 1.06438, 1.76627", \
            "0.0741898, 0.17933, 0.252465, 0.391724, 0.643253, 1.06438, 1.76627", \
            "0.112352, 0.258661, 0.316594, 0.428938, 0.65157, 1.06438, 1.76627", \
            "0.172765, 0.393345, 0.473239, 0.57424, 0.747456, 1.0989, 1.76645", \
            "0.272645, 0.600261, 0.722826, 0.872231, 1.05947, 1.33043, 1.88018" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.023719, 0.103102, 0.157622, 0.247705, 0.398487, 0.649753, 1.06851", \
            "0.0509377, 0.138406, 0.193068, 0.283266, 0.434131, 0.685455, 1.10425", \
            "0.0673796, 0.173907, 0.228516, 0.318716, 0.469606, 0.720952, 1.13976", \
            "0.0901746, 0.243118, 0.300241, 0.390236, 0.541024, 0.792331, 1.21113", \
            "0.12064, 0.347627, 0.431375, 0.53463, 0.684851, 0.935802, 1.3544", \
            "0.160514, 0.493152, 0.61999, 0.776167, 0.969602, 1.22398, 1.64163", \
            "0.212271, 0.689159, 0.879181, 1.11609, 1.41029, 1.7711, 2.21933" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0138959, 0.118823, 0.191901, 0.312761, 0.515135, 0.852422, 1.41457", \
            "0.0298667, 0.118837, 0.191917, 0.312773, 0.515141, 0.852425, 1.41456", \
            "0.0446147, 0.123854, 0.192128, 0.312772, 0.515141, 0.852424, 1.41456", \
            "0.0685488, 0.152583, 0.207448, 0.315361, 0.515137, 0.852426, 1.41457", \
            "0.10656, 0.229817, 0.274651, 0.356922, 0.527714, 0.852426, 1.41457", \
            "0.167382, 0.357784, 0.42396, 0.506074, 0.631222, 0.897275, 1.41716", \
            "0.268042, 0.55939, 0.662768, 0.787179, 0.940628, 1.14252, 1.5512" \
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
            "0.00318999, 0.00341583, 0.00343256, 0.00344347, 0.00345107, 0.00345223, 0.00345449", \
            "0.00310057, 0.0032934, 0.00334253, 0.00338084, 0.00341003, 0.00342819, 0.00343946", \
            "0.00316966, 0.00324936, 0.0032984, 0.00334611, 0.003384, 0.00341016, 0.00342843", \
            "0.00339285, 0.0032606, 0.00328124, 0.00331644, 0.00335494, 0.0033881, 0.00341337", \
            "0.00395471, 0.00346918, 0.00340811, 0.00337772, 0.00337482, 0.00338898, 0.00340824", \
            "0.00524104, 0.00417033, 0.00395116, 0.00376457, 0.00362457, 0.00353673, 0.00349", \
            "0.00803833, 0.00602953, 0.00552306, 0.00503147, 0.00458307, 0.00421123, 0.0039355" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000332131, -0.000124708, -0.000110841, -0.000102046, -9.66281e-05, -9.34455e-05, -9.16593e-05", \
            "-0.000453363, -0.000227525, -0.000182687, -0.000149655, -0.000126921, -0.000112177, -0.00010292", \
            "-0.00038715, -0.000273959, -0.000224071, -0.000181645, -0.000149565, -0.000127465, -0.000113057", \
            "-0.00015729, -0.000267044, -0.000240073, -0.000204707, -0.000170657, -0.000143563, -0.000124301", \
            "0.000422027, -5.76584e-05, -0.000112497, -0.000137201, -0.000139264, -0.000130303, -0.000119127", \
            "0.00173695, 0.000675288, 0.000452129, 0.00026537, 0.000126979, 3.71242e-05, -1.65697e-05", \
            "0.00456742, 0.0026271, 0.00210646, 0.00159831, 0.00113631, 0.000756577, 0.000471263" \
          );
        }
      }
    }
  }
}
