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
      capacitance : 0.00302049;
      rise_capacitance : 0.00302009;
      fall_capacitance : 0.00302088;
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
            "0.0258808, 0.121362, 0.186914, 0.295212, 0.476472, 0.778524, 1.28191", \
            "0.0535989, 0.155947, 0.221689, 0.330152, 0.511537, 0.813671, 1.31712", \
            "0.0697104, 0.190716, 0.256467, 0.364979, 0.546423, 0.848611, 1.35209", \
            "0.0907227, 0.260279, 0.326707, 0.435171, 0.616618, 0.918839, 1.42236", \
            "0.116253, 0.368315, 0.460771, 0.576404, 0.757749, 1.05987, 1.56334", \
            "0.144887, 0.513808, 0.654279, 0.826783, 1.04018, 1.34244, 1.84561", \
            "0.172687, 0.698771, 0.909774, 1.17237, 1.49757, 1.89568, 2.41142" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0177822, 0.152455, 0.246245, 0.401366, 0.661103, 1.094, 1.81548", \
            "0.0341006, 0.15246, 0.24626, 0.401373, 0.661105, 1.09399, 1.81548", \
            "0.0499692, 0.155595, 0.24626, 0.401377, 0.661109, 1.09399, 1.81548", \
            "0.0752699, 0.181309, 0.257505, 0.402032, 0.661107, 1.09399, 1.81548", \
            "0.114572, 0.260168, 0.319099, 0.436214, 0.667555, 1.09399, 1.81548", \
            "0.176517, 0.39775, 0.476773, 0.577288, 0.757776, 1.1234, 1.81548", \
            "0.278501, 0.610876, 0.732548, 0.880257, 1.06574, 1.34448, 1.917" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0241353, 0.105481, 0.16136, 0.253693, 0.408241, 0.665787, 1.09501", \
            "0.0521481, 0.141197, 0.197219, 0.289668, 0.444302, 0.701904, 1.13116", \
            "0.0693026, 0.177071, 0.233058, 0.32552, 0.480181, 0.73781, 1.16709", \
            "0.0930425, 0.247678, 0.305533, 0.397812, 0.552393, 0.809995, 1.23927", \
            "0.124642, 0.355896, 0.440092, 0.543697, 0.697755, 0.955042, 1.38414", \
            "0.16564, 0.507462, 0.635771, 0.793003, 0.987145, 1.24625, 1.67449", \
            "0.218139, 0.711987, 0.906031, 1.14628, 1.44297, 1.80546, 2.25821" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0141732, 0.121762, 0.196693, 0.320624, 0.528134, 0.873984, 1.4504", \
            "0.0298948, 0.121781, 0.196711, 0.320633, 0.528137, 0.873985, 1.4504", \
            "0.0449314, 0.126131, 0.196795, 0.32063, 0.528138, 0.873984, 1.4504", \
            "0.069514, 0.153709, 0.210815, 0.322575, 0.52814, 0.873984, 1.4504", \
            "0.108532, 0.231072, 0.275917, 0.361661, 0.538789, 0.873984, 1.4504", \
            "0.170739, 0.361602, 0.426978, 0.508313, 0.637628, 0.91399, 1.45177", \
            "0.273279, 0.568634, 0.671217, 0.7941, 0.945839, 1.15056, 1.57579" \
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
            "0.00317608, 0.00339827, 0.00341427, 0.00342458, 0.00343155, 0.00343301, 0.00343577", \
            "0.00307213, 0.00327735, 0.00332605, 0.00336356, 0.00339153, 0.00340899, 0.00342074", \
            "0.00312292, 0.00322813, 0.00327942, 0.00332774, 0.00336551, 0.00339096, 0.00340972", \
            "0.00330548, 0.00322018, 0.00324918, 0.00329019, 0.00333247, 0.00336692, 0.00339268", \
            "0.0037789, 0.00337469, 0.00333349, 0.0033207, 0.00333138, 0.00335483, 0.00337959", \
            "0.00488031, 0.00394091, 0.00376121, 0.00361442, 0.0035112, 0.00345365, 0.00342941", \
            "0.0073033, 0.00548495, 0.00504955, 0.00463557, 0.00426684, 0.00397229, 0.00376305" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000330645, -0.000127477, -0.00011424, -0.000105922, -0.000100844, -9.78218e-05, -9.61096e-05", \
            "-0.000465116, -0.000228554, -0.000184382, -0.000152163, -0.000130129, -0.000115812, -0.000106903", \
            "-0.000416981, -0.000279492, -0.000228065, -0.000185219, -0.000153235, -0.000131294, -0.000117116", \
            "-0.00022732, -0.000290916, -0.000256383, -0.000215963, -0.00017891, -0.000150084, -0.000129937", \
            "0.000264531, -0.000134993, -0.000170492, -0.000178536, -0.000167814, -0.000149929, -0.000132992", \
            "0.00139664, 0.000463723, 0.000279687, 0.000131979, 2.92779e-05, -3.13496e-05, -6.33442e-05", \
            "0.00385587, 0.0021017, 0.0016517, 0.00122074, 0.000838171, 0.000532991, 0.000311387" \
          );
        }
      }
    }
  }
  cell (icvara_inv_2) {
    area : 10.8864;
    cell_leakage_power : 756.465;
    leakage_power () {
      value : 345.399;
      when : "!A";
    }
    leakage_power () {
      value : 1167.53;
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
      capacitance : 0.00586128;
      rise_capacitance : 0.00586049;
      fall_capacitance : 0.00586207;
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
            "0.0240739, 0.0724309, 0.105331, 0.159568, 0.250259, 0.401324, 0.653042", \
            "0.0503655, 0.106828, 0.139875, 0.194292, 0.285158, 0.436357, 0.688169", \
            "0.0651482, 0.141519, 0.174669, 0.229076, 0.319972, 0.471228, 0.723095", \
            "0.0841908, 0.196909, 0.241953, 0.299349, 0.39019, 0.541429, 0.793318", \
            "0.107084, 0.272806, 0.340768, 0.425496, 0.53138, 0.682618, 0.934387", \
            "0.132277, 0.370206, 0.472174, 0.600726, 0.761416, 0.959358, 1.21705", \
            "0.15563, 0.488558, 0.637211, 0.828947, 1.07272, 1.37466, 1.74481" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0155742, 0.0829078, 0.129804, 0.207359, 0.337228, 0.553676, 0.91442", \
            "0.0323951, 0.0844356, 0.129825, 0.207377, 0.337241, 0.553678, 0.91441", \
            "0.0475543, 0.0967739, 0.135279, 0.207702, 0.337234, 0.553683, 0.914413", \
            "0.0715418, 0.135843, 0.165316, 0.224435, 0.340424, 0.553682, 0.914411", \
            "0.108938, 0.206217, 0.244507, 0.294208, 0.385065, 0.568293, 0.914412", \
            "0.168356, 0.315983, 0.374436, 0.446686, 0.538524, 0.678181, 0.964965", \
            "0.267131, 0.483834, 0.574493, 0.686609, 0.824475, 0.994932, 1.22216" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0225775, 0.063782, 0.0918131, 0.138044, 0.215362, 0.344162, 0.55879", \
            "0.049256, 0.0993474, 0.127497, 0.173867, 0.251308, 0.380202, 0.594893", \
            "0.0651484, 0.134625, 0.163411, 0.20972, 0.287158, 0.416076, 0.630793", \
            "0.0870505, 0.190016, 0.231019, 0.282308, 0.359513, 0.488316, 0.702991", \
            "0.116094, 0.268756, 0.330783, 0.407988, 0.504289, 0.633851, 0.848139", \
            "0.153687, 0.375718, 0.469359, 0.586898, 0.733458, 0.913665, 1.13977", \
            "0.201754, 0.51691, 0.65509, 0.831849, 1.05522, 1.33092, 1.66817" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0124085, 0.0661979, 0.103665, 0.165629, 0.269382, 0.442307, 0.730516", \
            "0.028441, 0.0684055, 0.103729, 0.165647, 0.269393, 0.442315, 0.730519", \
            "0.0428859, 0.0815375, 0.110549, 0.166611, 0.269396, 0.442314, 0.730517", \
            "0.0663137, 0.120037, 0.142231, 0.185746, 0.274665, 0.442312, 0.730521", \
            "0.103517, 0.18665, 0.218299, 0.258409, 0.323545, 0.462202, 0.73122", \
            "0.163221, 0.29291, 0.342146, 0.402224, 0.477317, 0.579749, 0.792969", \
            "0.262423, 0.459463, 0.537663, 0.632669, 0.74791, 0.888298, 1.06455" \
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
            "0.00626394, 0.0066708, 0.00672194, 0.00675738, 0.00678231, 0.00679302, 0.00680153", \
            "0.00609413, 0.00635816, 0.00646499, 0.00656434, 0.00664826, 0.00670697, 0.00674649", \
            "0.00621233, 0.00629131, 0.00637155, 0.0064718, 0.00656922, 0.00664693, 0.00670744", \
            "0.00659892, 0.00638092, 0.00638476, 0.00642751, 0.00649913, 0.00658084, 0.00665435", \
            "0.00757853, 0.00688684, 0.00674798, 0.00664643, 0.00659795, 0.00660166, 0.00663917", \
            "0.00983001, 0.00836459, 0.00797502, 0.00760387, 0.00728159, 0.0070393, 0.00688981", \
            "0.0147397, 0.0120619, 0.0112302, 0.0103683, 0.00951688, 0.00873858, 0.0080911" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.00037435, 8.08161e-06, 5.09648e-05, 8.03427e-05, 9.9554e-05, 0.000111317, 0.000118382", \
            "-0.000604613, -0.00027515, -0.00016794, -7.57883e-05, -5.06724e-06, 4.42339e-05, 7.66351e-05", \
            "-0.000490251, -0.000361462, -0.000266866, -0.000166189, -7.62188e-05, -6.74088e-06, 4.20405e-05", \
            "-8.837e-05, -0.00028536, -0.00026546, -0.000210101, -0.000134469, -5.95327e-05, 1.71885e-06", \
            "0.000926437, 0.000240212, 0.000104278, 1.21182e-05, -2.58017e-05, -1.86966e-05, 1.08023e-05", \
            "0.00323358, 0.00180333, 0.00140328, 0.00102173, 0.000694265, 0.000452948, 0.000300703", \
            "0.0082064, 0.00568649, 0.0048495, 0.00396295, 0.00307746, 0.00226836, 0.00159668" \
          );
        }
      }
    }
  }
  cell (icvara_nand2_1) {
    area : 10.8864;
    cell_leakage_power : 390.581;
    leakage_power () {
      value : 57.467;
      when : "!A&!B";
    }
    leakage_power () {
      value : 178.852;
      when : "!A&B";
    }
    leakage_power () {
      value : 158.503;
      when : "A&!B";
    }
    leakage_power () {
      value : 1167.5;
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
      capacitance : 0.00306005;
      rise_capacitance : 0.00305956;
      fall_capacitance : 0.00306054;
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      related_bias_pin : "VBP VBN";
      max_transition : 2.5074;
      capacitance : 0.00309769;
      rise_capacitance : 0.00312151;
      fall_capacitance : 0.00307387;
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
            "0.0320953, 0.127298, 0.192834, 0.301123, 0.482376, 0.784422, 1.2878", \
            "0.062982, 0.16196, 0.227702, 0.336151, 0.517518, 0.819637, 1.32307", \
            "0.0829967, 0.196669, 0.262463, 0.370985, 0.552423, 0.854593, 1.35806", \
            "0.109723, 0.266471, 0.33259, 0.441135, 0.622614, 0.924833, 1.42834", \
            "0.142639, 0.377161, 0.467607, 0.582195, 0.763652, 1.06583, 1.56932", \
            "0.179686, 0.526302, 0.663913, 0.834206, 1.04591, 1.34823, 1.8515", \
            "0.215103, 0.715145, 0.922624, 1.18234, 1.50531, 1.90171, 2.41698" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0256589, 0.160325, 0.25412, 0.409241, 0.668977, 1.10187, 1.82336", \
            "0.0392145, 0.160351, 0.254137, 0.409252, 0.668983, 1.10186, 1.82335", \
            "0.0574571, 0.162698, 0.254129, 0.409246, 0.668983, 1.10186, 1.82335", \
            "0.0870313, 0.186852, 0.264197, 0.409688, 0.668984, 1.10186, 1.82335", \
            "0.13333, 0.265274, 0.324176, 0.442479, 0.67488, 1.10186, 1.82335", \
            "0.205562, 0.406346, 0.482988, 0.582093, 0.763661, 1.13038, 1.82335", \
            "0.32177, 0.626762, 0.744046, 0.888359, 1.07141, 1.3502, 1.92368" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0458292, 0.194412, 0.296871, 0.466181, 0.749582, 1.22186, 2.00894", \
            "0.0754089, 0.224954, 0.327711, 0.497261, 0.780837, 1.25323, 2.04039", \
            "0.0982922, 0.255947, 0.358726, 0.528354, 0.812016, 1.28448, 2.07169", \
            "0.130866, 0.319415, 0.421795, 0.591253, 0.874881, 1.34737, 2.13461", \
            "0.175405, 0.439531, 0.550448, 0.718828, 1.0018, 1.47395, 2.26103", \
            "0.235664, 0.611898, 0.77039, 0.974523, 1.25845, 1.72884, 2.51484", \
            "0.317693, 0.846162, 1.07503, 1.36971, 1.74983, 2.24492, 3.0267" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0374837, 0.231882, 0.367245, 0.591112, 0.965958, 1.5907, 2.63194", \
            "0.045651, 0.231892, 0.367253, 0.591118, 0.965963, 1.5907, 2.63194", \
            "0.0635306, 0.231898, 0.367255, 0.591115, 0.965963, 1.5907, 2.63194", \
            "0.0928375, 0.243905, 0.368768, 0.591118, 0.965963, 1.5907, 2.63193", \
            "0.138976, 0.304614, 0.405602, 0.601518, 0.965964, 1.5907, 2.63194", \
            "0.210834, 0.44576, 0.544352, 0.697866, 1.00659, 1.59272, 2.63194", \
            "0.326186, 0.668524, 0.807864, 0.987861, 1.23877, 1.71885, 2.6549" \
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
            "0.0352139, 0.130408, 0.196005, 0.304352, 0.485657, 0.787745, 1.29116", \
            "0.0679861, 0.165308, 0.231006, 0.339434, 0.520798, 0.822925, 1.32637", \
            "0.0909287, 0.200216, 0.265933, 0.374388, 0.555779, 0.857929, 1.36138", \
            "0.122274, 0.270404, 0.336297, 0.444734, 0.626116, 0.928265, 1.43173", \
            "0.161906, 0.383757, 0.472393, 0.58606, 0.767381, 1.06943, 1.57282", \
            "0.208422, 0.53717, 0.671924, 0.839952, 1.04994, 1.35208, 1.8552", \
            "0.257863, 0.732828, 0.935914, 1.19201, 1.51215, 1.90647, 2.42096" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.029331, 0.164306, 0.258195, 0.41342, 0.673269, 1.10628, 1.82789", \
            "0.0403069, 0.164321, 0.258209, 0.413428, 0.673272, 1.10628, 1.82789", \
            "0.0586396, 0.16644, 0.258202, 0.413427, 0.673274, 1.10628, 1.82789", \
            "0.088657, 0.189593, 0.26778, 0.413821, 0.673274, 1.10628, 1.82789", \
            "0.135581, 0.266668, 0.326494, 0.445865, 0.67897, 1.10627, 1.82789", \
            "0.207203, 0.40792, 0.484502, 0.583927, 0.766809, 1.1344, 1.82789", \
            "0.318347, 0.62811, 0.745546, 0.889926, 1.07304, 1.35304, 1.92759" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0503687, 0.198224, 0.300623, 0.469894, 0.753271, 1.22553, 2.01261", \
            "0.080493, 0.229281, 0.331897, 0.501336, 0.784833, 1.25717, 2.0443", \
            "0.104057, 0.258899, 0.361647, 0.531207, 0.814803, 1.28721, 2.07439", \
            "0.138905, 0.3184, 0.421333, 0.591073, 0.874827, 1.34736, 2.13463", \
            "0.186211, 0.429799, 0.540976, 0.711101, 0.995119, 1.46785, 2.25526", \
            "0.250426, 0.599672, 0.747422, 0.946773, 1.23549, 1.70869, 2.49635", \
            "0.342145, 0.84284, 1.0534, 1.32577, 1.68896, 2.1899, 2.9786" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0374845, 0.231882, 0.367245, 0.591113, 0.965958, 1.5907, 2.63194", \
            "0.0412854, 0.231889, 0.367252, 0.591118, 0.965963, 1.5907, 2.63194", \
            "0.0530697, 0.231895, 0.367251, 0.591118, 0.965961, 1.5907, 2.63194", \
            "0.0767381, 0.240026, 0.368412, 0.591118, 0.965963, 1.5907, 2.63193", \
            "0.119562, 0.283882, 0.394753, 0.599062, 0.965962, 1.5907, 2.63194", \
            "0.189113, 0.39345, 0.498264, 0.66982, 0.996813, 1.59304, 2.63194", \
            "0.294724, 0.582748, 0.709448, 0.890439, 1.17025, 1.68766, 2.65178" \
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
            "0.00387942, 0.00405697, 0.00407056, 0.00407927, 0.00408554, 0.00408598, 0.00408773", \
            "0.00368994, 0.00394924, 0.00399674, 0.00403165, 0.00405752, 0.00407196, 0.0040817", \
            "0.00370293, 0.00389032, 0.00394832, 0.00399783, 0.00403349, 0.00405694, 0.00407368", \
            "0.00383761, 0.00385198, 0.00390127, 0.00395418, 0.00400045, 0.00403489, 0.00405863", \
            "0.00424134, 0.00395489, 0.00394278, 0.00395699, 0.00398636, 0.0040188, 0.00404554", \
            "0.00522623, 0.0044503, 0.0043007, 0.00418871, 0.00412118, 0.00409162, 0.00408336", \
            "0.0074507, 0.00588064, 0.00547984, 0.00510365, 0.00477981, 0.00453326, 0.004366" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000698479, 0.000843728, 0.000855657, 0.000863239, 0.000867942, 0.000870594, 0.000871759", \
            "0.000521602, 0.000743511, 0.000785493, 0.00081671, 0.000838527, 0.000852652, 0.00086082", \
            "0.000537863, 0.000689586, 0.000739946, 0.000782324, 0.000814455, 0.000836492, 0.000850146", \
            "0.000679427, 0.000667344, 0.000704573, 0.000746755, 0.000785425, 0.000815359, 0.000835769", \
            "0.00109254, 0.000796317, 0.000770675, 0.000769754, 0.00078606, 0.000808012, 0.000827558", \
            "0.0020898, 0.00133616, 0.00117384, 0.00104319, 0.000954254, 0.000904622, 0.000881203", \
            "0.00432575, 0.0028439, 0.0024384, 0.00204367, 0.00169082, 0.0014104, 0.00120986" \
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
            "0.00485285, 0.0049553, 0.00497321, 0.00498965, 0.00500666, 0.00501917, 0.00503403", \
            "0.00471995, 0.00488368, 0.00491929, 0.00494993, 0.00497864, 0.00500015, 0.00502001", \
            "0.00473557, 0.00485706, 0.00489637, 0.00493451, 0.00496662, 0.00499213, 0.00501599", \
            "0.00486112, 0.00485672, 0.00488633, 0.00492127, 0.00495457, 0.00498509, 0.00500995", \
            "0.00524297, 0.00499174, 0.00496825, 0.00496488, 0.00497649, 0.00499501, 0.00501487", \
            "0.00617416, 0.00550807, 0.00535868, 0.00523832, 0.00515433, 0.00510584, 0.0050827", \
            "0.00825006, 0.00695784, 0.00656806, 0.00619179, 0.005859, 0.00559651, 0.00540837" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000576208, 0.000658619, 0.000665545, 0.000669904, 0.000672553, 0.000673933, 0.000674321", \
            "0.000433277, 0.000592713, 0.000619839, 0.000639781, 0.000653678, 0.000662581, 0.000667444", \
            "0.000403023, 0.000548291, 0.000584397, 0.00061376, 0.000635628, 0.000650395, 0.00065924", \
            "0.000427104, 0.000508696, 0.000544766, 0.000580116, 0.000610247, 0.000632607, 0.000647323", \
            "0.000638791, 0.000548508, 0.000555018, 0.00057265, 0.000596226, 0.000618809, 0.000636415", \
            "0.00138651, 0.000879427, 0.000792413, 0.000728007, 0.00068859, 0.000670182, 0.000664076", \
            "0.00330178, 0.00203321, 0.00172505, 0.0014431, 0.00120319, 0.00101887, 0.000889572" \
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
      capacitance : 0.00910242;
      rise_capacitance : 0.0091042;
      fall_capacitance : 0.00910064;
    }
    pin (PB) {
      direction : inout;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      related_bias_pin : "VBP VBN";
      capacitance : 0.000342016;
    }
    pin (NT) {
      direction : inout;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      related_bias_pin : "VBP VBN";
      capacitance : 0.000354121;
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
      capacitance : 0.00902029;
      rise_capacitance : 0.00902211;
      fall_capacitance : 0.00901847;
    }
    pin (PT) {
      direction : inout;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      related_bias_pin : "VBP VBN";
      capacitance : 0.00856048;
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
      capacitance : 0.00511246;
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
