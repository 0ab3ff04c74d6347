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
      capacitance : 0.00302709;
      rise_capacitance : 0.00302669;
      fall_capacitance : 0.00302748;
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
            "0.0253416, 0.118167, 0.181888, 0.287158, 0.463347, 0.756944, 1.24624", \
            "0.0520663, 0.15228, 0.216186, 0.321618, 0.497929, 0.791611, 1.28097", \
            "0.067282, 0.1866, 0.250502, 0.355976, 0.532345, 0.826076, 1.31547", \
            "0.0869539, 0.254738, 0.319832, 0.425249, 0.601607, 0.895362, 1.38479", \
            "0.110642, 0.358148, 0.450155, 0.564634, 0.740897, 1.03453, 1.52388", \
            "0.136805, 0.495835, 0.634783, 0.806213, 1.01891, 1.31342, 1.80245", \
            "0.161129, 0.669091, 0.875765, 1.13484, 1.4575, 1.85391, 2.36087" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0174017, 0.148417, 0.23966, 0.390568, 0.64325, 1.06439, 1.76628", \
            "0.0340493, 0.148439, 0.239676, 0.390576, 0.643254, 1.06438, 1.76628", \
            "0.0495664, 0.152209, 0.239671, 0.390578, 0.643257, 1.06438, 1.76628", \
            "0.0741965, 0.179333, 0.252468, 0.391728, 0.643257, 1.06438, 1.76628", \
            "0.112362, 0.258664, 0.316597, 0.428941, 0.651574, 1.06438, 1.76628", \
            "0.172779, 0.393349, 0.473242, 0.574243, 0.747459, 1.09891, 1.76645", \
            "0.272666, 0.600268, 0.722831, 0.872235, 1.05948, 1.33044, 1.88018" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0237217, 0.103104, 0.157624, 0.247708, 0.398489, 0.649755, 1.06851", \
            "0.0509427, 0.138409, 0.19307, 0.283268, 0.434133, 0.685457, 1.10425", \
            "0.0673868, 0.173909, 0.228518, 0.318719, 0.469608, 0.720955, 1.13976", \
            "0.0901851, 0.243121, 0.300243, 0.390238, 0.541026, 0.792333, 1.21113", \
            "0.120655, 0.347631, 0.431379, 0.534633, 0.684854, 0.935804, 1.3544", \
            "0.160535, 0.493159, 0.619995, 0.77617, 0.969605, 1.22398, 1.64163", \
            "0.212299, 0.689169, 0.879188, 1.11609, 1.41029, 1.7711, 2.21933" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.013899, 0.118826, 0.191904, 0.312765, 0.515138, 0.852426, 1.41457", \
            "0.0298694, 0.11884, 0.19192, 0.312776, 0.515144, 0.852429, 1.41457", \
            "0.0446188, 0.123857, 0.192132, 0.312776, 0.515145, 0.852427, 1.41457", \
            "0.0685544, 0.152585, 0.207451, 0.315364, 0.515141, 0.852429, 1.41457", \
            "0.106569, 0.229819, 0.274653, 0.356924, 0.527717, 0.852429, 1.41457", \
            "0.167395, 0.357788, 0.423963, 0.506076, 0.631224, 0.897278, 1.41717", \
            "0.268062, 0.559395, 0.662772, 0.787181, 0.94063, 1.14252, 1.5512" \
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
            "0.00319015, 0.00341603, 0.00343266, 0.00344357, 0.00345107, 0.00345323, 0.00345549", \
            "0.00310071, 0.0032935, 0.00334263, 0.00338094, 0.00341003, 0.00342819, 0.00343946", \
            "0.00316979, 0.00324946, 0.0032986, 0.00334621, 0.003384, 0.00341016, 0.00342843", \
            "0.00339295, 0.0032608, 0.00328134, 0.00331664, 0.00335494, 0.0033881, 0.00341337", \
            "0.00395478, 0.00346928, 0.00340821, 0.00337792, 0.00337482, 0.00338898, 0.00340824", \
            "0.00524107, 0.00417043, 0.00395126, 0.00376467, 0.00362457, 0.00353673, 0.00349", \
            "0.0080383, 0.00602963, 0.00552326, 0.00503157, 0.00458307, 0.00421123, 0.0039365" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000331405, -0.000124021, -0.000110155, -0.000101359, -9.59416e-05, -9.2759e-05, -9.09728e-05", \
            "-0.000452663, -0.000226836, -0.000181999, -0.000148968, -0.000126235, -0.00011149, -0.000102234", \
            "-0.000386468, -0.00027327, -0.000223383, -0.000180958, -0.000148878, -0.000126779, -0.000112371", \
            "-0.00015663, -0.000266357, -0.000239386, -0.00020402, -0.000169971, -0.000142878, -0.000123615", \
            "0.000422657, -5.69769e-05, -0.000111813, -0.000136516, -0.000138578, -0.000129616, -0.000118442", \
            "0.00173754, 0.00067596, 0.000452809, 0.000266052, 0.000127663, 3.78106e-05, -1.58845e-05", \
            "0.00456796, 0.00262776, 0.00210712, 0.00159898, 0.00113699, 0.000757259, 0.000471948" \
          );
        }
      }
    }
  }
  cell (icvara_inv_2) {
    area : 10.8864;
    cell_leakage_power : 994.643;
    leakage_power () {
      value : 481.135;
      when : "!A";
    }
    leakage_power () {
      value : 1508.15;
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
      capacitance : 0.00587448;
      rise_capacitance : 0.00587369;
      fall_capacitance : 0.00587527;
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
            "0.0235865, 0.0705979, 0.102582, 0.155307, 0.243462, 0.390301, 0.634975", \
            "0.0488949, 0.104548, 0.13666, 0.189557, 0.27788, 0.424853, 0.669621", \
            "0.0627954, 0.13857, 0.171003, 0.223882, 0.312231, 0.459254, 0.704074", \
            "0.0806059, 0.191641, 0.236472, 0.29324, 0.381533, 0.528525, 0.773358", \
            "0.101819, 0.263543, 0.330806, 0.415025, 0.520567, 0.667877, 0.912573", \
            "0.12473, 0.35487, 0.454836, 0.581728, 0.741184, 0.938297, 1.19155", \
            "0.144851, 0.464858, 0.609108, 0.796417, 1.03633, 1.33539, 1.70356" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0152564, 0.0807583, 0.126381, 0.20183, 0.328172, 0.538741, 0.889688", \
            "0.0324123, 0.0826679, 0.126409, 0.201851, 0.328184, 0.538744, 0.889678", \
            "0.04715, 0.0957102, 0.132674, 0.202436, 0.32818, 0.538749, 0.889681", \
            "0.0704711, 0.135182, 0.164, 0.220702, 0.332309, 0.538748, 0.889681", \
            "0.106806, 0.204183, 0.242884, 0.2927, 0.379832, 0.555952, 0.889772", \
            "0.164836, 0.310847, 0.369769, 0.442829, 0.535503, 0.671115, 0.946462", \
            "0.261646, 0.473686, 0.563832, 0.676445, 0.815797, 0.988082, 1.21305" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0222048, 0.0624148, 0.089768, 0.134875, 0.21031, 0.335972, 0.545367", \
            "0.0480575, 0.0975898, 0.125049, 0.170286, 0.245843, 0.371596, 0.581055", \
            "0.0633089, 0.13221, 0.160594, 0.205755, 0.281298, 0.407066, 0.616549", \
            "0.0843612, 0.185726, 0.22652, 0.277599, 0.352884, 0.478521, 0.687943", \
            "0.112419, 0.261366, 0.322719, 0.399418, 0.495376, 0.622536, 0.831529", \
            "0.149089, 0.363881, 0.45565, 0.571603, 0.716959, 0.896342, 1.12015", \
            "0.196663, 0.499607, 0.633726, 0.80639, 1.02612, 1.29902, 1.63433" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0121812, 0.0646386, 0.101177, 0.161608, 0.262792, 0.431436, 0.71251", \
            "0.0284847, 0.0671673, 0.101334, 0.161619, 0.262806, 0.431443, 0.712514", \
            "0.042555, 0.0809647, 0.108827, 0.162957, 0.262802, 0.431445, 0.712512", \
            "0.0653627, 0.119512, 0.1416, 0.183332, 0.269062, 0.431439, 0.712515", \
            "0.101651, 0.18491, 0.216923, 0.257375, 0.320304, 0.453782, 0.713838", \
            "0.160059, 0.288445, 0.338097, 0.398912, 0.474817, 0.575709, 0.780611", \
            "0.257539, 0.450496, 0.528354, 0.623832, 0.74039, 0.882497, 1.06005" \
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
            "0.00630232, 0.00671291, 0.00676622, 0.00680316, 0.00682933, 0.00684045, 0.00684999", \
            "0.00616267, 0.00640215, 0.00650706, 0.0066067, 0.00669227, 0.00675239, 0.00679293", \
            "0.0063187, 0.00635449, 0.0064262, 0.00652083, 0.00661521, 0.00669333, 0.00675486", \
            "0.00678798, 0.00649816, 0.00648197, 0.00650691, 0.00656508, 0.0066382, 0.00670674", \
            "0.00794647, 0.00713761, 0.00696042, 0.00681936, 0.00673383, 0.00670795, 0.00672249", \
            "0.0105691, 0.00892681, 0.00846912, 0.00802186, 0.00761933, 0.00730045, 0.00708499", \
            "0.0162272, 0.0133173, 0.0123731, 0.0113774, 0.0103743, 0.00943646, 0.00863099" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000384158, 3.31094e-06, 4.81974e-05, 7.89143e-05, 9.92309e-05, 0.000111767, 0.00011922", \
            "-0.000586641, -0.000279996, -0.000173525, -8.04763e-05, -8.23536e-06, 4.25051e-05, 7.59494e-05", \
            "-0.000434926, -0.000348623, -0.000261371, -0.000164849, -7.64575e-05, -7.13276e-06, 4.19453e-05", \
            "4.86053e-05, -0.000219447, -0.000218891, -0.000180025, -0.000116314, -4.87684e-05, 8.23635e-06", \
            "0.00124021, 0.000439156, 0.000265095, 0.000134037, 6.04654e-05, 3.90898e-05, 4.81519e-05", \
            "0.00391438, 0.00231223, 0.00184443, 0.00138729, 0.000980865, 0.000664993, 0.000449413", \
            "0.00963004, 0.00688373, 0.00593648, 0.00491703, 0.00388075, 0.00291292, 0.00208752" \
          );
        }
      }
    }
  }
  cell (icvara_nand2_1) {
    area : 10.8864;
    cell_leakage_power : 524.889;
    leakage_power () {
      value : 99.0491;
      when : "!A&!B";
    }
    leakage_power () {
      value : 259.126;
      when : "!A&B";
    }
    leakage_power () {
      value : 233.492;
      when : "A&!B";
    }
    leakage_power () {
      value : 1507.89;
      when : "A&B";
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
      capacitance : 0.00306665;
      rise_capacitance : 0.00306617;
      fall_capacitance : 0.00306713;
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      related_bias_pin : "VBP VBN";
      max_transition : 2.5074;
      capacitance : 0.00310443;
      rise_capacitance : 0.00312675;
      fall_capacitance : 0.00308211;
    }
    pin (Y) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      related_bias_pin : "VBP VBN";
      function : "!(A*B)";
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
            "0.0314171, 0.123979, 0.187684, 0.292943, 0.469124, 0.762716, 1.25201", \
            "0.0614613, 0.158161, 0.222068, 0.327487, 0.503783, 0.797448, 1.28679", \
            "0.0804448, 0.192414, 0.256368, 0.361854, 0.538214, 0.83193, 1.32131", \
            "0.105505, 0.260926, 0.325574, 0.431075, 0.607468, 0.901224, 1.39064", \
            "0.136006, 0.366909, 0.456952, 0.570265, 0.746649, 1.04035, 1.52972", \
            "0.169569, 0.507953, 0.6442, 0.813519, 1.02457, 1.31903, 1.80818", \
            "0.19978, 0.684249, 0.887808, 1.14432, 1.46494, 1.85978, 2.36619" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0251263, 0.156133, 0.247379, 0.398288, 0.65097, 1.07211, 1.774", \
            "0.0393467, 0.156151, 0.247388, 0.398297, 0.650976, 1.07209, 1.77399", \
            "0.0572263, 0.159115, 0.247398, 0.398298, 0.650975, 1.0721, 1.77399", \
            "0.086174, 0.184711, 0.25896, 0.39917, 0.650974, 1.0721, 1.77399", \
            "0.13128, 0.263943, 0.321536, 0.435003, 0.658678, 1.07209, 1.77399", \
            "0.201889, 0.402409, 0.479774, 0.579063, 0.753201, 1.10568, 1.77412", \
            "0.31582, 0.617163, 0.735212, 0.880988, 1.06558, 1.33615, 1.88671" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0448604, 0.189271, 0.288836, 0.453357, 0.728737, 1.18764, 1.95244", \
            "0.0740034, 0.219432, 0.319287, 0.484044, 0.759598, 1.21862, 1.9835", \
            "0.09615, 0.250091, 0.349945, 0.514764, 0.790396, 1.24948, 2.01441", \
            "0.127651, 0.312957, 0.412357, 0.576963, 0.852528, 1.31162, 2.07657", \
            "0.17096, 0.430173, 0.539818, 0.703253, 0.978075, 1.43676, 2.20149", \
            "0.230224, 0.596646, 0.752949, 0.954845, 1.23221, 1.68896, 2.45247", \
            "0.312067, 0.822997, 1.04694, 1.33698, 1.71262, 2.20013, 2.95907" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0366749, 0.225666, 0.35726, 0.574896, 0.939308, 1.54666, 2.55891", \
            "0.0452318, 0.22568, 0.35727, 0.574899, 0.939311, 1.54666, 2.55891", \
            "0.0630346, 0.225676, 0.357265, 0.574902, 0.939312, 1.54666, 2.55891", \
            "0.0916699, 0.239021, 0.359382, 0.574902, 0.939312, 1.54666, 2.55891", \
            "0.136552, 0.301533, 0.398586, 0.587212, 0.93931, 1.54666, 2.55891", \
            "0.206732, 0.440389, 0.53897, 0.687854, 0.984764, 1.55012, 2.55891", \
            "0.319933, 0.657207, 0.796659, 0.976986, 1.22439, 1.68589, 2.58778" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0344867, 0.127029, 0.190791, 0.296105, 0.472335, 0.765965, 1.25529", \
            "0.0665023, 0.161456, 0.225317, 0.330709, 0.506997, 0.800667, 1.29001", \
            "0.0883982, 0.195906, 0.259779, 0.365197, 0.541508, 0.835196, 1.32456", \
            "0.117966, 0.264915, 0.32922, 0.434615, 0.610908, 0.904589, 1.39395", \
            "0.154974, 0.373562, 0.461797, 0.574069, 0.750315, 1.04388, 1.53316", \
            "0.197863, 0.518881, 0.652286, 0.819332, 1.02866, 1.32282, 1.81181", \
            "0.242323, 0.702078, 0.901253, 1.15411, 1.47187, 1.86461, 2.37011" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0287563, 0.160068, 0.251408, 0.402418, 0.655211, 1.07646, 1.77847", \
            "0.0404428, 0.160085, 0.251417, 0.402421, 0.655214, 1.07646, 1.77847", \
            "0.058524, 0.162754, 0.251424, 0.402427, 0.655216, 1.07646, 1.77847", \
            "0.0879804, 0.187342, 0.262455, 0.403217, 0.655216, 1.07646, 1.77847", \
            "0.133655, 0.265421, 0.323776, 0.438299, 0.662686, 1.07646, 1.77847", \
            "0.203298, 0.404071, 0.48137, 0.58078, 0.756258, 1.10962, 1.77859", \
            "0.311787, 0.618312, 0.736648, 0.882552, 1.06723, 1.33888, 1.89052" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0493326, 0.19303, 0.292536, 0.457017, 0.732371, 1.19126, 1.95605", \
            "0.0787194, 0.22345, 0.323173, 0.487825, 0.763302, 1.22227, 1.98712", \
            "0.101336, 0.252522, 0.35237, 0.517142, 0.792717, 1.25176, 2.01665", \
            "0.134461, 0.310972, 0.410991, 0.575926, 0.851651, 1.31081, 2.07579", \
            "0.17949, 0.418968, 0.528509, 0.693876, 0.969823, 1.42915, 2.19425", \
            "0.241747, 0.582055, 0.727591, 0.923998, 1.20613, 1.66582, 2.4311", \
            "0.331375, 0.81493, 1.02105, 1.28893, 1.64671, 2.13904, 2.90516" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0366768, 0.225666, 0.35726, 0.574896, 0.939308, 1.54666, 2.55891", \
            "0.0407835, 0.22568, 0.357269, 0.5749, 0.939311, 1.54666, 2.55891", \
            "0.052875, 0.225681, 0.35727, 0.574897, 0.93931, 1.54666, 2.55891", \
            "0.0764781, 0.234849, 0.358905, 0.574901, 0.939312, 1.54666, 2.55891", \
            "0.118688, 0.280502, 0.387189, 0.584365, 0.939311, 1.54666, 2.55891", \
            "0.186313, 0.389172, 0.492571, 0.658775, 0.974039, 1.55036, 2.55891", \
            "0.289324, 0.574331, 0.700586, 0.87996, 1.15412, 1.65257, 2.58368" \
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
            "0.00393706, 0.004119, 0.00413312, 0.0041423, 0.00414896, 0.00414906, 0.00415122", \
            "0.00375762, 0.00400896, 0.00405738, 0.00409307, 0.00411893, 0.00413503, 0.00414419", \
            "0.00378596, 0.00395363, 0.00401055, 0.00405984, 0.00409589, 0.00411999, 0.00413616", \
            "0.00395656, 0.00393116, 0.00397378, 0.00402257, 0.00406583, 0.00409993, 0.00412309", \
            "0.00444009, 0.00408233, 0.00405245, 0.00405154, 0.0040697, 0.00409479, 0.00411696", \
            "0.00559555, 0.00470127, 0.00451499, 0.00436637, 0.00426543, 0.00420953, 0.00418269", \
            "0.00816966, 0.00642464, 0.00595636, 0.00550644, 0.0051069, 0.004791, 0.00456416" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000669116, 0.000817967, 0.000830629, 0.000838667, 0.000843605, 0.000846353, 0.00084749", \
            "0.000500103, 0.000715548, 0.000758333, 0.000790444, 0.000812894, 0.000827528, 0.00083607", \
            "0.000531226, 0.000664979, 0.000714309, 0.000756592, 0.000788927, 0.000811326, 0.000825312", \
            "0.000706981, 0.000658385, 0.00068922, 0.000727215, 0.000763406, 0.000792183, 0.000812008", \
            "0.00119668, 0.000835021, 0.000792232, 0.00077647, 0.000781373, 0.000795775, 0.000810437", \
            "0.00235929, 0.00149648, 0.00129915, 0.00113296, 0.00101132, 0.000935194, 0.000892293", \
            "0.00493857, 0.00328991, 0.00282137, 0.0023567, 0.0019306, 0.00158098, 0.00132155" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : "VDD";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00490183, 0.00500614, 0.00502408, 0.0050407, 0.00505712, 0.00507031, 0.00508463", \
            "0.00477661, 0.00493431, 0.00496995, 0.00500057, 0.00502909, 0.00505128, 0.0050706", \
            "0.00480645, 0.00491168, 0.00494942, 0.00498664, 0.00501806, 0.00504325, 0.00506657", \
            "0.00496671, 0.00492712, 0.00495026, 0.00498048, 0.005011, 0.00503819, 0.00506251", \
            "0.00542665, 0.00511, 0.00506924, 0.00505096, 0.00504987, 0.00506007, 0.00507438", \
            "0.00652384, 0.00575136, 0.0055653, 0.00540822, 0.00529163, 0.00521482, 0.00517114", \
            "0.00893725, 0.00749957, 0.00704301, 0.00659133, 0.00618215, 0.00584734, 0.00559866" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000570655, 0.000655787, 0.000663224, 0.000667852, 0.000670625, 0.000672031, 0.000672347", \
            "0.000426485, 0.000587013, 0.000615206, 0.000636066, 0.000650528, 0.000659873, 0.000665047", \
            "0.000401363, 0.000542535, 0.000579232, 0.00060941, 0.00063194, 0.000647291, 0.000656562", \
            "0.000446388, 0.000510073, 0.000543915, 0.000578117, 0.000607737, 0.000630105, 0.000644904", \
            "0.000727393, 0.000582833, 0.000578655, 0.000587591, 0.000604713, 0.000623202, 0.000638147", \
            "0.00164723, 0.00101953, 0.00090184, 0.000808936, 0.000744882, 0.000707249, 0.000687216", \
            "0.00390133, 0.0024495, 0.00207533, 0.00172447, 0.00141813, 0.00117447, 0.000996588" \
          );
        }
      }
    }
  }
  cell (icvara_vbbhead_1) {
    area : 54.432;
    dont_use : true;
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
    pin (SEL) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      related_bias_pin : "VBP VBN";
      max_transition : 2.5074;
      capacitance : 0.0090725;
      rise_capacitance : 0.00907421;
      fall_capacitance : 0.00907078;
    }
    pin (PB) {
      direction : inout;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      related_bias_pin : "VBP VBN";
      capacitance : 0.000342017;
    }
    pin (NT) {
      direction : inout;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      related_bias_pin : "VBP VBN";
      capacitance : 0.000354122;
    }
  }
  cell (icvara_vbbslice_1) {
    area : 54.432;
    dont_use : true;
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
    pin (SEL) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      related_bias_pin : "VBP VBN";
      max_transition : 2.5074;
      capacitance : 0.00891918;
      rise_capacitance : 0.0089209;
      fall_capacitance : 0.00891745;
    }
    pin (PT) {
      direction : inout;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      related_bias_pin : "VBP VBN";
      capacitance : 0.00853485;
    }
    pin (PB) {
      direction : inout;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      related_bias_pin : "VBP VBN";
      capacitance : 0.000345666;
    }
    pin (NT) {
      direction : inout;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      related_bias_pin : "VBP VBN";
      capacitance : 0.00035409;
    }
    pin (NB) {
      direction : inout;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      related_bias_pin : "VBP VBN";
      capacitance : 0.00510183;
    }
  }
  cell (icvara_vbbspan_1) {
    area : 170.554;
    dont_use : true;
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
    pin (T) {
      direction : inout;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      related_bias_pin : "VBP VBN";
      capacitance : 0.00422979;
    }
    pin (B) {
      direction : inout;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      related_bias_pin : "VBP VBN";
      capacitance : 0.00434299;
    }
  }
}
