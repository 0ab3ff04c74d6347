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
  cell (icvara_nand2_1) {
    area : 10.8864;
    cell_leakage_power : 73.6585;
    leakage_power () {
      value : 41.1213;
      when : "!A&!B";
    }
    leakage_power () {
      value : 61.2113;
      when : "!A&B";
    }
    leakage_power () {
      value : 35.2723;
      when : "A&!B";
    }
    leakage_power () {
      value : 157.029;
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
      capacitance : 0.00317211;
      rise_capacitance : 0.00317158;
      fall_capacitance : 0.00317264;
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      related_bias_pin : "VBP VBN";
      max_transition : 2.5074;
      capacitance : 0.00321232;
      rise_capacitance : 0.00323889;
      fall_capacitance : 0.00318574;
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
            "0.0231561, 0.085886, 0.128918, 0.199989, 0.318922, 0.517098, 0.847362", \
            "0.0476083, 0.119341, 0.162518, 0.233727, 0.352766, 0.551012, 0.881324", \
            "0.0610338, 0.152911, 0.196115, 0.267351, 0.38643, 0.584717, 0.915057", \
            "0.0781108, 0.211105, 0.263372, 0.335102, 0.454189, 0.652481, 0.982837", \
            "0.0981147, 0.290677, 0.368244, 0.465219, 0.59029, 0.788588, 1.11887", \
            "0.118345, 0.392377, 0.507275, 0.652236, 0.834303, 1.06075, 1.39124", \
            "0.132113, 0.515177, 0.681193, 0.895078, 1.1677, 1.50729, 1.92762" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0165401, 0.106046, 0.168383, 0.271488, 0.444128, 0.731861, 1.21141", \
            "0.0339068, 0.106699, 0.168399, 0.271503, 0.444134, 0.73185, 1.2114", \
            "0.0487563, 0.116549, 0.171248, 0.271498, 0.444137, 0.731848, 1.2114", \
            "0.0721468, 0.152741, 0.196128, 0.281901, 0.444502, 0.731851, 1.21141", \
            "0.10883, 0.226948, 0.274038, 0.341699, 0.476493, 0.736932, 1.2114", \
            "0.167627, 0.341972, 0.411297, 0.498511, 0.613357, 0.822657, 1.23677", \
            "0.265024, 0.517795, 0.621951, 0.752517, 0.916307, 1.12424, 1.44885" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.030444, 0.122763, 0.186227, 0.291055, 0.466493, 0.758831, 1.24602", \
            "0.0564276, 0.153149, 0.216795, 0.321796, 0.497372, 0.78981, 1.27707", \
            "0.072897, 0.184085, 0.247612, 0.352592, 0.528192, 0.820664, 1.30795", \
            "0.0958874, 0.245427, 0.31041, 0.41502, 0.590426, 0.882818, 1.37008", \
            "0.127593, 0.33756, 0.426488, 0.54184, 0.716326, 1.00811, 1.49503", \
            "0.171225, 0.463122, 0.590215, 0.75435, 0.967354, 1.2609, 1.74629", \
            "0.231813, 0.632194, 0.811117, 1.04573, 1.3512, 1.74297, 2.25392" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0227426, 0.143951, 0.228346, 0.367924, 0.601635, 0.991152, 1.64035", \
            "0.0367118, 0.143969, 0.228363, 0.367933, 0.60164, 0.991155, 1.64034", \
            "0.0512315, 0.148104, 0.228432, 0.367933, 0.601639, 0.991156, 1.64034", \
            "0.0742535, 0.174345, 0.242122, 0.369963, 0.601637, 0.991154, 1.64034", \
            "0.110376, 0.245223, 0.30416, 0.408279, 0.612596, 0.991156, 1.64034", \
            "0.168439, 0.360069, 0.440242, 0.545868, 0.709219, 1.03177, 1.64219", \
            "0.265142, 0.535395, 0.650925, 0.799373, 0.993109, 1.26129, 1.76638" \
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
            "0.0253971, 0.0880013, 0.131053, 0.202146, 0.321099, 0.519293, 0.849572", \
            "0.0525405, 0.121726, 0.164848, 0.236002, 0.355003, 0.553232, 0.883532", \
            "0.0684826, 0.155451, 0.198586, 0.269746, 0.388756, 0.586991, 0.9173", \
            "0.0892898, 0.214945, 0.266168, 0.337669, 0.456653, 0.654862, 0.985149", \
            "0.114694, 0.296921, 0.37285, 0.468535, 0.592953, 0.79113, 1.12131", \
            "0.14319, 0.402467, 0.514851, 0.657746, 0.838208, 1.06351, 1.39386", \
            "0.17064, 0.531956, 0.693972, 0.904465, 1.17436, 1.51192, 1.93082" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0191934, 0.10888, 0.171273, 0.274433, 0.447132, 0.734927, 1.21454", \
            "0.0350965, 0.10945, 0.171282, 0.274446, 0.447137, 0.734931, 1.21454", \
            "0.0502497, 0.118836, 0.173959, 0.274443, 0.447137, 0.734929, 1.21454", \
            "0.0741914, 0.154041, 0.198228, 0.284535, 0.447481, 0.734931, 1.21454", \
            "0.110879, 0.228314, 0.275317, 0.343565, 0.479023, 0.739901, 1.21454", \
            "0.167599, 0.343422, 0.412675, 0.499836, 0.614923, 0.825052, 1.23968", \
            "0.258576, 0.517485, 0.622481, 0.753478, 0.917489, 1.12553, 1.45103" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0337146, 0.125481, 0.188893, 0.293686, 0.469101, 0.761426, 1.24861", \
            "0.0591712, 0.154316, 0.217914, 0.32286, 0.498389, 0.790792, 1.27803", \
            "0.076136, 0.182498, 0.246204, 0.351256, 0.526875, 0.819346, 1.30663", \
            "0.0995845, 0.237136, 0.303038, 0.408284, 0.584053, 0.876638, 1.364", \
            "0.131172, 0.323127, 0.406769, 0.522339, 0.698678, 0.99149, 1.479", \
            "0.17612, 0.447093, 0.562625, 0.714645, 0.922244, 1.2209, 1.70885", \
            "0.239533, 0.619407, 0.783764, 0.997138, 1.2771, 1.65018, 2.16786" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0227397, 0.14395, 0.228345, 0.367924, 0.601635, 0.991152, 1.64035", \
            "0.0309087, 0.143976, 0.228358, 0.367928, 0.601641, 0.991156, 1.64034", \
            "0.0422253, 0.146912, 0.228485, 0.367929, 0.601641, 0.991156, 1.64034", \
            "0.063273, 0.165524, 0.238503, 0.369851, 0.601641, 0.991156, 1.64034", \
            "0.0988406, 0.218795, 0.284215, 0.398074, 0.610839, 0.991156, 1.64034", \
            "0.153825, 0.313917, 0.389351, 0.500724, 0.682523, 1.02356, 1.64325", \
            "0.240407, 0.468047, 0.567363, 0.702229, 0.896753, 1.19517, 1.73829" \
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
            "0.00470518, 0.00501062, 0.00503788, 0.00505603, 0.00506873, 0.00507257, 0.0050773", \
            "0.00456711, 0.00482502, 0.00490058, 0.00496132, 0.00500772, 0.00503756, 0.00505629", \
            "0.00470106, 0.00477231, 0.00484178, 0.00491242, 0.00497072, 0.00501156, 0.00504229", \
            "0.00511729, 0.0048456, 0.00485587, 0.00489441, 0.00494371, 0.00498855, 0.00502428", \
            "0.00614947, 0.00532118, 0.00518045, 0.00508819, 0.00504569, 0.00503853, 0.00504826", \
            "0.00847986, 0.00677274, 0.00635181, 0.00596985, 0.00565765, 0.00543549, 0.00529422", \
            "0.0134789, 0.0104681, 0.00955703, 0.00863367, 0.00775057, 0.00698141, 0.00637014" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000612732, 0.000859107, 0.000882524, 0.000897538, 0.000907228, 0.000913264, 0.000916944", \
            "0.000472272, 0.000700251, 0.000764335, 0.000816031, 0.000853964, 0.000880094, 0.000896674", \
            "0.000593494, 0.00065261, 0.000711379, 0.000769625, 0.000818599, 0.000855245, 0.000879931", \
            "0.000983795, 0.000728808, 0.000732088, 0.000759472, 0.00079786, 0.000835128, 0.000864224", \
            "0.00196785, 0.0011867, 0.00104871, 0.000953954, 0.000904468, 0.00088903, 0.00089052", \
            "0.00423407, 0.0025784, 0.00217496, 0.00180492, 0.00149863, 0.00127656, 0.0011321", \
            "0.00916324, 0.00612849, 0.00525403, 0.00436679, 0.00351395, 0.00276556, 0.00216844" \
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
            "0.00600621, 0.00617002, 0.00619409, 0.00621544, 0.00623475, 0.00624859, 0.00626534", \
            "0.00591466, 0.00606302, 0.00611099, 0.00615323, 0.00619174, 0.00622059, 0.00624433", \
            "0.00603904, 0.00605792, 0.00609588, 0.00613943, 0.00617874, 0.00621058, 0.00623933", \
            "0.00643542, 0.00617601, 0.00616267, 0.00617152, 0.00619173, 0.00621758, 0.00624232", \
            "0.0074249, 0.00668559, 0.00653536, 0.0064222, 0.00635071, 0.00631356, 0.0063003", \
            "0.0096408, 0.00817545, 0.00775382, 0.00735976, 0.00702567, 0.00677252, 0.00659927", \
            "0.014341, 0.0119283, 0.0110445, 0.0101107, 0.0092016, 0.00839845, 0.00774919" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000464867, 0.000612236, 0.000626522, 0.000635542, 0.000641394, 0.000645038, 0.00064725", \
            "0.000295145, 0.000497707, 0.000543129, 0.000578851, 0.000604679, 0.000622461, 0.000633587", \
            "0.000297323, 0.000440935, 0.000491652, 0.000537763, 0.000574754, 0.000601819, 0.000619686", \
            "0.000471291, 0.000443447, 0.00047144, 0.000508633, 0.000546913, 0.000579786, 0.000603895", \
            "0.00118167, 0.000707173, 0.000645676, 0.000610316, 0.00059911, 0.00060385, 0.000614263", \
            "0.0031516, 0.00175504, 0.00146503, 0.00121455, 0.00101564, 0.000874803, 0.000783972", \
            "0.00759702, 0.00478598, 0.00402007, 0.00328159, 0.00260553, 0.00203351, 0.00158621" \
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
      capacitance : 0.00957571;
      rise_capacitance : 0.00957758;
      fall_capacitance : 0.00957383;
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
      capacitance : 0.00955942;
      rise_capacitance : 0.00956125;
      fall_capacitance : 0.00955758;
    }
    pin (PT) {
      direction : inout;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      related_bias_pin : "VBP VBN";
      capacitance : 0.00822794;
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
      capacitance : 0.00501294;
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
