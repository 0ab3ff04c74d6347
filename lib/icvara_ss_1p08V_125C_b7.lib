/* icvara_ss_1p08V_125C_b7.lib : written by icvara.characterise from ngspice runs */

library (icvara_ss_1p08V_125C_b7) {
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
  voltage_map (VBP, 0.850909);
  voltage_map (VBN, 0.229091);
  operating_conditions (icvara_ss_1p08V_125C_b7) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : icvara_ss_1p08V_125C_b7;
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
    cell_leakage_power : 867.917;
    leakage_power () {
      value : 489.884;
      when : "!A";
    }
    leakage_power () {
      value : 1245.95;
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
      capacitance : 0.00303758;
      rise_capacitance : 0.00303719;
      fall_capacitance : 0.00303797;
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
            "0.0245351, 0.113381, 0.174366, 0.275108, 0.443713, 0.72467, 1.1929", \
            "0.0497509, 0.146726, 0.207886, 0.308784, 0.477509, 0.75855, 1.22683", \
            "0.0636011, 0.180329, 0.241462, 0.342384, 0.511155, 0.792242, 1.26056", \
            "0.0813316, 0.245955, 0.309319, 0.410172, 0.578907, 0.859995, 1.32833", \
            "0.102436, 0.342205, 0.43336, 0.546564, 0.715222, 0.996147, 1.46438", \
            "0.125085, 0.46819, 0.604339, 0.773749, 0.985107, 1.26909, 1.73695", \
            "0.14446, 0.624524, 0.823813, 1.07655, 1.39446, 1.78769, 2.2834" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.016847, 0.142398, 0.229838, 0.374459, 0.616613, 1.0202, 1.69285", \
            "0.0339075, 0.142418, 0.229844, 0.374467, 0.616619, 1.0202, 1.69285", \
            "0.0488534, 0.147338, 0.229971, 0.374463, 0.616619, 1.02021, 1.69285", \
            "0.0723952, 0.176574, 0.245249, 0.376668, 0.616618, 1.02021, 1.69285", \
            "0.108956, 0.255978, 0.313045, 0.41852, 0.628283, 1.0202, 1.69285", \
            "0.167312, 0.385738, 0.46697, 0.569397, 0.732785, 1.06341, 1.69441", \
            "0.26429, 0.583174, 0.706424, 0.858181, 1.04844, 1.31053, 1.82712" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0231138, 0.0995524, 0.152043, 0.238768, 0.383923, 0.625811, 1.02894", \
            "0.0491173, 0.1342, 0.186818, 0.273654, 0.418891, 0.660836, 1.064", \
            "0.064538, 0.169098, 0.221639, 0.308459, 0.453709, 0.69567, 1.09885", \
            "0.0859446, 0.235953, 0.292165, 0.378732, 0.523844, 0.765741, 1.16889", \
            "0.114816, 0.334746, 0.417687, 0.520422, 0.665205, 0.906669, 1.30955", \
            "0.15312, 0.471243, 0.595492, 0.749772, 0.941937, 1.18997, 1.59176", \
            "0.20381, 0.654946, 0.838316, 1.06942, 1.35918, 1.71699, 2.15981" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0135009, 0.114451, 0.184761, 0.301042, 0.495748, 0.820258, 1.36111", \
            "0.0297575, 0.114481, 0.184772, 0.301054, 0.495755, 0.820261, 1.3611", \
            "0.0440686, 0.120525, 0.185299, 0.301051, 0.495753, 0.820262, 1.3611", \
            "0.0670584, 0.151017, 0.202632, 0.304832, 0.495752, 0.820262, 1.3611", \
            "0.103691, 0.227656, 0.272935, 0.350202, 0.511614, 0.820292, 1.3611", \
            "0.162636, 0.351507, 0.41884, 0.502258, 0.622244, 0.873105, 1.36634", \
            "0.260825, 0.54513, 0.649171, 0.775602, 0.93177, 1.13141, 1.51591" \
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
            "0.00321661, 0.00344679, 0.0034647, 0.00347632, 0.00348427, 0.00348635, 0.00348882", \
            "0.00315462, 0.00332363, 0.00337273, 0.00341175, 0.0034412, 0.00346029, 0.00347176", \
            "0.00325844, 0.00329107, 0.00333507, 0.00338029, 0.00341714, 0.00344322, 0.0034617", \
            "0.00355791, 0.00334164, 0.00334564, 0.00336856, 0.00339901, 0.0034271, 0.00344957", \
            "0.00428397, 0.00365689, 0.00355859, 0.00349391, 0.00346376, 0.00345684, 0.00346232", \
            "0.00590964, 0.00461878, 0.00432818, 0.0040674, 0.00385625, 0.00370734, 0.00361381", \
            "0.00939038, 0.00707636, 0.00644576, 0.00581449, 0.00521624, 0.00469932, 0.00429379" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000329495, -0.000117194, -0.000102306, -9.27286e-05, -8.68157e-05, -8.33402e-05, -8.14695e-05", \
            "-0.000425897, -0.000221247, -0.000175955, -0.000141999, -0.000118374, -0.000103014, -9.33852e-05", \
            "-0.000325861, -0.000257424, -0.000211474, -0.000170826, -0.000139355, -0.000117431, -0.000103061", \
            "-2.08858e-05, -0.000213225, -0.000201365, -0.000176845, -0.000149836, -0.000127071, -0.000110428", \
            "0.000720602, 0.00010064, 9.54918e-06, -4.7551e-05, -7.55811e-05, -8.54582e-05, -8.71175e-05", \
            "0.00237135, 0.0010911, 0.000796899, 0.000537427, 0.000330611, 0.000182972, 8.47419e-05", \
            "0.00588089, 0.0036362, 0.00299091, 0.0023433, 0.00173446, 0.0012131, 0.000803391" \
          );
        }
      }
    }
  }
}
