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
      capacitance : 0.00314503;
      rise_capacitance : 0.00314458;
      fall_capacitance : 0.00314548;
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
            "0.0185244, 0.0781746, 0.119061, 0.186564, 0.299513, 0.487706, 0.80133", \
            "0.0373871, 0.110743, 0.151719, 0.21933, 0.332379, 0.52065, 0.834323", \
            "0.0468164, 0.14349, 0.184498, 0.252086, 0.36514, 0.553432, 0.867128", \
            "0.0587609, 0.196069, 0.24887, 0.318169, 0.431165, 0.619406, 0.933082", \
            "0.0726243, 0.26656, 0.343936, 0.440846, 0.563849, 0.75205, 1.06557", \
            "0.08656, 0.355899, 0.468004, 0.610651, 0.791058, 1.01642, 1.33101", \
            "0.0962247, 0.464735, 0.62289, 0.828473, 1.09376, 1.42785, 1.8444" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0116037, 0.0962061, 0.155506, 0.253579, 0.417798, 0.691497, 1.14766", \
            "0.0287651, 0.0977561, 0.155527, 0.253595, 0.417806, 0.691502, 1.14765", \
            "0.0406659, 0.109732, 0.160131, 0.253637, 0.417807, 0.691502, 1.14765", \
            "0.0593803, 0.147976, 0.188301, 0.26756, 0.419198, 0.691501, 1.14765", \
            "0.0892146, 0.217179, 0.266382, 0.332356, 0.457367, 0.700199, 1.14765", \
            "0.138266, 0.321934, 0.394313, 0.48493, 0.601534, 0.796621, 1.18257", \
            "0.222725, 0.480783, 0.586769, 0.721075, 0.890332, 1.10383, 1.41306" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0172311, 0.064837, 0.0974559, 0.151327, 0.241478, 0.391697, 0.642042", \
            "0.0369239, 0.0993012, 0.131973, 0.185906, 0.276114, 0.426374, 0.676747", \
            "0.0478517, 0.133203, 0.166563, 0.220438, 0.310619, 0.460875, 0.711248", \
            "0.0628982, 0.185805, 0.232073, 0.290175, 0.380169, 0.530308, 0.780614", \
            "0.0829543, 0.259616, 0.328156, 0.413332, 0.520027, 0.670021, 0.919991", \
            "0.109174, 0.359308, 0.460162, 0.587043, 0.746106, 0.943315, 1.1997", \
            "0.143256, 0.491627, 0.636875, 0.822941, 1.05995, 1.35546, 1.72099" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00888682, 0.0714951, 0.115566, 0.188452, 0.310498, 0.513908, 0.852923", \
            "0.0249771, 0.0739897, 0.115639, 0.188471, 0.310507, 0.513912, 0.852922", \
            "0.0364461, 0.0873007, 0.12222, 0.189142, 0.310509, 0.513915, 0.852924", \
            "0.0549549, 0.125112, 0.15281, 0.206716, 0.314312, 0.513915, 0.852924", \
            "0.0850479, 0.189427, 0.227608, 0.276047, 0.358953, 0.529232, 0.852933", \
            "0.134821, 0.290054, 0.347555, 0.418348, 0.507689, 0.637059, 0.903491", \
            "0.220556, 0.447461, 0.534368, 0.641887, 0.77497, 0.939854, 1.15438" \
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
            "0.00390729, 0.00424788, 0.00428233, 0.00430525, 0.0043206, 0.00432737, 0.00433297", \
            "0.00398877, 0.00407328, 0.00413692, 0.00419574, 0.0042456, 0.00427936, 0.00430097", \
            "0.00426902, 0.00409497, 0.00412182, 0.00416793, 0.00421559, 0.00425535, 0.00428596", \
            "0.0049546, 0.00434765, 0.0042739, 0.00424142, 0.00424158, 0.00426034, 0.00428295", \
            "0.00650914, 0.00520343, 0.00493207, 0.00470369, 0.00453655, 0.00443531, 0.00438192", \
            "0.00984754, 0.00746867, 0.00684692, 0.00624033, 0.00568849, 0.00523925, 0.00490986", \
            "0.0168034, 0.0129033, 0.011685, 0.0104045, 0.00911338, 0.00790214, 0.00685675" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000624199, -0.000298528, -0.000271573, -0.000253894, -0.000242694, -0.000235893, -0.000231764", \
            "-0.000608093, -0.00044803, -0.000385222, -0.000333522, -0.000295233, -0.000269188, -0.000252215", \
            "-0.000348064, -0.000450934, -0.000409075, -0.000361675, -0.000319401, -0.000287234, -0.000264842", \
            "0.000320525, -0.000243623, -0.000290596, -0.000303041, -0.000294013, -0.000277438, -0.000261594", \
            "0.00186028, 0.000545674, 0.000298327, 0.000103617, -3.13419e-05, -0.000114189, -0.0001619", \
            "0.00518898, 0.00272528, 0.00210715, 0.00152637, 0.00101989, 0.000620433, 0.000330051", \
            "0.0121395, 0.00807457, 0.00681002, 0.0055107, 0.00424228, 0.00309352, 0.00213117" \
          );
        }
      }
    }
  }
  cell (icvara_inv_2) {
    area : 10.8864;
    cell_leakage_power : 193.696;
    leakage_power () {
      value : 109.556;
      when : "!A";
    }
    leakage_power () {
      value : 277.836;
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
      capacitance : 0.00611023;
      rise_capacitance : 0.00610924;
      fall_capacitance : 0.00611122;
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
            "0.0174232, 0.047615, 0.0681723, 0.102013, 0.15855, 0.252689, 0.409527", \
            "0.0347342, 0.0801615, 0.100751, 0.134647, 0.191289, 0.285531, 0.44245", \
            "0.0432868, 0.106469, 0.132704, 0.167446, 0.224058, 0.318293, 0.475229", \
            "0.0539963, 0.142667, 0.180532, 0.228608, 0.290143, 0.384348, 0.541226", \
            "0.0662106, 0.189344, 0.243959, 0.314251, 0.403902, 0.516516, 0.673926", \
            "0.0779806, 0.24672, 0.323668, 0.424768, 0.556156, 0.722445, 0.930477", \
            "0.0848784, 0.313447, 0.419837, 0.561577, 0.749424, 0.992434, 1.30048" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0104618, 0.0522353, 0.0818835, 0.130921, 0.213027, 0.349877, 0.577959", \
            "0.027296, 0.059685, 0.0847204, 0.131036, 0.213043, 0.349884, 0.577965", \
            "0.0384369, 0.078845, 0.0989003, 0.138435, 0.213945, 0.349882, 0.577964", \
            "0.0562254, 0.113928, 0.138014, 0.170818, 0.233317, 0.354542, 0.577962", \
            "0.0848048, 0.167786, 0.202891, 0.247496, 0.305482, 0.403023, 0.59586", \
            "0.132213, 0.249445, 0.300812, 0.36668, 0.450415, 0.556701, 0.711242", \
            "0.214734, 0.376911, 0.450291, 0.546038, 0.669941, 0.826061, 1.02192" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0163375, 0.0404675, 0.0568557, 0.0838496, 0.128965, 0.204102, 0.32929", \
            "0.0345755, 0.0744848, 0.0913264, 0.118352, 0.163531, 0.238723, 0.363958", \
            "0.0446749, 0.100847, 0.123793, 0.15299, 0.198084, 0.273241, 0.398462", \
            "0.0584899, 0.138637, 0.172133, 0.214356, 0.26774, 0.342856, 0.467934", \
            "0.0769102, 0.190436, 0.239466, 0.301927, 0.380932, 0.479454, 0.607803", \
            "0.100954, 0.259545, 0.330046, 0.421419, 0.538717, 0.685758, 0.868276", \
            "0.13227, 0.350471, 0.449983, 0.580818, 0.751708, 0.969741, 1.2431" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00809399, 0.0388154, 0.0608514, 0.0972947, 0.158317, 0.26002, 0.429528", \
            "0.0236364, 0.0474466, 0.0647876, 0.0978754, 0.158329, 0.260034, 0.429531", \
            "0.0345828, 0.0662905, 0.0800663, 0.107005, 0.160566, 0.260027, 0.429537", \
            "0.0522854, 0.0988553, 0.117507, 0.141548, 0.183062, 0.268075, 0.42956", \
            "0.0811611, 0.150383, 0.178226, 0.213047, 0.257461, 0.322166, 0.455314", \
            "0.129251, 0.231071, 0.273071, 0.325733, 0.391534, 0.473594, 0.58079", \
            "0.212921, 0.359483, 0.421981, 0.501255, 0.601215, 0.72471, 0.877004" \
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
            "0.00773058, 0.00830367, 0.00840556, 0.00848049, 0.00853421, 0.00856274, 0.00858395", \
            "0.00795368, 0.00796405, 0.00805795, 0.00817648, 0.0083002, 0.00840072, 0.00847493", \
            "0.0085434, 0.00816034, 0.00813744, 0.00817347, 0.00825118, 0.00834071, 0.00842692", \
            "0.00995486, 0.00894441, 0.00872271, 0.00855044, 0.00845115, 0.00842768, 0.00845089", \
            "0.0131191, 0.0111333, 0.0105664, 0.0100114, 0.0095151, 0.00913262, 0.00887983", \
            "0.0198634, 0.0164621, 0.0153198, 0.0141013, 0.012864, 0.0117085, 0.0107267", \
            "0.0338519, 0.0286042, 0.026556, 0.024223, 0.0216888, 0.0190943, 0.0165955" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000898594, -0.000322246, -0.000238203, -0.000178779, -0.000138597, -0.000112821, -9.70666e-05", \
            "-0.000801584, -0.000664382, -0.000546941, -0.000423489, -0.00031455, -0.000231212, -0.000173057", \
            "-0.000247995, -0.000546299, -0.000523139, -0.000455587, -0.000366053, -0.00027998, -0.000211173", \
            "0.00113324, 0.000151668, -3.32065e-05, -0.000155603, -0.000207334, -0.0002057, -0.000179459", \
            "0.00427093, 0.00223741, 0.00168482, 0.00116821, 0.000733781, 0.000417324, 0.000213807", \
            "0.0109985, 0.00746233, 0.00628482, 0.00505878, 0.00385745, 0.00277945, 0.0018982", \
            "0.0249784, 0.019523, 0.0173795, 0.0149469, 0.0123508, 0.00977108, 0.00737092" \
          );
        }
      }
    }
  }
  cell (icvara_nand2_1) {
    area : 10.8864;
    cell_leakage_power : 113.228;
    leakage_power () {
      value : 45.6014;
      when : "!A&!B";
    }
    leakage_power () {
      value : 78.5605;
      when : "!A&B";
    }
    leakage_power () {
      value : 50.9154;
      when : "A&!B";
    }
    leakage_power () {
      value : 277.836;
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
      capacitance : 0.0031846;
      rise_capacitance : 0.00318408;
      fall_capacitance : 0.00318513;
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      related_bias_pin : "VBP VBN";
      max_transition : 2.5074;
      capacitance : 0.00322534;
      rise_capacitance : 0.00324934;
      fall_capacitance : 0.00320134;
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
            "0.0222687, 0.0818612, 0.122733, 0.190226, 0.303168, 0.491358, 0.804978", \
            "0.0449066, 0.114405, 0.155416, 0.223035, 0.336079, 0.524341, 0.838005", \
            "0.0568434, 0.147079, 0.188122, 0.255762, 0.368837, 0.557128, 0.870818", \
            "0.0718009, 0.200924, 0.252728, 0.321719, 0.434797, 0.623079, 0.936766", \
            "0.0887209, 0.272896, 0.348998, 0.444892, 0.567261, 0.755588, 1.06918", \
            "0.104356, 0.363085, 0.473916, 0.615496, 0.795033, 1.01968, 1.33434", \
            "0.110965, 0.469596, 0.627191, 0.832363, 1.0973, 1.43108, 1.8473" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0158945, 0.101035, 0.160331, 0.258407, 0.422627, 0.696326, 1.15249", \
            "0.0335676, 0.102181, 0.160351, 0.258418, 0.422632, 0.696327, 1.15248", \
            "0.0477124, 0.113389, 0.16439, 0.258421, 0.422631, 0.696327, 1.15248", \
            "0.0699834, 0.151174, 0.191735, 0.271619, 0.423836, 0.696328, 1.15248", \
            "0.105222, 0.222513, 0.270275, 0.335731, 0.461252, 0.704666, 1.15248", \
            "0.161954, 0.331847, 0.401661, 0.490166, 0.605237, 0.800501, 1.1869", \
            "0.256435, 0.499393, 0.601714, 0.732306, 0.898226, 1.10915, 1.41739" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0291493, 0.116404, 0.176369, 0.275407, 0.441144, 0.717313, 1.17756", \
            "0.0539006, 0.146071, 0.206184, 0.305378, 0.471244, 0.747507, 1.20781", \
            "0.0692623, 0.176394, 0.236336, 0.335462, 0.501324, 0.777604, 1.23793", \
            "0.0910132, 0.235271, 0.297909, 0.396571, 0.562155, 0.838291, 1.29855", \
            "0.121606, 0.321267, 0.407861, 0.5207, 0.685464, 0.960826, 1.4206", \
            "0.164679, 0.438539, 0.560448, 0.719706, 0.927818, 1.20854, 1.66645", \
            "0.226262, 0.598811, 0.767509, 0.991237, 1.28634, 1.66834, 2.16412" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0217385, 0.136396, 0.216235, 0.348271, 0.569357, 0.937832, 1.55196", \
            "0.0361074, 0.136425, 0.21625, 0.348275, 0.569364, 0.937837, 1.55196", \
            "0.049977, 0.141779, 0.216644, 0.348282, 0.569361, 0.937835, 1.55196", \
            "0.0719345, 0.169991, 0.232783, 0.351713, 0.569363, 0.937836, 1.55196", \
            "0.10671, 0.239499, 0.297866, 0.394542, 0.584287, 0.937853, 1.55196", \
            "0.163172, 0.348632, 0.428571, 0.533998, 0.688978, 0.988137, 1.55692", \
            "0.257734, 0.515827, 0.628543, 0.775855, 0.9695, 1.2312, 1.69983" \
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
            "0.0244326, 0.0838945, 0.124778, 0.192288, 0.305247, 0.493451, 0.807083", \
            "0.0498411, 0.116721, 0.157659, 0.225224, 0.338225, 0.526461, 0.840114", \
            "0.064161, 0.149538, 0.19051, 0.258071, 0.371069, 0.559308, 0.872963", \
            "0.0826601, 0.204815, 0.255582, 0.3242, 0.437175, 0.625365, 0.938983", \
            "0.104897, 0.279191, 0.353669, 0.448268, 0.569843, 0.758041, 1.07152", \
            "0.129158, 0.373354, 0.481659, 0.621139, 0.79903, 1.02247, 1.33688", \
            "0.150785, 0.487414, 0.640752, 0.842289, 1.10431, 1.43591, 1.85061" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0184984, 0.103807, 0.163159, 0.261289, 0.425566, 0.699325, 1.15555", \
            "0.0348137, 0.104836, 0.163162, 0.261293, 0.425573, 0.699327, 1.15555", \
            "0.0494009, 0.115529, 0.166981, 0.2613, 0.425572, 0.699327, 1.15555", \
            "0.0721207, 0.152451, 0.193706, 0.274139, 0.426715, 0.699328, 1.15555", \
            "0.106998, 0.223985, 0.271641, 0.337476, 0.463674, 0.707524, 1.15555", \
            "0.161377, 0.333108, 0.402986, 0.491497, 0.606648, 0.802761, 1.18971", \
            "0.249331, 0.497829, 0.601373, 0.732776, 0.899173, 1.11037, 1.4194" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0322482, 0.118985, 0.178896, 0.277899, 0.443613, 0.719768, 1.18", \
            "0.0559871, 0.14664, 0.206733, 0.305889, 0.47172, 0.747955, 1.20824", \
            "0.0713011, 0.173787, 0.233972, 0.333219, 0.49913, 0.775428, 1.23576", \
            "0.0925158, 0.225363, 0.288785, 0.388189, 0.554211, 0.830594, 1.29099", \
            "0.12214, 0.304781, 0.385749, 0.497588, 0.664799, 0.941316, 1.40177", \
            "0.165063, 0.418755, 0.52947, 0.676266, 0.877149, 1.16279, 1.62349", \
            "0.225921, 0.578186, 0.733109, 0.936451, 1.20595, 1.56676, 2.0667" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0217388, 0.136396, 0.216235, 0.348271, 0.569357, 0.937832, 1.55196", \
            "0.0305588, 0.136425, 0.216252, 0.348279, 0.569364, 0.937837, 1.55196", \
            "0.041821, 0.140294, 0.216699, 0.348279, 0.569363, 0.937837, 1.55196", \
            "0.0624613, 0.160594, 0.228518, 0.351356, 0.569363, 0.937836, 1.55196", \
            "0.0965733, 0.213443, 0.276797, 0.382984, 0.581676, 0.938206, 1.55196", \
            "0.149275, 0.304903, 0.378954, 0.487471, 0.659601, 0.977694, 1.55792", \
            "0.233603, 0.452274, 0.549288, 0.681882, 0.872433, 1.16036, 1.66657" \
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
            "0.00482486, 0.00513958, 0.00516903, 0.00518885, 0.0052026, 0.00520737, 0.00521197", \
            "0.0047481, 0.00495888, 0.00503222, 0.00509284, 0.0051406, 0.00517036, 0.00519097", \
            "0.00495869, 0.00493857, 0.00499422, 0.00505633, 0.00510959, 0.00514935, 0.00517796", \
            "0.00554173, 0.00511105, 0.005083, 0.00509012, 0.00511658, 0.00514734, 0.00517395", \
            "0.00692805, 0.00584253, 0.00562207, 0.00545179, 0.00534055, 0.00528031, 0.00525192", \
            "0.00997914, 0.00790047, 0.00733422, 0.00679363, 0.00632249, 0.00595425, 0.00569386", \
            "0.0164211, 0.0129506, 0.0118025, 0.0105965, 0.00939838, 0.00830414, 0.00738975" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000536208, 0.000791976, 0.00081756, 0.000834424, 0.000845135, 0.000851811, 0.000855865", \
            "0.000448862, 0.000636346, 0.000698985, 0.000751089, 0.000790093, 0.00081703, 0.000834669", \
            "0.000640133, 0.0006174, 0.000664209, 0.000715318, 0.000760675, 0.00079548, 0.000819757", \
            "0.00118889, 0.000784474, 0.000752861, 0.000751942, 0.000770087, 0.000794046, 0.000815398", \
            "0.00251978, 0.00148206, 0.00126887, 0.00110125, 0.000988349, 0.000923863, 0.000890894", \
            "0.00550483, 0.00344928, 0.002905, 0.00238363, 0.00192584, 0.00156741, 0.00131222", \
            "0.0118797, 0.00830998, 0.00719038, 0.00602414, 0.00486628, 0.00380846, 0.00292391" \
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
            "0.00610327, 0.00627179, 0.00629654, 0.00631856, 0.00633863, 0.00635241, 0.00636905", \
            "0.00606566, 0.00617498, 0.00621934, 0.00625956, 0.00629663, 0.00632441, 0.00634904", \
            "0.00626498, 0.00620248, 0.00622663, 0.00626025, 0.00629262, 0.0063204, 0.00634703", \
            "0.00682785, 0.00641966, 0.00636892, 0.00634614, 0.00634261, 0.00635039, 0.00636402", \
            "0.00816996, 0.00719024, 0.00695949, 0.00676771, 0.00662558, 0.00653436, 0.00647999", \
            "0.0111013, 0.00930779, 0.00873734, 0.00817866, 0.00767953, 0.00727631, 0.00697994", \
            "0.0172358, 0.0144429, 0.0133387, 0.0121166, 0.0108744, 0.0097302, 0.00876484" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000442261, 0.000598863, 0.000614639, 0.00062496, 0.000631484, 0.00063554, 0.000637984", \
            "0.00028221, 0.000478069, 0.000525547, 0.000563614, 0.000591504, 0.000610572, 0.000622983", \
            "0.000327701, 0.000434143, 0.000481415, 0.000526307, 0.000563386, 0.000590774, 0.000609458", \
            "0.00064536, 0.000499776, 0.000506858, 0.000527972, 0.000555198, 0.000580885, 0.000601047", \
            "0.00172744, 0.000972979, 0.000847796, 0.00075526, 0.000696547, 0.000665296, 0.000650525", \
            "0.00443705, 0.00258754, 0.00214997, 0.0017532, 0.00141783, 0.00115981, 0.000976152", \
            "0.01033, 0.00693863, 0.00590489, 0.00486861, 0.00388375, 0.00301476, 0.0023031" \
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
      capacitance : 0.00949408;
      rise_capacitance : 0.00949575;
      fall_capacitance : 0.00949242;
    }
    pin (PB) {
      direction : inout;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      related_bias_pin : "VBP VBN";
      capacitance : 0.000339083;
    }
    pin (NT) {
      direction : inout;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      related_bias_pin : "VBP VBN";
      capacitance : 0.000351188;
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
      capacitance : 0.00932917;
      rise_capacitance : 0.00933108;
      fall_capacitance : 0.00932725;
    }
    pin (PT) {
      direction : inout;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      related_bias_pin : "VBP VBN";
      capacitance : 0.00816034;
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
      capacitance : 0.00498516;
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
