/* icvara_tt_1p20V_25C_b4.lib : written by icvara.characterise from ngspice runs */

library (icvara_tt_1p20V_25C_b4) {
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
  voltage_map (VBP, 1.05455);
  voltage_map (VBN, 0.145455);
  operating_conditions (icvara_tt_1p20V_25C_b4) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : icvara_tt_1p20V_25C_b4;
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
    cell_leakage_power : 96.8481;
    leakage_power () {
      value : 54.7782;
      when : "!A";
    }
    leakage_power () {
      value : 138.918;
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
      capacitance : 0.00314474;
      rise_capacitance : 0.00314429;
      fall_capacitance : 0.00314518;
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
            "0.0185225, 0.0781728, 0.119059, 0.186562, 0.299511, 0.487705, 0.801328", \
            "0.0373823, 0.110741, 0.151718, 0.219328, 0.332378, 0.520648, 0.834322", \
            "0.04681, 0.143488, 0.184497, 0.252085, 0.365138, 0.55343, 0.867126", \
            "0.0587522, 0.196066, 0.248868, 0.318167, 0.431163, 0.619405, 0.93308", \
            "0.0726127, 0.266556, 0.343933, 0.440844, 0.563847, 0.752048, 1.06556", \
            "0.0865444, 0.355893, 0.467999, 0.610648, 0.791056, 1.01642, 1.33101", \
            "0.0962037, 0.464727, 0.622883, 0.828468, 1.09375, 1.42785, 1.8444" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0116015, 0.0962035, 0.155503, 0.253576, 0.417796, 0.691494, 1.14766", \
            "0.0287615, 0.0977537, 0.155525, 0.253592, 0.417804, 0.691499, 1.14765", \
            "0.0406623, 0.10973, 0.160129, 0.253635, 0.417805, 0.691499, 1.14765", \
            "0.0593742, 0.147974, 0.188299, 0.267557, 0.419196, 0.691499, 1.14765", \
            "0.0892065, 0.217177, 0.26638, 0.332354, 0.457365, 0.700197, 1.14765", \
            "0.138255, 0.32193, 0.39431, 0.484928, 0.601532, 0.796619, 1.18257", \
            "0.22271, 0.480778, 0.586765, 0.721072, 0.89033, 1.10383, 1.41306" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0172295, 0.0648356, 0.0974544, 0.151325, 0.241477, 0.391696, 0.642041", \
            "0.0369196, 0.0992997, 0.131971, 0.185904, 0.276113, 0.426372, 0.676745", \
            "0.0478459, 0.133201, 0.166561, 0.220436, 0.310618, 0.460874, 0.711247", \
            "0.0628902, 0.185802, 0.232071, 0.290173, 0.380168, 0.530306, 0.780612", \
            "0.0829432, 0.259613, 0.328153, 0.41333, 0.520025, 0.67002, 0.91999", \
            "0.109159, 0.359303, 0.460158, 0.58704, 0.746104, 0.943314, 1.1997", \
            "0.143236, 0.491619, 0.63687, 0.822937, 1.05995, 1.35546, 1.72099" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0088852, 0.0714931, 0.115564, 0.18845, 0.310496, 0.513906, 0.852921", \
            "0.0249748, 0.073988, 0.115637, 0.188469, 0.310505, 0.51391, 0.85292", \
            "0.0364429, 0.0872993, 0.122218, 0.18914, 0.310507, 0.513913, 0.852922", \
            "0.0549503, 0.125111, 0.152809, 0.206714, 0.31431, 0.513913, 0.852922", \
            "0.0850407, 0.189425, 0.227607, 0.276045, 0.358951, 0.529231, 0.852931", \
            "0.134811, 0.290051, 0.347553, 0.418346, 0.507688, 0.637057, 0.903489", \
            "0.220542, 0.447456, 0.534364, 0.641885, 0.774968, 0.939853, 1.15437" \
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
            "0.00390709, 0.00424768, 0.00428213, 0.00430505, 0.0043206, 0.00432737, 0.00433297", \
            "0.00398862, 0.00407318, 0.00413682, 0.00419564, 0.0042446, 0.00427836, 0.00430097", \
            "0.00426889, 0.00409477, 0.00412172, 0.00416773, 0.00421559, 0.00425535, 0.00428596", \
            "0.00495451, 0.00434745, 0.0042738, 0.00424132, 0.00424158, 0.00426034, 0.00428295", \
            "0.0065091, 0.00520333, 0.00493187, 0.00470359, 0.00453655, 0.00443431, 0.00438192", \
            "0.00984754, 0.00746847, 0.00684682, 0.00624023, 0.00568849, 0.00523825, 0.00490886", \
            "0.0168034, 0.0129032, 0.0116849, 0.0104045, 0.00911238, 0.00790214, 0.00685675" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000625095, -0.000299377, -0.000272422, -0.000254744, -0.000243542, -0.00023674, -0.000232612", \
            "-0.000608938, -0.000448882, -0.000386072, -0.00033437, -0.000296081, -0.000270035, -0.000253066", \
            "-0.000348879, -0.000451782, -0.000409924, -0.000362523, -0.000320248, -0.000288081, -0.00026569", \
            "0.00031975, -0.000244465, -0.000291442, -0.000303888, -0.00029486, -0.000278284, -0.00026244", \
            "0.00185956, 0.000544844, 0.000297489, 0.000102774, -3.21869e-05, -0.000115035, -0.000162748", \
            "0.00518832, 0.00272447, 0.00210632, 0.00152553, 0.00101904, 0.00061959, 0.000329207", \
            "0.012139, 0.00807379, 0.00680922, 0.00550988, 0.00424145, 0.00309268, 0.00213033" \
          );
        }
      }
    }
  }
}
