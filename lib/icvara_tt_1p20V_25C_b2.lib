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
}
