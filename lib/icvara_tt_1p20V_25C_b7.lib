/* icvara_tt_1p20V_25C_b7.lib : written by icvara.characterise from ngspice runs */

library (icvara_tt_1p20V_25C_b7) {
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
  voltage_map (VBP, 0.945455);
  voltage_map (VBN, 0.254545);
  operating_conditions (icvara_tt_1p20V_25C_b7) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : icvara_tt_1p20V_25C_b7;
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
    cell_leakage_power : 161.529;
    leakage_power () {
      value : 82.2232;
      when : "!A";
    }
    leakage_power () {
      value : 240.834;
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
      capacitance : 0.00315512;
      rise_capacitance : 0.00315468;
      fall_capacitance : 0.00315556;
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
            "0.0179732, 0.0752369, 0.114497, 0.17931, 0.287753, 0.468436, 0.76954", \
            "0.0354188, 0.107069, 0.146391, 0.211302, 0.319836, 0.500591, 0.801744", \
            "0.0440742, 0.138866, 0.178449, 0.243318, 0.351842, 0.532606, 0.833774", \
            "0.0549388, 0.188014, 0.240301, 0.307934, 0.416388, 0.597074, 0.898196", \
            "0.0673668, 0.253038, 0.328828, 0.424562, 0.546097, 0.726765, 1.02768", \
            "0.0793525, 0.334816, 0.442953, 0.582087, 0.759789, 0.983254, 1.28722", \
            "0.0863127, 0.433776, 0.584495, 0.781996, 1.0396, 1.3676, 1.77979" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0114255, 0.0925861, 0.149604, 0.243902, 0.401801, 0.664965, 1.10357", \
            "0.0283721, 0.0946483, 0.149628, 0.243913, 0.401805, 0.664969, 1.10356", \
            "0.0396495, 0.107653, 0.155338, 0.244161, 0.401808, 0.66497, 1.10356", \
            "0.057627, 0.146302, 0.185246, 0.260304, 0.40424, 0.664971, 1.10357", \
            "0.0865405, 0.212798, 0.262616, 0.327995, 0.446533, 0.676813, 1.10356", \
            "0.134384, 0.312761, 0.385138, 0.476747, 0.594815, 0.780722, 1.14648", \
            "0.217215, 0.465196, 0.568952, 0.702364, 0.872912, 1.08922, 1.39007" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0167839, 0.0626119, 0.0940151, 0.145874, 0.232655, 0.377257, 0.618238", \
            "0.0352387, 0.0964095, 0.127842, 0.179751, 0.266579, 0.411219, 0.652226", \
            "0.045523, 0.129189, 0.161791, 0.213617, 0.300404, 0.445024, 0.686024", \
            "0.0597124, 0.178835, 0.224632, 0.282069, 0.368629, 0.513096, 0.754002", \
            "0.0787659, 0.247981, 0.315092, 0.399209, 0.50515, 0.650183, 0.890678", \
            "0.103964, 0.341325, 0.438655, 0.562387, 0.719012, 0.914501, 1.16519", \
            "0.137327, 0.465679, 0.604249, 0.783141, 1.0133, 1.30332, 1.66491" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00879095, 0.0688522, 0.111258, 0.181391, 0.298824, 0.494547, 0.820752", \
            "0.0245332, 0.0719114, 0.111471, 0.1814, 0.298833, 0.494554, 0.820756", \
            "0.0356326, 0.0861028, 0.119049, 0.182566, 0.298832, 0.494549, 0.820755", \
            "0.053723, 0.123858, 0.151229, 0.202058, 0.304021, 0.494554, 0.820756", \
            "0.0831368, 0.186139, 0.224755, 0.273744, 0.35229, 0.513394, 0.821127", \
            "0.132039, 0.283263, 0.340657, 0.412123, 0.502585, 0.6279, 0.879599", \
            "0.216693, 0.435942, 0.521161, 0.627875, 0.76174, 0.928684, 1.14235" \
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
            "0.00393487, 0.00427532, 0.00431195, 0.00433632, 0.00435341, 0.00436005, 0.00436646", \
            "0.00409387, 0.00411751, 0.00417454, 0.00423021, 0.0042784, 0.00431204, 0.00433445", \
            "0.00446142, 0.0041846, 0.00419143, 0.0042227, 0.00426139, 0.00429603, 0.00432344", \
            "0.00533084, 0.00455938, 0.0044412, 0.00436838, 0.00433636, 0.00433301, 0.00434042", \
            "0.00726262, 0.00571104, 0.00535656, 0.00504163, 0.00479232, 0.00462097, 0.00451537", \
            "0.0113592, 0.00864825, 0.00788688, 0.00712045, 0.00639724, 0.00577988, 0.00530229", \
            "0.0198324, 0.0155383, 0.0141071, 0.0125623, 0.0109611, 0.00941271, 0.00802712" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000625271, -0.000296461, -0.000267671, -0.000248786, -0.000236686, -0.00022925, -0.00022479", \
            "-0.000537813, -0.000433328, -0.000374981, -0.00032531, -0.000287761, -0.000261899, -0.000245037", \
            "-0.000191765, -0.000396909, -0.000371679, -0.00033581, -0.000300895, -0.00027318, -0.000253555", \
            "0.000661043, -7.77774e-05, -0.000165998, -0.000213709, -0.000231964, -0.000234723, -0.000231989", \
            "0.00258011, 0.000993217, 0.000662007, 0.000384622, 0.000174898, 3.1121e-05, -6.25557e-05", \
            "0.00667054, 0.00383349, 0.00306233, 0.00231637, 0.00164215, 0.00108703, 0.000664311", \
            "0.0151426, 0.0106416, 0.00913509, 0.00754063, 0.00594411, 0.00445818, 0.0031742" \
          );
        }
      }
    }
  }
}
