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
}
