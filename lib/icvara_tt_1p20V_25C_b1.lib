/* icvara_tt_1p20V_25C_b1.lib : written by icvara.characterise from ngspice runs */

library (icvara_tt_1p20V_25C_b1) {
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
  voltage_map (VBP, 1.16364);
  voltage_map (VBN, 0.0363636);
  operating_conditions (icvara_tt_1p20V_25C_b1) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : icvara_tt_1p20V_25C_b1;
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
    cell_leakage_power : 64.8623;
    leakage_power () {
      value : 40.6212;
      when : "!A";
    }
    leakage_power () {
      value : 89.1033;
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
      capacitance : 0.00313524;
      rise_capacitance : 0.00313479;
      fall_capacitance : 0.00313569;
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
            "0.0190594, 0.081085, 0.123592, 0.193779, 0.31122, 0.506904, 0.833012", \
            "0.0392519, 0.114327, 0.156943, 0.227247, 0.344795, 0.540558, 0.866716", \
            "0.0495809, 0.147789, 0.190382, 0.260678, 0.378241, 0.574034, 0.900221", \
            "0.0626592, 0.203683, 0.256892, 0.328098, 0.445616, 0.641379, 0.967562", \
            "0.0780493, 0.279636, 0.358282, 0.456133, 0.581023, 0.776724, 1.10278", \
            "0.0940767, 0.376862, 0.492429, 0.637957, 0.820518, 1.04739, 1.37363", \
            "0.106649, 0.496168, 0.661337, 0.87417, 1.14589, 1.48487, 1.90489" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0117973, 0.0998206, 0.161397, 0.263244, 0.433777, 0.717998, 1.1917", \
            "0.0292438, 0.100939, 0.161418, 0.263255, 0.433786, 0.718, 1.19169", \
            "0.0416375, 0.111948, 0.16505, 0.263252, 0.433783, 0.718002, 1.19169", \
            "0.0610688, 0.14939, 0.191464, 0.275048, 0.434448, 0.718, 1.19169", \
            "0.0919489, 0.220947, 0.269548, 0.336777, 0.468585, 0.724128, 1.19169", \
            "0.142383, 0.330449, 0.402411, 0.491891, 0.607784, 0.813084, 1.21965", \
            "0.228768, 0.496125, 0.603695, 0.73797, 0.905344, 1.11618, 1.4367" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0176707, 0.0670551, 0.100894, 0.156784, 0.250318, 0.406175, 0.665918", \
            "0.0385466, 0.102132, 0.136042, 0.192005, 0.285599, 0.4415, 0.701271", \
            "0.0501975, 0.136984, 0.171224, 0.227144, 0.32073, 0.476634, 0.736411", \
            "0.0661182, 0.192441, 0.239089, 0.298067, 0.391495, 0.54731, 0.80704", \
            "0.0871923, 0.270917, 0.340635, 0.426682, 0.534006, 0.689439, 0.948891", \
            "0.114398, 0.377186, 0.481206, 0.610739, 0.771797, 0.970435, 1.23339", \
            "0.149103, 0.517728, 0.66945, 0.862151, 1.10507, 1.40511, 1.77388" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00900347, 0.0741455, 0.119887, 0.195537, 0.322209, 0.53333, 0.885197", \
            "0.0251773, 0.0761438, 0.119911, 0.195546, 0.322219, 0.533337, 0.885191", \
            "0.0370719, 0.0885675, 0.125515, 0.195889, 0.322221, 0.533335, 0.88519", \
            "0.0562594, 0.126195, 0.154513, 0.211592, 0.324893, 0.533337, 0.885191", \
            "0.0870882, 0.192363, 0.230063, 0.278148, 0.365979, 0.545578, 0.885189", \
            "0.137919, 0.296681, 0.353904, 0.423813, 0.512106, 0.646792, 0.928307", \
            "0.225033, 0.459407, 0.547572, 0.655146, 0.786816, 0.949538, 1.16713" \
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
            "0.00388572, 0.00422411, 0.00425648, 0.00427811, 0.00429271, 0.00429853, 0.00430424", \
            "0.00390716, 0.00404051, 0.00410817, 0.00416841, 0.0042177, 0.00425053, 0.00427323", \
            "0.00411979, 0.0040299, 0.00407146, 0.0041275, 0.0041807, 0.00422352, 0.00425623", \
            "0.00466043, 0.00419279, 0.00415365, 0.00415109, 0.00417469, 0.00420851, 0.00424022", \
            "0.00591465, 0.00482547, 0.00462133, 0.00446077, 0.00435566, 0.00430449, 0.0042872", \
            "0.00864808, 0.00657313, 0.00606939, 0.00559353, 0.00517762, 0.00485545, 0.00463515", \
            "0.0143934, 0.0108672, 0.00983791, 0.00878264, 0.00774754, 0.00680736, 0.00602507" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000621579, -0.000301028, -0.000275786, -0.000259242, -0.000248902, -0.000242613, -0.000238785", \
            "-0.000660176, -0.000456618, -0.000391492, -0.000339251, -0.000301188, -0.000275553, -0.000258849", \
            "-0.000466159, -0.00048691, -0.000433362, -0.000378534, -0.000331997, -0.00029752, -0.000273788", \
            "5.79428e-05, -0.00036131, -0.000376862, -0.000363607, -0.000335667, -0.000306343, -0.00028219", \
            "0.00129628, 0.000217147, 3.61946e-05, -9.49247e-05, -0.000174309, -0.000213488, -0.000229361", \
            "0.00401729, 0.0018932, 0.00140042, 0.000951248, 0.000574882, 0.000292661, 9.88868e-05", \
            "0.00975371, 0.0061058, 0.00505326, 0.00399907, 0.00299423, 0.00210932, 0.00139163" \
          );
        }
      }
    }
  }
}
