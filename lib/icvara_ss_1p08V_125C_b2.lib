/* icvara_ss_1p08V_125C_b2.lib : written by icvara.characterise from ngspice runs */

library (icvara_ss_1p08V_125C_b2) {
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
  voltage_map (VBP, 1.01455);
  voltage_map (VBN, 0.0654545);
  operating_conditions (icvara_ss_1p08V_125C_b2) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : icvara_ss_1p08V_125C_b2;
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
    cell_leakage_power : 378.231;
    leakage_power () {
      value : 172.699;
      when : "!A";
    }
    leakage_power () {
      value : 583.763;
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
      capacitance : 0.0030202;
      rise_capacitance : 0.00301981;
      fall_capacitance : 0.00302059;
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
            "0.0258777, 0.121359, 0.186911, 0.29521, 0.476469, 0.77852, 1.28191", \
            "0.0535934, 0.155944, 0.221686, 0.330149, 0.511534, 0.813668, 1.31711", \
            "0.0697024, 0.190713, 0.256464, 0.364976, 0.54642, 0.848608, 1.35209", \
            "0.0907109, 0.260276, 0.326705, 0.435168, 0.616615, 0.918836, 1.42236", \
            "0.116236, 0.36831, 0.460767, 0.576401, 0.757746, 1.05986, 1.56334", \
            "0.144864, 0.5138, 0.654274, 0.826779, 1.04018, 1.34243, 1.84561", \
            "0.172656, 0.698761, 0.909766, 1.17236, 1.49757, 1.89568, 2.41142" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0177782, 0.152451, 0.246241, 0.401362, 0.661098, 1.09399, 1.81548", \
            "0.0340978, 0.152456, 0.246256, 0.401369, 0.6611, 1.09398, 1.81547", \
            "0.0499647, 0.155591, 0.246256, 0.401372, 0.661104, 1.09398, 1.81548", \
            "0.0752632, 0.181306, 0.257502, 0.402028, 0.661103, 1.09398, 1.81548", \
            "0.114562, 0.260166, 0.319096, 0.43621, 0.667551, 1.09398, 1.81548", \
            "0.176502, 0.397746, 0.47677, 0.577286, 0.757773, 1.1234, 1.81548", \
            "0.27848, 0.61087, 0.732544, 0.880254, 1.06573, 1.34447, 1.917" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0241326, 0.105479, 0.161358, 0.25369, 0.408239, 0.665784, 1.09501", \
            "0.0521429, 0.141195, 0.197217, 0.289666, 0.444299, 0.701901, 1.13116", \
            "0.0692954, 0.177068, 0.233055, 0.325517, 0.480178, 0.737807, 1.16708", \
            "0.0930318, 0.247675, 0.30553, 0.39781, 0.55239, 0.809992, 1.23927", \
            "0.124627, 0.355892, 0.440088, 0.543695, 0.697753, 0.955039, 1.38414", \
            "0.165619, 0.507455, 0.635766, 0.792999, 0.987142, 1.24625, 1.67449", \
            "0.218109, 0.711977, 0.906024, 1.14628, 1.44296, 1.80545, 2.25821" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0141698, 0.121758, 0.19669, 0.32062, 0.52813, 0.87398, 1.4504", \
            "0.0298925, 0.121777, 0.196708, 0.32063, 0.528134, 0.873981, 1.45039", \
            "0.0449279, 0.126128, 0.196792, 0.320627, 0.528134, 0.873981, 1.45039", \
            "0.0695082, 0.153707, 0.210812, 0.322572, 0.528137, 0.87398, 1.45039", \
            "0.108523, 0.23107, 0.275915, 0.361658, 0.538786, 0.873981, 1.45039", \
            "0.170725, 0.361599, 0.426976, 0.508312, 0.637625, 0.913987, 1.45176", \
            "0.273259, 0.568628, 0.671213, 0.794097, 0.945837, 1.15055, 1.57579" \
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
            "0.00317598, 0.00339817, 0.00341417, 0.00342458, 0.00343155, 0.00343301, 0.00343577", \
            "0.00307206, 0.00327725, 0.00332595, 0.00336346, 0.00339153, 0.00340899, 0.00342074", \
            "0.00312287, 0.00322813, 0.00327932, 0.00332774, 0.00336551, 0.00339096, 0.00340972", \
            "0.00330544, 0.00322018, 0.00324908, 0.00329019, 0.00333247, 0.00336692, 0.00339268", \
            "0.00377889, 0.00337469, 0.00333339, 0.0033206, 0.00333138, 0.00335483, 0.00337959", \
            "0.00488034, 0.00394091, 0.00376121, 0.00361432, 0.0035112, 0.00345365, 0.00342941", \
            "0.00730339, 0.00548495, 0.00504955, 0.00463557, 0.00426684, 0.00397229, 0.00376305" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000331443, -0.000128236, -0.000114998, -0.000106681, -0.000101602, -9.85798e-05, -9.68676e-05", \
            "-0.00046589, -0.000229315, -0.000185141, -0.000152921, -0.000130888, -0.000116569, -0.000107662", \
            "-0.000417737, -0.000280252, -0.000228824, -0.000185977, -0.000153993, -0.000132051, -0.000117875", \
            "-0.000228056, -0.000291674, -0.000257141, -0.000216721, -0.000179667, -0.000150841, -0.000130694", \
            "0.000263823, -0.000135749, -0.00017125, -0.000179294, -0.000168572, -0.000150687, -0.000133751", \
            "0.00139597, 0.000462977, 0.000278936, 0.000131225, 2.85221e-05, -3.21058e-05, -6.4101e-05", \
            "0.00385525, 0.00210097, 0.00165096, 0.00121999, 0.000837417, 0.000532236, 0.000310631" \
          );
        }
      }
    }
  }
}
