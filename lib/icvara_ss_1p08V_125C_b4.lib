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
}
