/* icvara_tt_1p20V_25C_b0.lib : written by icvara.characterise from ngspice runs */

library (icvara_tt_1p20V_25C_b0) {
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
  voltage_map (VBP, 1.2);
  voltage_map (VBN, 0);
  operating_conditions (icvara_tt_1p20V_25C_b0) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : icvara_tt_1p20V_25C_b0;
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
    cell_leakage_power : 57.9978;
    leakage_power () {
      value : 37.4812;
      when : "!A";
    }
    leakage_power () {
      value : 78.5144;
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
      capacitance : 0.00313253;
      rise_capacitance : 0.00313208;
      fall_capacitance : 0.00313298;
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
            "0.0192411, 0.0820543, 0.125101, 0.196182, 0.31512, 0.5133, 0.843567", \
            "0.0398803, 0.115515, 0.158665, 0.22987, 0.348917, 0.547174, 0.877494", \
            "0.0504974, 0.149188, 0.19232, 0.263512, 0.382578, 0.580869, 0.911217", \
            "0.0639967, 0.20613, 0.259463, 0.331359, 0.45038, 0.648644, 0.978994", \
            "0.0799347, 0.283904, 0.362916, 0.461031, 0.586644, 0.784842, 1.11507", \
            "0.0966863, 0.38383, 0.500439, 0.646799, 0.829978, 1.05729, 1.38762", \
            "0.110294, 0.506772, 0.674175, 0.889233, 1.16284, 1.50323, 1.92424" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0118656, 0.101031, 0.163369, 0.266474, 0.439113, 0.726845, 1.2064", \
            "0.0293257, 0.102032, 0.163391, 0.266479, 0.439121, 0.726844, 1.20639", \
            "0.0419068, 0.1127, 0.166749, 0.266485, 0.439122, 0.726847, 1.20639", \
            "0.0616454, 0.149809, 0.19255, 0.277607, 0.43961, 0.726844, 1.20639", \
            "0.0928641, 0.222095, 0.270483, 0.338281, 0.472425, 0.732227, 1.20639", \
            "0.143822, 0.333136, 0.404886, 0.493967, 0.609868, 0.818725, 1.23224", \
            "0.230925, 0.501175, 0.609115, 0.743195, 0.909863, 1.11988, 1.44478" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0178187, 0.0677967, 0.102044, 0.158609, 0.253275, 0.411018, 0.673905", \
            "0.0390816, 0.10307, 0.13739, 0.19403, 0.288759, 0.446546, 0.709462", \
            "0.0509841, 0.138191, 0.172764, 0.229366, 0.324085, 0.481879, 0.744803", \
            "0.0672335, 0.194586, 0.241341, 0.300659, 0.395235, 0.552947, 0.815829", \
            "0.0886405, 0.274615, 0.344679, 0.43098, 0.538497, 0.695839, 0.95846", \
            "0.116176, 0.383128, 0.488119, 0.618439, 0.78008, 0.97914, 1.24448", \
            "0.151071, 0.526493, 0.680319, 0.875095, 1.11979, 1.42115, 1.79087" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0090465, 0.0750353, 0.121337, 0.19791, 0.32613, 0.53983, 0.895996", \
            "0.0252812, 0.0769207, 0.121362, 0.19792, 0.326136, 0.539836, 0.895988", \
            "0.0373247, 0.0890249, 0.126613, 0.198182, 0.326138, 0.539836, 0.895989", \
            "0.0566826, 0.126526, 0.155106, 0.213256, 0.328487, 0.539835, 0.895988", \
            "0.0878456, 0.19328, 0.230803, 0.278875, 0.368407, 0.551147, 0.895988", \
            "0.139049, 0.298836, 0.355886, 0.425476, 0.513447, 0.650177, 0.936791", \
            "0.226675, 0.463474, 0.551937, 0.659366, 0.790459, 0.952478, 1.17158" \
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
            "0.00387967, 0.00421692, 0.00424868, 0.00426993, 0.00428373, 0.00428957, 0.0042953", \
            "0.00388409, 0.00403152, 0.00410008, 0.00416052, 0.00420972, 0.00424256, 0.00426429", \
            "0.00407758, 0.00401241, 0.00405798, 0.00411642, 0.00417172, 0.00421356, 0.00424629", \
            "0.0045768, 0.0041508, 0.00412137, 0.00412691, 0.00415571, 0.00419355, 0.00422828", \
            "0.00574443, 0.00472168, 0.00453705, 0.00439559, 0.00430769, 0.00426953, 0.00426226", \
            "0.00830299, 0.00632394, 0.00585531, 0.00541765, 0.00504065, 0.00475449, 0.00456222", \
            "0.0136986, 0.0102938, 0.00932243, 0.00833467, 0.00737457, 0.00651241, 0.00580314" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000618856, -0.000300385, -0.000275688, -0.000259497, -0.000249435, -0.000243301, -0.000239568", \
            "-0.000672916, -0.000456972, -0.000391426, -0.000339239, -0.000301397, -0.000275984, -0.000259431", \
            "-0.000497446, -0.000494414, -0.000437819, -0.000381198, -0.000333735, -0.000298821, -0.000274871", \
            "-1.44533e-05, -0.000390979, -0.000397788, -0.000377612, -0.000344769, -0.000312267, -0.000286116", \
            "0.00113714, 0.000129316, -3.26603e-05, -0.000145959, -0.000210133, -0.000237667, -0.000245265", \
            "0.00368261, 0.00166479, 0.00120856, 0.000797151, 0.000457465, 0.000207635, 3.99876e-05", \
            "0.00906816, 0.00555561, 0.00456732, 0.00358511, 0.00265624, 0.00184612, 0.0011965" \
          );
        }
      }
    }
  }
  cell (icvara_inv_2) {
    area : 10.8864;
    cell_leakage_power : 115.996;
    leakage_power () {
      value : 74.9625;
      when : "!A";
    }
    leakage_power () {
      value : 157.029;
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
      capacitance : 0.00608526;
      rise_capacitance : 0.0060843;
      fall_capacitance : 0.00608622;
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
            "0.0180769, 0.0498851, 0.0715235, 0.107151, 0.166682, 0.265813, 0.430972", \
            "0.0371707, 0.0833095, 0.104982, 0.140694, 0.200342, 0.299582, 0.464828", \
            "0.0467622, 0.111842, 0.138325, 0.174359, 0.233989, 0.333242, 0.498514", \
            "0.058895, 0.15174, 0.190367, 0.239028, 0.30185, 0.401065, 0.566304", \
            "0.0730003, 0.203907, 0.260622, 0.332697, 0.4237, 0.537276, 0.702552", \
            "0.0873589, 0.268623, 0.349988, 0.455652, 0.591092, 0.760482, 0.970729", \
            "0.0979185, 0.34508, 0.45894, 0.609472, 0.806876, 1.05878, 1.37385" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0106339, 0.0548059, 0.0859756, 0.137523, 0.223843, 0.36771, 0.607486", \
            "0.0276723, 0.0611506, 0.0880367, 0.137546, 0.22386, 0.367717, 0.607491", \
            "0.0396467, 0.0795665, 0.101038, 0.143508, 0.224214, 0.367716, 0.60749", \
            "0.0583809, 0.116253, 0.139982, 0.173766, 0.2409, 0.370628, 0.60749", \
            "0.0882386, 0.173294, 0.208039, 0.251904, 0.309601, 0.414098, 0.620747", \
            "0.137382, 0.259757, 0.311953, 0.377619, 0.460052, 0.564638, 0.727108", \
            "0.222359, 0.393636, 0.469776, 0.567874, 0.692447, 0.846713, 1.0392" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0168743, 0.0422157, 0.0594176, 0.0877574, 0.135129, 0.214026, 0.345485", \
            "0.0366634, 0.0772871, 0.0946847, 0.123086, 0.17053, 0.249495, 0.381003", \
            "0.0476046, 0.10553, 0.128725, 0.158491, 0.205882, 0.284827, 0.416336", \
            "0.0624997, 0.146491, 0.180697, 0.223472, 0.277247, 0.356026, 0.487432", \
            "0.0820897, 0.202882, 0.253843, 0.317952, 0.398217, 0.497653, 0.630454", \
            "0.107221, 0.2778, 0.352382, 0.447947, 0.568989, 0.718907, 0.903508", \
            "0.139033, 0.37553, 0.482105, 0.621129, 0.800824, 1.02705, 1.30692" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00817529, 0.0407043, 0.0638533, 0.102141, 0.166247, 0.273098, 0.451181", \
            "0.0241283, 0.0483186, 0.0669894, 0.102426, 0.166268, 0.273103, 0.451188", \
            "0.0355387, 0.0669292, 0.0812216, 0.110286, 0.167664, 0.273109, 0.451186", \
            "0.0539211, 0.100656, 0.118999, 0.142936, 0.187798, 0.279067, 0.451189", \
            "0.0837719, 0.154674, 0.182265, 0.21651, 0.260273, 0.328708, 0.471986", \
            "0.133163, 0.239126, 0.281792, 0.334345, 0.399151, 0.479817, 0.589376", \
            "0.218581, 0.372549, 0.437272, 0.518415, 0.61896, 0.74108, 0.89066" \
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
            "0.00764858, 0.00822654, 0.00832247, 0.00839165, 0.00844146, 0.00846714, 0.0084866", \
            "0.00771455, 0.00783043, 0.00794516, 0.00807664, 0.00820545, 0.00830613, 0.00837959", \
            "0.00812629, 0.00790952, 0.00793345, 0.00800963, 0.00811644, 0.00822412, 0.00831958", \
            "0.0091613, 0.0084103, 0.00827463, 0.00819061, 0.00817342, 0.0082141, 0.00828256", \
            "0.0115496, 0.00994086, 0.00952299, 0.00913558, 0.00881538, 0.00859806, 0.00848452", \
            "0.0167341, 0.0138157, 0.0129125, 0.0119815, 0.0110733, 0.010266, 0.00962244", \
            "0.0276032, 0.0228862, 0.0211705, 0.0192873, 0.0173091, 0.0153538, 0.0135443" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000868668, -0.000295894, -0.000217742, -0.000163118, -0.000126129, -0.000102989, -8.88143e-05", \
            "-0.000915253, -0.000679221, -0.000546616, -0.000415351, -0.000303969, -0.000220879, -0.000163787", \
            "-0.000536886, -0.000665768, -0.000601117, -0.000500577, -0.000388741, -0.000289606, -0.000213684", \
            "0.000468892, -0.000235264, -0.000335507, -0.000375538, -0.000355952, -0.000300341, -0.000236949", \
            "0.00282781, 0.00121298, 0.000816649, 0.000467444, 0.000200444, 3.4522e-05, -4.70844e-05", \
            "0.00798901, 0.00499339, 0.00408236, 0.00316577, 0.0023004, 0.00156083, 0.000993383", \
            "0.0188412, 0.0139735, 0.0122027, 0.0102752, 0.00829038, 0.00637851, 0.00466058" \
          );
        }
      }
    }
  }
}
