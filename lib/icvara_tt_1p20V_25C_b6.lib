/* icvara_tt_1p20V_25C_b6.lib : written by icvara.characterise from ngspice runs */

library (icvara_tt_1p20V_25C_b6) {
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
  voltage_map (VBP, 0.981818);
  voltage_map (VBN, 0.218182);
  operating_conditions (icvara_tt_1p20V_25C_b6) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : icvara_tt_1p20V_25C_b6;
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
    cell_leakage_power : 134.392;
    leakage_power () {
      value : 70.8259;
      when : "!A";
    }
    leakage_power () {
      value : 197.958;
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
      capacitance : 0.00315154;
      rise_capacitance : 0.0031511;
      fall_capacitance : 0.00315198;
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
            "0.0181551, 0.0762185, 0.116022, 0.181733, 0.291679, 0.47487, 0.780152", \
            "0.0360682, 0.108311, 0.148183, 0.213991, 0.324033, 0.507297, 0.81263", \
            "0.0450062, 0.140446, 0.180487, 0.246263, 0.3563, 0.539576, 0.844928", \
            "0.0561992, 0.190748, 0.243224, 0.311383, 0.421355, 0.604564, 0.909878", \
            "0.0690914, 0.257593, 0.333949, 0.430107, 0.552085, 0.735271, 1.04039", \
            "0.0817207, 0.341855, 0.451369, 0.59175, 0.770426, 0.994574, 1.30197", \
            "0.0895522, 0.444041, 0.597283, 0.797569, 1.05788, 1.38806, 1.80182" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0114739, 0.0937927, 0.151572, 0.247129, 0.407137, 0.673816, 1.11828", \
            "0.0284885, 0.0956709, 0.151586, 0.247142, 0.407146, 0.673821, 1.11827", \
            "0.0400494, 0.108343, 0.156923, 0.247295, 0.407146, 0.673821, 1.11827", \
            "0.0582062, 0.146909, 0.18626, 0.262702, 0.409197, 0.673822, 1.11828", \
            "0.0874205, 0.214316, 0.263939, 0.329455, 0.450103, 0.684554, 1.11827", \
            "0.135656, 0.315889, 0.388311, 0.479623, 0.597181, 0.785963, 1.1584", \
            "0.21897, 0.470405, 0.574976, 0.708797, 0.879002, 1.09437, 1.39768" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0169336, 0.063354, 0.0951621, 0.147691, 0.235595, 0.382068, 0.626168", \
            "0.0357928, 0.0973795, 0.129226, 0.18181, 0.269765, 0.416277, 0.660403", \
            "0.0462853, 0.130545, 0.163393, 0.215904, 0.303823, 0.450321, 0.694444", \
            "0.0607531, 0.181194, 0.227165, 0.284795, 0.372503, 0.518861, 0.7629", \
            "0.0801624, 0.251894, 0.319512, 0.404011, 0.510215, 0.656849, 0.900504", \
            "0.105697, 0.347328, 0.445875, 0.570713, 0.728208, 0.924309, 1.1768", \
            "0.139302, 0.474313, 0.61513, 0.796473, 1.02902, 1.32099, 1.68399" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00881315, 0.0697317, 0.112692, 0.183743, 0.302712, 0.500996, 0.831469", \
            "0.0247004, 0.0726209, 0.112832, 0.183753, 0.30272, 0.501001, 0.83147", \
            "0.0359156, 0.0864986, 0.120083, 0.184743, 0.302725, 0.501002, 0.831472", \
            "0.0541273, 0.124301, 0.151753, 0.203591, 0.307427, 0.500999, 0.83147", \
            "0.083744, 0.187262, 0.225746, 0.274549, 0.354466, 0.518615, 0.831663", \
            "0.132934, 0.285529, 0.343014, 0.414288, 0.504367, 0.630893, 0.887461", \
            "0.217891, 0.439718, 0.525546, 0.632611, 0.766302, 0.932583, 1.14629" \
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
            "0.00392472, 0.00426555, 0.00430148, 0.00432537, 0.00434149, 0.00434818, 0.00435467", \
            "0.00405559, 0.00410114, 0.00416067, 0.00421766, 0.00426648, 0.00430017, 0.00432266", \
            "0.0043915, 0.00415123, 0.00416546, 0.00420235, 0.00424447, 0.00428116, 0.00431066", \
            "0.00519461, 0.00448101, 0.00437895, 0.00432094, 0.00430145, 0.00430615, 0.00431964", \
            "0.00699059, 0.00552448, 0.00519971, 0.004916, 0.00469642, 0.00455111, 0.0044656", \
            "0.0108143, 0.0082174, 0.00750524, 0.00679553, 0.00613434, 0.00557704, 0.00515453", \
            "0.0187416, 0.0145813, 0.0132238, 0.0117714, 0.0102802, 0.00885289, 0.00759138" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000625717, -0.000297634, -0.000269469, -0.000250994, -0.000239206, -0.000231986, -0.00022764", \
            "-0.000564237, -0.000439635, -0.000379506, -0.000328949, -0.000291012, -0.000265, -0.000248047", \
            "-0.000249451, -0.000417945, -0.000386515, -0.000346243, -0.000308444, -0.000278942, -0.000258195", \
            "0.000536822, -0.000140134, -0.000213325, -0.000248012, -0.00025604, -0.00025145, -0.000243676", \
            "0.00231931, 0.000827519, 0.000526495, 0.00027915, 9.68845e-05, -2.42605e-05, -0.000100688", \
            "0.00613565, 0.00342684, 0.00271011, 0.00202349, 0.00141005, 0.000911884, 0.000538052", \
            "0.0140602, 0.00970673, 0.00828422, 0.00679419, 0.00531518, 0.00395111, 0.00278443" \
          );
        }
      }
    }
  }
}
