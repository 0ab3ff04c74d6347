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
      capacitance : 0.00315541;
      rise_capacitance : 0.00315497;
      fall_capacitance : 0.00315585;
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
            "0.0179751, 0.0752387, 0.114499, 0.179312, 0.287755, 0.468438, 0.769541", \
            "0.0354233, 0.107071, 0.146393, 0.211303, 0.319838, 0.500593, 0.801746", \
            "0.0440803, 0.138868, 0.17845, 0.24332, 0.351844, 0.532608, 0.833776", \
            "0.054947, 0.188017, 0.240303, 0.307936, 0.41639, 0.597076, 0.898197", \
            "0.0673779, 0.253042, 0.328831, 0.424565, 0.546099, 0.726767, 1.02768", \
            "0.0793672, 0.334821, 0.442958, 0.58209, 0.759792, 0.983256, 1.28722", \
            "0.0863322, 0.433783, 0.584501, 0.782001, 1.03961, 1.3676, 1.77979" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0114275, 0.0925887, 0.149607, 0.243905, 0.401803, 0.664968, 1.10357", \
            "0.0283748, 0.0946507, 0.14963, 0.243916, 0.401808, 0.664971, 1.10357", \
            "0.0396542, 0.107655, 0.15534, 0.244164, 0.40181, 0.664973, 1.10357", \
            "0.057633, 0.146304, 0.185248, 0.260307, 0.404243, 0.664974, 1.10357", \
            "0.0865487, 0.2128, 0.262618, 0.327997, 0.446535, 0.676815, 1.10357", \
            "0.134395, 0.312765, 0.385141, 0.47675, 0.594817, 0.780724, 1.14648", \
            "0.217229, 0.465201, 0.568956, 0.702367, 0.872915, 1.08922, 1.39008" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0167854, 0.0626133, 0.0940165, 0.145875, 0.232657, 0.377259, 0.61824", \
            "0.0352427, 0.0964109, 0.127843, 0.179753, 0.26658, 0.41122, 0.652227", \
            "0.0455283, 0.129191, 0.161793, 0.213618, 0.300405, 0.445026, 0.686025", \
            "0.0597198, 0.178838, 0.224634, 0.282071, 0.36863, 0.513097, 0.754004", \
            "0.0787763, 0.247984, 0.315094, 0.399211, 0.505151, 0.650184, 0.890679", \
            "0.103978, 0.34133, 0.438659, 0.56239, 0.719014, 0.914503, 1.16519", \
            "0.137346, 0.465686, 0.604255, 0.783145, 1.0133, 1.30332, 1.66491" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00879236, 0.0688541, 0.11126, 0.181393, 0.298826, 0.494549, 0.820754", \
            "0.0245358, 0.071913, 0.111473, 0.181402, 0.298835, 0.494556, 0.820758", \
            "0.0356354, 0.0861042, 0.119051, 0.182568, 0.298834, 0.494551, 0.820757", \
            "0.0537278, 0.123859, 0.151231, 0.202059, 0.304022, 0.494556, 0.820758", \
            "0.0831438, 0.186141, 0.224757, 0.273745, 0.352292, 0.513396, 0.821129", \
            "0.132049, 0.283266, 0.340659, 0.412125, 0.502586, 0.627902, 0.879601", \
            "0.216707, 0.435947, 0.521164, 0.627878, 0.761741, 0.928686, 1.14235" \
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
            "0.0039352, 0.00427562, 0.00431225, 0.00433662, 0.00435341, 0.00436105, 0.00436646", \
            "0.00409415, 0.00411781, 0.00417484, 0.00423051, 0.0042784, 0.00431204, 0.00433445", \
            "0.00446167, 0.0041849, 0.00419173, 0.004223, 0.00426139, 0.00429603, 0.00432444", \
            "0.00533106, 0.00455968, 0.0044415, 0.00436868, 0.00433736, 0.00433301, 0.00434042", \
            "0.00726278, 0.00571124, 0.00535686, 0.00504193, 0.00479232, 0.00462097, 0.00451537", \
            "0.0113593, 0.00864855, 0.00788708, 0.00712045, 0.00639724, 0.00577988, 0.00530329", \
            "0.0198325, 0.0155385, 0.0141073, 0.0125623, 0.0109621, 0.00941271, 0.00802812" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.00062451, -0.000295744, -0.000266955, -0.00024807, -0.00023597, -0.000228535, -0.000224075", \
            "-0.000537108, -0.000432609, -0.000374264, -0.000324594, -0.000287046, -0.000261184, -0.000244321", \
            "-0.000191093, -0.000396194, -0.000370964, -0.000335094, -0.00030018, -0.000272465, -0.000252842", \
            "0.000661673, -7.70695e-05, -0.000165286, -0.000212996, -0.00023125, -0.000234009, -0.000231273", \
            "0.00258068, 0.00099391, 0.00066271, 0.00038533, 0.00017561, 3.18342e-05, -6.18433e-05", \
            "0.00667105, 0.00383416, 0.00306302, 0.00231707, 0.00164286, 0.00108774, 0.000665023", \
            "0.015143, 0.0106422, 0.00913575, 0.00754131, 0.0059448, 0.00445889, 0.00317491" \
          );
        }
      }
    }
  }
  cell (icvara_inv_2) {
    area : 10.8864;
    cell_leakage_power : 323.057;
    leakage_power () {
      value : 164.446;
      when : "!A";
    }
    leakage_power () {
      value : 481.668;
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
      capacitance : 0.00613097;
      rise_capacitance : 0.00612997;
      fall_capacitance : 0.00613197;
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
            "0.0169275, 0.0458913, 0.0656336, 0.0981295, 0.152415, 0.242799, 0.393379", \
            "0.0329029, 0.0775839, 0.0974797, 0.130013, 0.184386, 0.274859, 0.425517", \
            "0.0407325, 0.102172, 0.128152, 0.16209, 0.216422, 0.306872, 0.457532", \
            "0.0504485, 0.135588, 0.172703, 0.220208, 0.281027, 0.371461, 0.522033", \
            "0.0613541, 0.178332, 0.231065, 0.299674, 0.387998, 0.499669, 0.651782", \
            "0.0713307, 0.230568, 0.303942, 0.401123, 0.528761, 0.692042, 0.897908", \
            "0.0757393, 0.290529, 0.391184, 0.525952, 0.705843, 0.940868, 1.24219" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0103595, 0.0503092, 0.0788192, 0.125968, 0.204914, 0.336497, 0.5558", \
            "0.0267092, 0.0586264, 0.0822808, 0.126274, 0.204925, 0.336507, 0.555807", \
            "0.0374446, 0.0780437, 0.0973545, 0.134796, 0.206436, 0.336506, 0.555806", \
            "0.054561, 0.111833, 0.136211, 0.168678, 0.227894, 0.342813, 0.555804", \
            "0.0823267, 0.163218, 0.198372, 0.243479, 0.302191, 0.39507, 0.577788", \
            "0.128618, 0.241523, 0.291874, 0.357383, 0.441786, 0.549462, 0.699758", \
            "0.209644, 0.364626, 0.435565, 0.528933, 0.651308, 0.807944, 1.00623" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0159289, 0.0391481, 0.0549292, 0.0809178, 0.12435, 0.196678, 0.317185", \
            "0.0330144, 0.0722427, 0.0887421, 0.114737, 0.158215, 0.230591, 0.351139", \
            "0.0424641, 0.0971266, 0.119847, 0.148737, 0.192112, 0.264431, 0.384952", \
            "0.0555638, 0.132534, 0.165358, 0.207074, 0.26008, 0.332736, 0.453076", \
            "0.0730996, 0.181032, 0.228393, 0.28934, 0.367152, 0.464818, 0.590346", \
            "0.0962955, 0.24597, 0.313268, 0.40116, 0.515112, 0.659443, 0.840006", \
            "0.127115, 0.33192, 0.426132, 0.550666, 0.714474, 0.92541, 1.19273" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00804129, 0.0374114, 0.0586132, 0.0936788, 0.152395, 0.250255, 0.413358", \
            "0.023434, 0.0468607, 0.0631754, 0.0945991, 0.152413, 0.250266, 0.413367", \
            "0.0339163, 0.0657098, 0.0792911, 0.104682, 0.1554, 0.250271, 0.413362", \
            "0.0511645, 0.0972868, 0.11613, 0.140457, 0.179733, 0.260152, 0.413638", \
            "0.0793959, 0.147009, 0.174855, 0.210018, 0.254974, 0.317602, 0.443357", \
            "0.126705, 0.225233, 0.266461, 0.318787, 0.384995, 0.468076, 0.574811", \
            "0.209421, 0.35042, 0.411101, 0.488596, 0.587325, 0.711008, 0.865017" \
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
            "0.00780712, 0.00837075, 0.00847709, 0.00855624, 0.00861281, 0.0086441, 0.00866692", \
            "0.00818933, 0.00809983, 0.00817127, 0.00827422, 0.00838879, 0.00848508, 0.0085589", \
            "0.00895583, 0.00842031, 0.00835085, 0.0083442, 0.00838777, 0.00845606, 0.00852888", \
            "0.0107369, 0.00949826, 0.00919451, 0.00893416, 0.00875073, 0.00865602, 0.00862783", \
            "0.0146569, 0.012355, 0.0116523, 0.0109391, 0.0102706, 0.00971793, 0.00931675", \
            "0.0229174, 0.0191307, 0.0177815, 0.0163039, 0.0147605, 0.0132658, 0.0119426", \
            "0.0399398, 0.0342784, 0.0319628, 0.0292496, 0.0262211, 0.0230364, 0.0198782" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000912996, -0.000339316, -0.000250795, -0.000187523, -0.000144702, -0.000116875, -9.96861e-05", \
            "-0.000667524, -0.000627585, -0.000527717, -0.000415367, -0.000312108, -0.000231128, -0.000173755", \
            "6.06917e-05, -0.000397128, -0.00041633, -0.000384873, -0.000322069, -0.000253555, -0.000195582", \
            "0.00181222, 0.000580423, 0.000312904, 0.000107186, -2.01577e-05, -7.90115e-05, -9.68862e-05", \
            "0.0057097, 0.00332038, 0.00262011, 0.00194071, 0.00133838, 0.000865229, 0.000529463", \
            "0.0139601, 0.00999364, 0.00858108, 0.00706664, 0.00554104, 0.00412653, 0.0029228", \
            "0.0309808, 0.025077, 0.022633, 0.0197682, 0.0166139, 0.0133963, 0.0103239" \
          );
        }
      }
    }
  }
  cell (icvara_nand2_1) {
    area : 10.8864;
    cell_leakage_power : 179.295;
    leakage_power () {
      value : 53.4634;
      when : "!A&!B";
    }
    leakage_power () {
      value : 106.122;
      when : "!A&B";
    }
    leakage_power () {
      value : 75.9283;
      when : "A&!B";
    }
    leakage_power () {
      value : 481.667;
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
      capacitance : 0.00319498;
      rise_capacitance : 0.00319446;
      fall_capacitance : 0.00319551;
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      related_bias_pin : "VBP VBN";
      max_transition : 2.5074;
      capacitance : 0.0032358;
      rise_capacitance : 0.00325747;
      fall_capacitance : 0.00321414;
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
            "0.0215917, 0.0788169, 0.118063, 0.182865, 0.291301, 0.471979, 0.77308", \
            "0.0427704, 0.110605, 0.149974, 0.214893, 0.323425, 0.504172, 0.805316", \
            "0.0536267, 0.142453, 0.181941, 0.246868, 0.355419, 0.536188, 0.837351", \
            "0.0670382, 0.192739, 0.244093, 0.31133, 0.419878, 0.600615, 0.901758", \
            "0.081689, 0.258901, 0.333596, 0.428438, 0.549302, 0.730121, 1.03114", \
            "0.0938862, 0.340643, 0.447887, 0.586277, 0.763356, 0.986279, 1.29029", \
            "0.095018, 0.435221, 0.586068, 0.783838, 1.0417, 1.36988, 1.78212" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.015499, 0.0972828, 0.154299, 0.248597, 0.406496, 0.66966, 1.10827", \
            "0.0331598, 0.0988769, 0.154305, 0.24861, 0.406507, 0.669667, 1.10826", \
            "0.0468461, 0.111126, 0.159415, 0.248758, 0.406506, 0.669667, 1.10826", \
            "0.0683493, 0.149668, 0.188611, 0.264213, 0.408683, 0.669663, 1.10826", \
            "0.102608, 0.218604, 0.266878, 0.331427, 0.450323, 0.681111, 1.10826", \
            "0.158017, 0.323664, 0.393401, 0.482698, 0.598969, 0.784663, 1.1507", \
            "0.250692, 0.48555, 0.585832, 0.715441, 0.882311, 1.09559, 1.39483" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0281972, 0.111673, 0.169032, 0.26376, 0.422278, 0.686413, 1.1266", \
            "0.0519578, 0.140757, 0.198229, 0.293092, 0.451728, 0.71595, 1.1562", \
            "0.066577, 0.170585, 0.227841, 0.322595, 0.481196, 0.745416, 1.18567", \
            "0.0875653, 0.227334, 0.288438, 0.382645, 0.540882, 0.804895, 1.24504", \
            "0.117483, 0.308796, 0.393347, 0.504102, 0.662115, 0.925188, 1.36471", \
            "0.160337, 0.420433, 0.537901, 0.692863, 0.896811, 1.16885, 1.60618", \
            "0.222982, 0.575011, 0.735754, 0.950437, 1.23645, 1.60997, 2.09589" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0209988, 0.130777, 0.207217, 0.333633, 0.545308, 0.898099, 1.48608", \
            "0.0356816, 0.130806, 0.207226, 0.333637, 0.545315, 0.898103, 1.48609", \
            "0.0489937, 0.137227, 0.208037, 0.333643, 0.545315, 0.898103, 1.48609", \
            "0.0701683, 0.166819, 0.226026, 0.3384, 0.545313, 0.898101, 1.48608", \
            "0.104147, 0.234677, 0.292873, 0.384599, 0.563697, 0.898551, 1.48608", \
            "0.159627, 0.339631, 0.418945, 0.524082, 0.674176, 0.956487, 1.49449", \
            "0.252925, 0.501714, 0.611515, 0.756857, 0.949783, 1.20863, 1.65161" \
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
            "0.023696, 0.0807896, 0.120042, 0.184858, 0.293307, 0.473998, 0.775107", \
            "0.0476588, 0.112862, 0.152159, 0.217019, 0.325505, 0.506222, 0.807351", \
            "0.0608511, 0.144907, 0.184271, 0.249117, 0.35759, 0.538299, 0.839423", \
            "0.0776626, 0.19667, 0.246985, 0.313751, 0.422193, 0.602836, 0.903904", \
            "0.09768, 0.265255, 0.338334, 0.431869, 0.551824, 0.73251, 1.03341", \
            "0.118962, 0.351177, 0.455844, 0.592074, 0.767457, 0.989138, 1.29277", \
            "0.136524, 0.454336, 0.600613, 0.794444, 1.04914, 1.37495, 1.78556" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0179847, 0.100007, 0.157076, 0.25143, 0.409386, 0.67261, 1.11128", \
            "0.034644, 0.101468, 0.157093, 0.251444, 0.409394, 0.672613, 1.11127", \
            "0.048606, 0.113206, 0.161949, 0.251572, 0.409392, 0.672612, 1.11127", \
            "0.0704766, 0.151024, 0.190508, 0.266655, 0.411489, 0.672612, 1.11127", \
            "0.104127, 0.220113, 0.268279, 0.333085, 0.452659, 0.683888, 1.11127", \
            "0.157008, 0.324598, 0.394573, 0.48397, 0.600293, 0.786811, 1.15342", \
            "0.243144, 0.482853, 0.584531, 0.715286, 0.882906, 1.09665, 1.39667" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0311449, 0.114135, 0.171441, 0.266134, 0.424629, 0.688749, 1.12892", \
            "0.0535182, 0.140825, 0.198304, 0.293148, 0.451758, 0.715959, 1.15619", \
            "0.0676251, 0.167129, 0.224684, 0.319599, 0.478278, 0.742533, 1.1828", \
            "0.0874229, 0.216167, 0.277878, 0.372902, 0.531643, 0.795945, 1.23625", \
            "0.115829, 0.290668, 0.369378, 0.478241, 0.638972, 0.9033, 1.34358", \
            "0.157158, 0.397619, 0.504185, 0.646501, 0.841917, 1.11838, 1.55868", \
            "0.216154, 0.548012, 0.695546, 0.890559, 1.15106, 1.50168, 1.98807" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.021, 0.130777, 0.207217, 0.333633, 0.545308, 0.898099, 1.48608", \
            "0.0302398, 0.130822, 0.207227, 0.333637, 0.545315, 0.898103, 1.48609", \
            "0.041472, 0.135477, 0.208046, 0.333645, 0.545312, 0.898101, 1.48609", \
            "0.0617544, 0.156992, 0.221244, 0.337791, 0.545312, 0.898101, 1.48609", \
            "0.0947998, 0.20906, 0.270897, 0.371971, 0.560311, 0.899192, 1.48609", \
            "0.146105, 0.297726, 0.370463, 0.476815, 0.642753, 0.944119, 1.49513", \
            "0.229083, 0.440714, 0.535415, 0.665517, 0.85271, 1.13404, 1.61405" \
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
            "0.00492579, 0.00524582, 0.00527725, 0.00529822, 0.00531241, 0.00531805, 0.00532346", \
            "0.0049122, 0.00507551, 0.00514504, 0.00520401, 0.0052514, 0.00528204, 0.00530145", \
            "0.0051993, 0.0050921, 0.00513213, 0.0051836, 0.00523039, 0.00526603, 0.00529244", \
            "0.0059473, 0.00537038, 0.0053034, 0.00527708, 0.00527736, 0.00529001, 0.00530442", \
            "0.00767822, 0.00636654, 0.00606946, 0.00582123, 0.00563832, 0.00551997, 0.00544737", \
            "0.0114251, 0.00903715, 0.00833748, 0.00764645, 0.00701724, 0.00649988, 0.00611129", \
            "0.0192599, 0.0154263, 0.0140735, 0.0126113, 0.0111171, 0.00970671, 0.00848412" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00048102, 0.000742503, 0.000769709, 0.000788004, 0.000799668, 0.000806875, 0.000811223", \
            "0.000448417, 0.000594768, 0.00065439, 0.000705503, 0.000744518, 0.000771614, 0.000789608", \
            "0.000710547, 0.000608688, 0.000641789, 0.000683664, 0.000723456, 0.00075498, 0.000777604", \
            "0.00141777, 0.000873236, 0.000805849, 0.000774274, 0.000769044, 0.000776735, 0.000787742", \
            "0.00308927, 0.00182013, 0.00153366, 0.00129241, 0.00111267, 0.000994062, 0.000921506", \
            "0.00677035, 0.00437374, 0.00369708, 0.00302948, 0.00242036, 0.00192062, 0.00154628", \
            "0.0145409, 0.0105443, 0.00920512, 0.0077789, 0.00632919, 0.00496561, 0.00378709" \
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
            "0.00618615, 0.00635734, 0.00638267, 0.00640505, 0.00642545, 0.00643912, 0.00645558", \
            "0.0062057, 0.00627483, 0.00631436, 0.00635144, 0.00638644, 0.00641311, 0.00643657", \
            "0.00648155, 0.00633932, 0.00634795, 0.00636983, 0.00639443, 0.0064161, 0.00643956", \
            "0.00721085, 0.0066631, 0.00657393, 0.00651721, 0.00648641, 0.00647509, 0.00647454", \
            "0.00890016, 0.00770676, 0.00739719, 0.00712557, 0.00691037, 0.00675705, 0.0066565", \
            "0.012532, 0.0104624, 0.00975521, 0.00903849, 0.0083723, 0.00781397, 0.00738442", \
            "0.0200711, 0.0169673, 0.015676, 0.0141953, 0.0126391, 0.0111578, 0.00986726" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00042772, 0.000591549, 0.000608435, 0.000619811, 0.000626988, 0.000631394, 0.000634017", \
            "0.000285248, 0.000468196, 0.000516332, 0.000555658, 0.000584833, 0.000604752, 0.000617907", \
            "0.000382357, 0.000442912, 0.000484262, 0.00052567, 0.000560995, 0.000587433, 0.000605857", \
            "0.000858889, 0.000584926, 0.000566973, 0.000567656, 0.00057969, 0.000594813, 0.000608297", \
            "0.00231111, 0.00129196, 0.00109836, 0.000942285, 0.000828681, 0.000753962, 0.000707603", \
            "0.00573506, 0.00350301, 0.0029209, 0.00237487, 0.00189482, 0.00150802, 0.00121853", \
            "0.013043, 0.00919012, 0.00791691, 0.00659839, 0.00530782, 0.00413405, 0.00314069" \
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
      capacitance : 0.00945592;
      rise_capacitance : 0.0094575;
      fall_capacitance : 0.00945433;
    }
    pin (PB) {
      direction : inout;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      related_bias_pin : "VBP VBN";
      capacitance : 0.000339086;
    }
    pin (NT) {
      direction : inout;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      related_bias_pin : "VBP VBN";
      capacitance : 0.000351191;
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
      capacitance : 0.00916221;
      rise_capacitance : 0.00916425;
      fall_capacitance : 0.00916017;
    }
    pin (PT) {
      direction : inout;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      related_bias_pin : "VBP VBN";
      capacitance : 0.00810648;
    }
    pin (PB) {
      direction : inout;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      related_bias_pin : "VBP VBN";
      capacitance : 0.000342732;
    }
    pin (NT) {
      direction : inout;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      related_bias_pin : "VBP VBN";
      capacitance : 0.000351156;
    }
    pin (NB) {
      direction : inout;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      related_bias_pin : "VBP VBN";
      capacitance : 0.00496294;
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
      capacitance : 0.00422962;
    }
    pin (B) {
      direction : inout;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      related_bias_pin : "VBP VBN";
      capacitance : 0.00434282;
    }
  }
}
