/* icvara_ss_1p08V_125C_b0.lib : written by icvara.characterise from ngspice runs */

library (icvara_ss_1p08V_125C_b0) {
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
  voltage_map (VBP, 1.08);
  voltage_map (VBN, 0);
  operating_conditions (icvara_ss_1p08V_125C_b0) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : icvara_ss_1p08V_125C_b0;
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
    cell_leakage_power : 303.455;
    leakage_power () {
      value : 131.915;
      when : "!A";
    }
    leakage_power () {
      value : 474.996;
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
      capacitance : 0.00301396;
      rise_capacitance : 0.00301356;
      fall_capacitance : 0.00301436;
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
            "0.0264194, 0.124561, 0.191951, 0.303289, 0.489639, 0.800175, 1.3177", \
            "0.0550406, 0.159591, 0.227177, 0.338681, 0.525157, 0.835775, 1.35336", \
            "0.0720854, 0.194787, 0.262388, 0.373948, 0.560488, 0.87116, 1.38879", \
            "0.0944984, 0.26559, 0.333491, 0.44501, 0.631563, 0.942277, 1.45994", \
            "0.121943, 0.378128, 0.470963, 0.587992, 0.774434, 1.08506, 1.60269", \
            "0.153183, 0.531396, 0.673166, 0.846571, 1.06058, 1.37112, 1.88847", \
            "0.18461, 0.728386, 0.943246, 1.20886, 1.53621, 1.93574, 2.46128" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0181649, 0.156513, 0.252867, 0.412223, 0.679052, 1.12377, 1.86496", \
            "0.0341546, 0.156536, 0.252872, 0.412233, 0.679056, 1.12376, 1.86495", \
            "0.050282, 0.159057, 0.252881, 0.41223, 0.679058, 1.12376, 1.86495", \
            "0.0762681, 0.183378, 0.262681, 0.412536, 0.679054, 1.12376, 1.86495", \
            "0.116715, 0.261466, 0.321758, 0.443785, 0.683904, 1.12376, 1.86495", \
            "0.180243, 0.401651, 0.479871, 0.580453, 0.768552, 1.14855, 1.86495", \
            "0.284481, 0.620775, 0.741307, 0.887337, 1.07127, 1.35921, 1.955" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0245485, 0.107866, 0.16511, 0.259703, 0.418036, 0.681891, 1.12163", \
            "0.0533567, 0.143968, 0.201359, 0.296069, 0.454487, 0.718398, 1.15817", \
            "0.0711559, 0.180198, 0.237568, 0.332298, 0.490748, 0.754689, 1.19449", \
            "0.0959219, 0.252069, 0.310756, 0.405326, 0.563713, 0.827636, 1.26743", \
            "0.128697, 0.363912, 0.448496, 0.552629, 0.710532, 0.974175, 1.41382", \
            "0.170859, 0.521513, 0.651114, 0.80927, 1.00404, 1.26827, 1.70713", \
            "0.224142, 0.734777, 0.932522, 1.17575, 1.47461, 1.83857, 2.29657" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0144455, 0.124713, 0.201511, 0.328526, 0.541201, 0.895659, 1.48642", \
            "0.029943, 0.124736, 0.201518, 0.328531, 0.541207, 0.895653, 1.48642", \
            "0.0451913, 0.128537, 0.201519, 0.328532, 0.541207, 0.895653, 1.48642", \
            "0.0704001, 0.154929, 0.214296, 0.329931, 0.541206, 0.895653, 1.48642", \
            "0.11049, 0.232191, 0.277287, 0.366597, 0.550123, 0.895651, 1.48642", \
            "0.174206, 0.365114, 0.429702, 0.510352, 0.644368, 0.93117, 1.48697", \
            "0.278771, 0.577571, 0.679118, 0.800425, 0.95057, 1.15913, 1.60124" \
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
            "0.00316399, 0.00338216, 0.00339759, 0.00340737, 0.00341385, 0.00341548, 0.00341753", \
            "0.00304803, 0.00326334, 0.00331148, 0.00334805, 0.00337583, 0.00339246, 0.00340351", \
            "0.00308361, 0.00321052, 0.00326316, 0.00331184, 0.00334881, 0.00337444, 0.00339249", \
            "0.00323209, 0.00318759, 0.00322313, 0.0032686, 0.00331278, 0.00334841, 0.00337546", \
            "0.00363058, 0.00329842, 0.00327376, 0.00327513, 0.00329671, 0.00332734, 0.00335639", \
            "0.00457352, 0.00375388, 0.00360802, 0.0034946, 0.00342158, 0.00338821, 0.00338226", \
            "0.00667386, 0.00503531, 0.00466265, 0.00431582, 0.0040153, 0.00378393, 0.00362698" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000329714, -0.000131059, -0.000118431, -0.000110562, -0.000105778, -0.000102911, -0.000101276", \
            "-0.000475071, -0.000229945, -0.000186621, -0.000155304, -0.000134008, -0.00012013, -0.000111591", \
            "-0.000442194, -0.000284032, -0.000231697, -0.000188858, -0.000157232, -0.000135599, -0.000121761", \
            "-0.000286442, -0.000309889, -0.00026935, -0.00022518, -0.000186093, -0.000156192, -0.000135619", \
            "0.000131073, -0.000197557, -0.00021681, -0.000211277, -0.000190505, -0.000165844, -0.000144767", \
            "0.00110655, 0.000289986, 0.000139641, 2.49337e-05, -4.82942e-05, -8.53919e-05, -0.000100385", \
            "0.00324616, 0.00166508, 0.00127719, 0.000912978, 0.00059794, 0.000354833, 0.00018511" \
          );
        }
      }
    }
  }
}
