/* icvara_tt_1p20V_25C_b2.lib : written by icvara.characterise from ngspice runs */

library (icvara_tt_1p20V_25C_b2) {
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
  voltage_map (VBP, 1.12727);
  voltage_map (VBN, 0.0727273);
  operating_conditions (icvara_tt_1p20V_25C_b2) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : icvara_tt_1p20V_25C_b2;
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
    cell_leakage_power : 73.3062;
    leakage_power () {
      value : 44.4234;
      when : "!A";
    }
    leakage_power () {
      value : 102.189;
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
      capacitance : 0.00313861;
      rise_capacitance : 0.00313817;
      fall_capacitance : 0.00313906;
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
            "0.018883, 0.0801179, 0.122085, 0.191377, 0.307321, 0.500509, 0.822456", \
            "0.0386349, 0.113149, 0.15521, 0.22462, 0.340667, 0.533933, 0.855932", \
            "0.0486709, 0.146387, 0.188438, 0.25783, 0.373892, 0.567184, 0.889211", \
            "0.0613487, 0.201187, 0.254275, 0.324816, 0.440828, 0.634087, 0.956103", \
            "0.076233, 0.275328, 0.353579, 0.451139, 0.575354, 0.768557, 1.09044", \
            "0.0915369, 0.36989, 0.484358, 0.628989, 0.810884, 1.03729, 1.35953", \
            "0.103118, 0.485634, 0.648516, 0.859024, 1.12873, 1.4662, 1.88514" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0117266, 0.0986166, 0.159434, 0.260022, 0.42845, 0.709161, 1.17701", \
            "0.0291312, 0.0998512, 0.15944, 0.260035, 0.428455, 0.709166, 1.17701", \
            "0.0413276, 0.111202, 0.163398, 0.260031, 0.428453, 0.709167, 1.17701", \
            "0.060477, 0.148957, 0.190399, 0.272532, 0.429337, 0.709165, 1.17701", \
            "0.0910071, 0.219745, 0.268556, 0.335283, 0.464796, 0.716095, 1.177", \
            "0.140999, 0.327694, 0.399833, 0.489694, 0.605703, 0.807528, 1.20718", \
            "0.226713, 0.491048, 0.598168, 0.732542, 0.900589, 1.11229, 1.42873" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0175246, 0.0663168, 0.0997484, 0.154964, 0.247369, 0.401344, 0.657948", \
            "0.0380229, 0.101199, 0.134688, 0.189976, 0.28244, 0.43646, 0.693092", \
            "0.0494337, 0.135739, 0.169684, 0.224921, 0.31737, 0.471388, 0.728026", \
            "0.0650406, 0.190265, 0.236791, 0.295457, 0.387741, 0.541662, 0.798246", \
            "0.0857744, 0.267189, 0.336538, 0.422312, 0.529436, 0.683006, 0.939295", \
            "0.11266, 0.371239, 0.474245, 0.602946, 0.76338, 0.961571, 1.22224", \
            "0.147173, 0.50901, 0.658596, 0.849151, 1.0902, 1.38883, 1.75658" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00895699, 0.0732617, 0.118446, 0.193173, 0.3183, 0.526847, 0.874423", \
            "0.0251323, 0.0754247, 0.11847, 0.193189, 0.318312, 0.526854, 0.874415", \
            "0.0368427, 0.0881433, 0.124388, 0.19361, 0.318305, 0.526849, 0.874417", \
            "0.055818, 0.125859, 0.15392, 0.209936, 0.321336, 0.526852, 0.874416", \
            "0.086404, 0.191424, 0.229287, 0.277441, 0.363592, 0.540075, 0.874416", \
            "0.136858, 0.294503, 0.351852, 0.422073, 0.510704, 0.64348, 0.919931", \
            "0.223478, 0.455389, 0.543187, 0.650828, 0.783023, 0.946462, 1.16278" \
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
            "0.00389238, 0.00423171, 0.00426476, 0.00428679, 0.00430168, 0.00430749, 0.00431317", \
            "0.00393221, 0.0040504, 0.00411696, 0.00417689, 0.00422667, 0.00425948, 0.00428216", \
            "0.00416552, 0.00404939, 0.00408655, 0.00413968, 0.00419167, 0.00423348, 0.00426516", \
            "0.00475078, 0.00423928, 0.00418954, 0.00417797, 0.00419466, 0.00422446, 0.00425314", \
            "0.00609789, 0.00493956, 0.00471462, 0.00453325, 0.00440963, 0.00434244, 0.00431512", \
            "0.00901867, 0.00684531, 0.00630447, 0.0057879, 0.00533059, 0.0049694, 0.00471608", \
            "0.0151389, 0.01149, 0.0104003, 0.00927361, 0.0081585, 0.0071343, 0.00627198" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000622034, -0.000299637, -0.000273839, -0.000256929, -0.000246304, -0.000239855, -0.00023593", \
            "-0.00064394, -0.000453761, -0.000389219, -0.000337031, -0.000298812, -0.000272995, -0.000256159", \
            "-0.0004298, -0.000475992, -0.000425889, -0.000373171, -0.000327783, -0.000293893, -0.000270478", \
            "0.000138685, -0.000325889, -0.000350992, -0.000345423, -0.000323033, -0.000297377, -0.000275562", \
            "0.00147015, 0.000316352, 0.000114941, -3.55805e-05, -0.000131718, -0.000183888, -0.000209103", \
            "0.00437931, 0.0021457, 0.00161388, 0.00112407, 0.00070788, 0.000390148, 0.000167437", \
            "0.0104917, 0.00670689, 0.00558696, 0.00445611, 0.00336966, 0.00240376, 0.00161171" \
          );
        }
      }
    }
  }
  cell (icvara_inv_2) {
    area : 10.8864;
    cell_leakage_power : 146.613;
    leakage_power () {
      value : 88.8468;
      when : "!A";
    }
    leakage_power () {
      value : 204.379;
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
      capacitance : 0.00609742;
      rise_capacitance : 0.00609645;
      fall_capacitance : 0.00609839;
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
            "0.0177546, 0.0487538, 0.0698515, 0.104586, 0.16262, 0.259256, 0.420256", \
            "0.0359429, 0.0817593, 0.102875, 0.137688, 0.195834, 0.292576, 0.45366", \
            "0.0450451, 0.109211, 0.13557, 0.170928, 0.229055, 0.325799, 0.486905", \
            "0.0564233, 0.147258, 0.185529, 0.23392, 0.296049, 0.392763, 0.553825", \
            "0.0695569, 0.196643, 0.252364, 0.323611, 0.413985, 0.527119, 0.688347", \
            "0.0825872, 0.257619, 0.336825, 0.440302, 0.573845, 0.741797, 0.951018", \
            "0.0912619, 0.329096, 0.43925, 0.585463, 0.778243, 1.02594, 1.33775" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0105401, 0.0535176, 0.0839283, 0.13422, 0.218432, 0.358788, 0.592715", \
            "0.0275266, 0.0604669, 0.0863518, 0.134239, 0.21845, 0.358795, 0.592721", \
            "0.0391056, 0.0792381, 0.0999488, 0.140947, 0.219048, 0.358792, 0.59272", \
            "0.0572895, 0.11516, 0.139049, 0.172292, 0.237054, 0.362516, 0.592719", \
            "0.0864802, 0.170614, 0.205588, 0.249831, 0.307547, 0.408478, 0.608184", \
            "0.134735, 0.254651, 0.306505, 0.372357, 0.455484, 0.560884, 0.719077", \
            "0.218432, 0.38524, 0.460071, 0.557114, 0.681541, 0.836867, 1.03103" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0166052, 0.0413427, 0.0581372, 0.0858027, 0.132044, 0.209058, 0.337376", \
            "0.0356086, 0.0759006, 0.0930211, 0.120734, 0.16704, 0.244117, 0.372482", \
            "0.0461283, 0.103213, 0.1263, 0.15576, 0.202003, 0.27905, 0.407412", \
            "0.0604827, 0.142604, 0.176477, 0.218994, 0.272585, 0.34948, 0.477719", \
            "0.0794894, 0.196676, 0.246709, 0.310045, 0.38972, 0.488726, 0.619206", \
            "0.104074, 0.268646, 0.341218, 0.434752, 0.554024, 0.702594, 0.886218", \
            "0.135666, 0.362944, 0.465987, 0.600949, 0.776341, 0.998655, 1.27547" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00812813, 0.0397572, 0.0623498, 0.0997133, 0.162274, 0.266547, 0.440336", \
            "0.0238521, 0.0478257, 0.0658303, 0.100147, 0.162294, 0.266558, 0.440344", \
            "0.0350252, 0.0666058, 0.0806149, 0.108609, 0.164082, 0.266561, 0.440343", \
            "0.0531139, 0.0997992, 0.11829, 0.14222, 0.185383, 0.273516, 0.440345", \
            "0.082422, 0.152553, 0.180323, 0.214864, 0.258937, 0.325367, 0.463537", \
            "0.131156, 0.235071, 0.277458, 0.330146, 0.395495, 0.47685, 0.584987", \
            "0.215629, 0.365875, 0.429523, 0.50982, 0.61023, 0.733177, 0.884146" \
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
            "0.0076873, 0.00826371, 0.00836263, 0.00843459, 0.00848636, 0.00851298, 0.00853334", \
            "0.00782533, 0.0078918, 0.00799722, 0.00812358, 0.00825035, 0.00835096, 0.00842532", \
            "0.00831891, 0.00802379, 0.0080262, 0.00808457, 0.00817834, 0.00827795, 0.00837031", \
            "0.00952808, 0.00865336, 0.00847758, 0.00835354, 0.00829931, 0.00830993, 0.00835929", \
            "0.0122765, 0.0104852, 0.00999704, 0.0095315, 0.00913027, 0.00883688, 0.00866124", \
            "0.0181854, 0.0150296, 0.0140119, 0.0129444, 0.0118822, 0.0109138, 0.0101152", \
            "0.0305033, 0.0255228, 0.0236443, 0.0215442, 0.019302, 0.0170456, 0.014916" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000884752, -0.000309398, -0.000228326, -0.000171351, -0.000132757, -0.000108352, -9.34535e-05", \
            "-0.00086592, -0.000675624, -0.000549617, -0.000421453, -0.000310722, -0.000227143, -0.000169301", \
            "-0.000407135, -0.00061514, -0.000569414, -0.00048357, -0.000381339, -0.000287563, -0.000214389", \
            "0.000772088, -6.33126e-05, -0.000202722, -0.000280452, -0.000293012, -0.000261275, -0.000213983", \
            "0.00349221, 0.00167574, 0.00120642, 0.000779648, 0.000435801, 0.000201589, 6.54118e-05", \
            "0.00938081, 0.00611961, 0.00508185, 0.00402026, 0.00299891, 0.0021036, 0.00139319", \
            "0.0216855, 0.0165251, 0.0145721, 0.0124021, 0.0101293, 0.00790658, 0.00587381" \
          );
        }
      }
    }
  }
  cell (icvara_nand2_1) {
    area : 10.8864;
    cell_leakage_power : 89.2413;
    leakage_power () {
      value : 42.8684;
      when : "!A&!B";
    }
    leakage_power () {
      value : 68.1774;
      when : "!A&B";
    }
    leakage_power () {
      value : 41.5403;
      when : "A&!B";
    }
    leakage_power () {
      value : 204.379;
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
      capacitance : 0.0031782;
      rise_capacitance : 0.00317767;
      fall_capacitance : 0.00317872;
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      related_bias_pin : "VBP VBN";
      max_transition : 2.5074;
      capacitance : 0.00321872;
      rise_capacitance : 0.00324408;
      fall_capacitance : 0.00319336;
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
            "0.022714, 0.0838772, 0.125829, 0.195112, 0.31105, 0.504234, 0.826178", \
            "0.0462804, 0.116895, 0.158985, 0.228401, 0.344442, 0.537697, 0.859688", \
            "0.0589313, 0.150025, 0.192148, 0.26159, 0.377667, 0.570956, 0.892976", \
            "0.0749584, 0.20611, 0.258162, 0.328464, 0.44455, 0.637843, 0.959867", \
            "0.0934045, 0.281905, 0.35879, 0.455266, 0.578888, 0.772202, 1.09415", \
            "0.111328, 0.377814, 0.490777, 0.634163, 0.815056, 1.04065, 1.36301", \
            "0.121521, 0.492395, 0.654286, 0.863987, 1.133, 1.46989, 1.88832" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.016213, 0.103539, 0.164354, 0.264943, 0.433371, 0.714083, 1.18193", \
            "0.0337009, 0.104439, 0.164376, 0.264959, 0.433381, 0.714071, 1.18193", \
            "0.0482346, 0.114952, 0.167786, 0.26496, 0.43338, 0.714072, 1.18193", \
            "0.0710705, 0.151997, 0.193886, 0.276685, 0.434099, 0.714075, 1.18193", \
            "0.107008, 0.224831, 0.272256, 0.338673, 0.468779, 0.720661, 1.18193", \
            "0.16473, 0.337037, 0.406675, 0.494549, 0.609285, 0.811414, 1.2116", \
            "0.260608, 0.508617, 0.611994, 0.742754, 0.907697, 1.11708, 1.4329" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0297935, 0.119575, 0.181286, 0.283211, 0.453786, 0.738018, 1.2117", \
            "0.0551577, 0.149611, 0.211487, 0.313578, 0.484287, 0.768616, 1.24236", \
            "0.0710531, 0.180245, 0.241978, 0.344026, 0.514745, 0.799102, 1.27288", \
            "0.0934054, 0.240407, 0.304173, 0.405808, 0.576294, 0.860541, 1.33427", \
            "0.124537, 0.329466, 0.417274, 0.531403, 0.700924, 0.984488, 1.4578", \
            "0.167851, 0.450784, 0.575389, 0.737194, 0.94783, 1.23479, 1.70642", \
            "0.228891, 0.615279, 0.789156, 1.0185, 1.31902, 1.7061, 2.20915" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0222385, 0.140162, 0.222275, 0.358074, 0.585457, 0.96443, 1.59605", \
            "0.0364919, 0.140183, 0.222292, 0.358084, 0.585462, 0.964435, 1.59605", \
            "0.0505911, 0.144924, 0.222491, 0.358081, 0.585464, 0.964434, 1.59605", \
            "0.0730732, 0.172158, 0.237387, 0.360753, 0.585464, 0.964434, 1.59605", \
            "0.108515, 0.242452, 0.301019, 0.401333, 0.59831, 0.964433, 1.59605", \
            "0.165732, 0.354444, 0.434577, 0.540107, 0.699002, 1.00974, 1.59925", \
            "0.261296, 0.525524, 0.639816, 0.787893, 0.981667, 1.2462, 1.73276" \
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
            "0.0249177, 0.0859515, 0.127919, 0.197221, 0.313178, 0.506378, 0.828335", \
            "0.0511913, 0.119238, 0.161271, 0.230628, 0.346633, 0.539868, 0.861846", \
            "0.0663276, 0.152528, 0.194578, 0.263939, 0.379946, 0.573185, 0.895168", \
            "0.0859729, 0.209975, 0.260986, 0.330992, 0.446974, 0.640174, 0.962131", \
            "0.109762, 0.288176, 0.36343, 0.458609, 0.58151, 0.774699, 1.09653", \
            "0.136096, 0.38797, 0.498425, 0.639729, 0.819003, 1.04341, 1.36559", \
            "0.160585, 0.509611, 0.667396, 0.873602, 1.13981, 1.47462, 1.89156" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0188416, 0.10634, 0.167213, 0.267856, 0.436343, 0.717116, 1.18503", \
            "0.0349877, 0.107127, 0.167232, 0.267865, 0.43635, 0.717119, 1.18503", \
            "0.0498589, 0.117166, 0.170448, 0.26787, 0.43635, 0.717117, 1.18503", \
            "0.0731819, 0.153262, 0.195924, 0.279277, 0.437025, 0.71712, 1.18503", \
            "0.108947, 0.226268, 0.273581, 0.34048, 0.471252, 0.723581, 1.18503", \
            "0.164444, 0.338419, 0.408048, 0.495889, 0.610774, 0.813751, 1.21446", \
            "0.253823, 0.507732, 0.612147, 0.743509, 0.908782, 1.11834, 1.43499" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0329823, 0.122227, 0.183885, 0.285775, 0.456327, 0.740545, 1.21422", \
            "0.0576122, 0.150487, 0.21233, 0.314372, 0.48504, 0.769338, 1.24306", \
            "0.0737395, 0.178162, 0.240105, 0.342248, 0.513003, 0.797367, 1.27114", \
            "0.0960202, 0.231318, 0.295948, 0.398271, 0.569156, 0.853622, 1.32747", \
            "0.126564, 0.314024, 0.396372, 0.510102, 0.681804, 0.966457, 1.44041", \
            "0.170511, 0.432912, 0.546135, 0.695639, 0.899948, 1.19198, 1.66628", \
            "0.232643, 0.598646, 0.758358, 0.966884, 1.24182, 1.60892, 2.11759" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.022238, 0.140163, 0.222275, 0.358073, 0.585457, 0.96443, 1.59605", \
            "0.0306948, 0.140173, 0.222292, 0.358085, 0.58546, 0.964435, 1.59605", \
            "0.0420048, 0.143572, 0.222561, 0.358085, 0.585461, 0.964435, 1.59605", \
            "0.0628856, 0.163036, 0.23345, 0.360535, 0.585464, 0.964433, 1.59605", \
            "0.0977386, 0.216178, 0.280564, 0.390469, 0.596152, 0.964535, 1.59605", \
            "0.151512, 0.309508, 0.384296, 0.494218, 0.670981, 1.00045, 1.60034", \
            "0.236902, 0.460134, 0.558426, 0.692291, 0.884863, 1.17769, 1.70215" \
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
            "0.00476327, 0.00507361, 0.00510186, 0.00512089, 0.00513368, 0.00513849, 0.00514317", \
            "0.00465313, 0.0048894, 0.00496426, 0.00502509, 0.00507167, 0.00510248, 0.00512216", \
            "0.00482233, 0.00485099, 0.00491435, 0.00498148, 0.00503767, 0.00507848, 0.00510816", \
            "0.00531551, 0.00496898, 0.00496174, 0.00498617, 0.00502566, 0.00506446, 0.00509614", \
            "0.00651196, 0.00556086, 0.00538312, 0.00525515, 0.00518163, 0.00515044, 0.00514312", \
            "0.00917767, 0.00729031, 0.00680097, 0.0063453, 0.00595959, 0.0056714, 0.00547608", \
            "0.0148484, 0.0116107, 0.0105861, 0.00952861, 0.0084985, 0.0075793, 0.00682998" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000574254, 0.000825455, 0.00085001, 0.000865891, 0.000876075, 0.000882421, 0.000886284", \
            "0.000457933, 0.000667439, 0.000731095, 0.000783178, 0.000821756, 0.000848347, 0.000865489", \
            "0.000611273, 0.000632396, 0.000685934, 0.000741206, 0.000788795, 0.000824797, 0.000849446", \
            "0.00107442, 0.00074946, 0.000736844, 0.000751571, 0.0007811, 0.000812661, 0.000838543", \
            "0.00221884, 0.00131623, 0.00114343, 0.00101531, 0.000937176, 0.000899943, 0.000886267", \
            "0.00481913, 0.00297106, 0.00250171, 0.00206143, 0.00168553, 0.00140151, 0.00120733", \
            "0.010421, 0.00712381, 0.00613317, 0.00511506, 0.00412025, 0.0032292, 0.00250094" \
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
            "0.00605318, 0.00621941, 0.00624397, 0.00626551, 0.0062857, 0.00629952, 0.00631622", \
            "0.00598597, 0.00611661, 0.00616307, 0.0062045, 0.0062427, 0.00627052, 0.00629522", \
            "0.00614456, 0.0061258, 0.00615766, 0.006197, 0.00623369, 0.00626351, 0.00629121", \
            "0.0066175, 0.00628839, 0.00625805, 0.00625279, 0.00626268, 0.0062805, 0.0063002", \
            "0.00776999, 0.00691627, 0.00672883, 0.00657967, 0.00647666, 0.00641548, 0.00638318", \
            "0.0103173, 0.00869323, 0.00820159, 0.00773172, 0.00732161, 0.00700043, 0.00677114", \
            "0.0156822, 0.0130835, 0.0120935, 0.0110226, 0.00995853, 0.00899835, 0.00820505" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000453309, 0.000605156, 0.000620249, 0.000629853, 0.000636027, 0.000639869, 0.000642195", \
            "0.00028696, 0.000487264, 0.000533821, 0.000570768, 0.000597645, 0.000616071, 0.000627843", \
            "0.000307961, 0.000435638, 0.000485113, 0.00053097, 0.000568247, 0.000595623, 0.000613994", \
            "0.000545518, 0.000465335, 0.000484303, 0.000514718, 0.000548482, 0.000578505, 0.000601151", \
            "0.00142636, 0.000821837, 0.000731835, 0.000671145, 0.000639161, 0.000628416, 0.000628103", \
            "0.00374062, 0.00212573, 0.0017677, 0.00145061, 0.00119028, 0.000997272, 0.000865583", \
            "0.00885709, 0.00576093, 0.00486825, 0.00399104, 0.0031729, 0.00246575, 0.00189951" \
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
      capacitance : 0.00953154;
      rise_capacitance : 0.00953317;
      fall_capacitance : 0.00952992;
    }
    pin (PB) {
      direction : inout;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      related_bias_pin : "VBP VBN";
      capacitance : 0.000339082;
    }
    pin (NT) {
      direction : inout;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      related_bias_pin : "VBP VBN";
      capacitance : 0.000351187;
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
      capacitance : 0.00944358;
      rise_capacitance : 0.00944542;
      fall_capacitance : 0.00944175;
    }
    pin (PT) {
      direction : inout;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      related_bias_pin : "VBP VBN";
      capacitance : 0.00819487;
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
      capacitance : 0.00499935;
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
      capacitance : 0.00422961;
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
