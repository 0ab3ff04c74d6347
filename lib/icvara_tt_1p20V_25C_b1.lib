/* icvara_tt_1p20V_25C_b1.lib : written by icvara.characterise from ngspice runs */

library (icvara_tt_1p20V_25C_b1) {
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
  voltage_map (VBP, 1.16364);
  voltage_map (VBN, 0.0363636);
  operating_conditions (icvara_tt_1p20V_25C_b1) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : icvara_tt_1p20V_25C_b1;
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
    cell_leakage_power : 64.8623;
    leakage_power () {
      value : 40.6212;
      when : "!A";
    }
    leakage_power () {
      value : 89.1033;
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
      capacitance : 0.00313553;
      rise_capacitance : 0.00313508;
      fall_capacitance : 0.00313598;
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
            "0.0190615, 0.0810869, 0.123594, 0.19378, 0.311222, 0.506906, 0.833014", \
            "0.0392566, 0.114329, 0.156945, 0.227249, 0.344797, 0.54056, 0.866718", \
            "0.0495874, 0.147791, 0.190384, 0.26068, 0.378243, 0.574036, 0.900223", \
            "0.0626684, 0.203685, 0.256894, 0.3281, 0.445618, 0.641381, 0.967564", \
            "0.0780616, 0.27964, 0.358285, 0.456135, 0.581025, 0.776726, 1.10278", \
            "0.0940933, 0.376868, 0.492434, 0.63796, 0.820521, 1.04739, 1.37363", \
            "0.106671, 0.496177, 0.661344, 0.874175, 1.14589, 1.48487, 1.90489" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0117997, 0.0998233, 0.1614, 0.263247, 0.43378, 0.718001, 1.1917", \
            "0.0292464, 0.100941, 0.16142, 0.263258, 0.433789, 0.718003, 1.1917", \
            "0.0416415, 0.11195, 0.165053, 0.263255, 0.433785, 0.718005, 1.19169", \
            "0.061075, 0.149392, 0.191466, 0.27505, 0.434451, 0.718002, 1.19169", \
            "0.0919575, 0.22095, 0.26955, 0.336779, 0.468588, 0.72413, 1.19169", \
            "0.142394, 0.330452, 0.402414, 0.491893, 0.607786, 0.813086, 1.21965", \
            "0.228784, 0.49613, 0.6037, 0.737973, 0.905347, 1.11618, 1.4367" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0176723, 0.0670566, 0.100896, 0.156786, 0.250319, 0.406177, 0.665919", \
            "0.0385507, 0.102134, 0.136044, 0.192006, 0.2856, 0.441502, 0.701273", \
            "0.0502034, 0.136986, 0.171225, 0.227145, 0.320731, 0.476636, 0.736413", \
            "0.0661266, 0.192443, 0.239091, 0.298068, 0.391497, 0.547312, 0.807042", \
            "0.087204, 0.27092, 0.340638, 0.426684, 0.534007, 0.68944, 0.948893", \
            "0.114414, 0.377191, 0.48121, 0.610742, 0.771799, 0.970436, 1.23339", \
            "0.149124, 0.517736, 0.669456, 0.862156, 1.10508, 1.40512, 1.77388" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00900524, 0.0741476, 0.119889, 0.195539, 0.322211, 0.533332, 0.885199", \
            "0.0251792, 0.0761458, 0.119913, 0.195548, 0.322221, 0.533339, 0.885193", \
            "0.0370752, 0.088569, 0.125516, 0.195891, 0.322223, 0.533338, 0.885192", \
            "0.0562644, 0.126196, 0.154514, 0.211593, 0.324895, 0.533339, 0.885193", \
            "0.0870957, 0.192365, 0.230065, 0.278149, 0.36598, 0.54558, 0.885191", \
            "0.13793, 0.296684, 0.353906, 0.423814, 0.512108, 0.646794, 0.928309", \
            "0.225048, 0.459411, 0.547576, 0.655149, 0.786818, 0.94954, 1.16713" \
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
            "0.00388579, 0.00422411, 0.00425648, 0.00427821, 0.00429271, 0.00429853, 0.00430424", \
            "0.00390719, 0.00404051, 0.00410817, 0.00416841, 0.0042177, 0.00425053, 0.00427323", \
            "0.00411979, 0.0040299, 0.00407156, 0.0041275, 0.0041807, 0.00422352, 0.00425623", \
            "0.0046604, 0.00419279, 0.00415365, 0.00415109, 0.00417469, 0.00420851, 0.00424022", \
            "0.00591457, 0.00482547, 0.00462133, 0.00446077, 0.00435566, 0.00430449, 0.0042872", \
            "0.00864788, 0.00657313, 0.00606939, 0.00559363, 0.00517762, 0.00485545, 0.00463515", \
            "0.0143932, 0.0108672, 0.00983791, 0.00878264, 0.00774754, 0.00680736, 0.00602507" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000620549, -0.000300046, -0.000274805, -0.000258262, -0.000247922, -0.000241633, -0.000237805", \
            "-0.000659193, -0.000455634, -0.00039051, -0.00033827, -0.000300208, -0.000274573, -0.000257869", \
            "-0.000465203, -0.000485928, -0.000432381, -0.000377554, -0.000331017, -0.00029654, -0.000272809", \
            "5.88616e-05, -0.000360334, -0.000375884, -0.000362628, -0.000334688, -0.000305364, -0.000281211", \
            "0.00129714, 0.000218113, 3.71676e-05, -9.39483e-05, -0.000173331, -0.00021251, -0.000228382", \
            "0.00401809, 0.00189415, 0.00140138, 0.000952218, 0.000575856, 0.000293638, 9.98638e-05", \
            "0.00975443, 0.00610671, 0.0050542, 0.00400002, 0.00299519, 0.00211029, 0.00139261" \
          );
        }
      }
    }
  }
  cell (icvara_inv_2) {
    area : 10.8864;
    cell_leakage_power : 129.725;
    leakage_power () {
      value : 81.2423;
      when : "!A";
    }
    leakage_power () {
      value : 178.207;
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
      capacitance : 0.00609127;
      rise_capacitance : 0.0060903;
      fall_capacitance : 0.00609223;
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
            "0.0179169, 0.0493201, 0.0706884, 0.105869, 0.164652, 0.262536, 0.425615", \
            "0.0365542, 0.0825406, 0.103935, 0.139193, 0.198089, 0.296084, 0.459249", \
            "0.0458979, 0.110533, 0.136967, 0.172655, 0.231527, 0.329528, 0.492719", \
            "0.0576461, 0.149505, 0.187972, 0.236499, 0.298964, 0.396927, 0.560078", \
            "0.07127, 0.200281, 0.256512, 0.328189, 0.418888, 0.532253, 0.695475", \
            "0.084956, 0.263106, 0.343405, 0.448002, 0.582524, 0.751221, 0.960975", \
            "0.0945561, 0.337047, 0.449063, 0.597455, 0.792588, 1.04245, 1.35594" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0105791, 0.0541614, 0.0849517, 0.13587, 0.221136, 0.363248, 0.600098", \
            "0.0275828, 0.0608144, 0.087193, 0.135899, 0.221154, 0.363257, 0.6001", \
            "0.039403, 0.0794144, 0.10048, 0.142211, 0.221616, 0.363258, 0.600104", \
            "0.0578392, 0.115733, 0.139515, 0.17303, 0.238966, 0.366555, 0.600104", \
            "0.0873664, 0.171981, 0.206838, 0.250893, 0.308566, 0.411267, 0.614436", \
            "0.136065, 0.257211, 0.309264, 0.375047, 0.45783, 0.562811, 0.723066", \
            "0.220373, 0.389435, 0.464937, 0.562538, 0.687085, 0.841908, 1.03522" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0167395, 0.0417798, 0.0587774, 0.0867798, 0.133586, 0.21154, 0.341427", \
            "0.0361331, 0.0765972, 0.0938551, 0.121911, 0.16879, 0.246806, 0.376742", \
            "0.0468604, 0.104384, 0.127518, 0.157133, 0.203947, 0.281943, 0.411876", \
            "0.0614815, 0.144558, 0.178603, 0.221246, 0.274939, 0.352761, 0.482584", \
            "0.0807862, 0.199787, 0.25029, 0.314024, 0.394003, 0.493231, 0.624847", \
            "0.105651, 0.273216, 0.346799, 0.441371, 0.56155, 0.710814, 0.89494", \
            "0.137352, 0.369221, 0.474029, 0.61103, 0.788601, 1.01292, 1.29131" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00815503, 0.0402303, 0.0631004, 0.100926, 0.164259, 0.26982, 0.445753", \
            "0.0240114, 0.0480539, 0.0664169, 0.101297, 0.164267, 0.269827, 0.445762", \
            "0.0353028, 0.0667619, 0.0809134, 0.109456, 0.165875, 0.269833, 0.445757", \
            "0.0535157, 0.100218, 0.118664, 0.142583, 0.18658, 0.276266, 0.445762", \
            "0.083067, 0.15363, 0.181315, 0.215708, 0.259621, 0.327022, 0.467734", \
            "0.132142, 0.237095, 0.279637, 0.332275, 0.397365, 0.478368, 0.587155", \
            "0.217067, 0.369179, 0.433369, 0.514118, 0.614639, 0.7372, 0.887475" \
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
            "0.00766743, 0.00824483, 0.00834225, 0.00841262, 0.00846341, 0.00849006, 0.00850948", \
            "0.00776797, 0.00785992, 0.00797024, 0.00809861, 0.0082274, 0.00832805, 0.00840147", \
            "0.00821898, 0.00796421, 0.00797773, 0.0080456, 0.00814639, 0.00825004, 0.00834446", \
            "0.00933789, 0.00852638, 0.00837141, 0.00826858, 0.00823337, 0.00826002, 0.00831944", \
            "0.0118999, 0.0102012, 0.00974927, 0.00932354, 0.00896433, 0.00871098, 0.00856839", \
            "0.017434, 0.0143978, 0.0134386, 0.0124415, 0.0114582, 0.0105739, 0.00985631", \
            "0.0290022, 0.0241539, 0.0223575, 0.0203673, 0.0182611, 0.0161597, 0.0141951" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000876942, -0.000302701, -0.000223101, -0.000167314, -0.000129541, -0.000105772, -9.12409e-05", \
            "-0.000892234, -0.00067825, -0.000548723, -0.00041883, -0.00030765, -0.000224238, -0.000166728", \
            "-0.000475324, -0.000642464, -0.000586861, -0.000493261, -0.00038588, -0.000289173, -0.000214448", \
            "0.000613903, -0.000154086, -0.000273187, -0.000331273, -0.000326967, -0.000282597, -0.000226709", \
            "0.00314699, 0.00143324, 0.00100163, 0.000615053, 0.0003112, 0.000112711, 5.24834e-06", \
            "0.0086592, 0.00553198, 0.00455919, 0.00357239, 0.00263181, 0.00181745, 0.00118169", \
            "0.0202124, 0.0151985, 0.0133377, 0.0112915, 0.0091669, 0.00710494, 0.00523564" \
          );
        }
      }
    }
  }
  cell (icvara_nand2_1) {
    area : 10.8864;
    cell_leakage_power : 80.6445;
    leakage_power () {
      value : 41.9022;
      when : "!A&!B";
    }
    leakage_power () {
      value : 64.3631;
      when : "!A&B";
    }
    leakage_power () {
      value : 38.1056;
      when : "A&!B";
    }
    leakage_power () {
      value : 178.207;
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
      capacitance : 0.00317512;
      rise_capacitance : 0.00317458;
      fall_capacitance : 0.00317565;
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      related_bias_pin : "VBP VBN";
      max_transition : 2.5074;
      capacitance : 0.0032155;
      rise_capacitance : 0.00324148;
      fall_capacitance : 0.00318951;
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
            "0.0229345, 0.0848822, 0.127375, 0.197551, 0.314987, 0.510667, 0.836772", \
            "0.0469461, 0.118117, 0.16076, 0.231067, 0.348609, 0.54436, 0.870511", \
            "0.05998, 0.151472, 0.194138, 0.264479, 0.382057, 0.577845, 0.904026", \
            "0.0765339, 0.20863, 0.260793, 0.331797, 0.449384, 0.645177, 0.971368", \
            "0.0957639, 0.28632, 0.363559, 0.460295, 0.584615, 0.780422, 1.10654", \
            "0.11483, 0.385117, 0.499072, 0.643272, 0.824774, 1.0508, 1.37718", \
            "0.126809, 0.503787, 0.667764, 0.879599, 1.15048, 1.48876, 1.90817" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0163782, 0.104792, 0.166368, 0.268215, 0.438748, 0.722969, 1.19667", \
            "0.0338308, 0.10555, 0.166392, 0.26823, 0.438756, 0.722958, 1.19666", \
            "0.048448, 0.115739, 0.169516, 0.268228, 0.438758, 0.722958, 1.19666", \
            "0.0715711, 0.152389, 0.195, 0.279284, 0.439287, 0.72296, 1.19666", \
            "0.107943, 0.225918, 0.273174, 0.340163, 0.472611, 0.728768, 1.19666", \
            "0.166174, 0.339542, 0.409033, 0.496584, 0.611313, 0.816998, 1.22412", \
            "0.262786, 0.51322, 0.617019, 0.747722, 0.912109, 1.12075, 1.44082" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0301185, 0.121167, 0.183753, 0.287127, 0.46013, 0.74841, 1.22884", \
            "0.055791, 0.151379, 0.214139, 0.317684, 0.490823, 0.779201, 1.2597", \
            "0.0719684, 0.182165, 0.244796, 0.348308, 0.521465, 0.809874, 1.2904", \
            "0.0946379, 0.242933, 0.307295, 0.410416, 0.58336, 0.871674, 1.35216", \
            "0.126042, 0.333527, 0.421905, 0.536641, 0.708631, 0.996303, 1.47641", \
            "0.16952, 0.456944, 0.582818, 0.745814, 0.957652, 1.24786, 1.72636", \
            "0.230313, 0.623681, 0.800102, 1.03212, 1.33517, 1.72464, 2.23156" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.022489, 0.142054, 0.225306, 0.362992, 0.593535, 0.977774, 1.61817", \
            "0.0366196, 0.142081, 0.225324, 0.362996, 0.593542, 0.977777, 1.61817", \
            "0.050937, 0.146483, 0.225442, 0.363003, 0.593539, 0.977778, 1.61817", \
            "0.0736767, 0.173257, 0.23975, 0.365344, 0.59354, 0.977778, 1.61817", \
            "0.109435, 0.24386, 0.302582, 0.404787, 0.605422, 0.977778, 1.61817", \
            "0.167072, 0.357282, 0.437447, 0.543033, 0.704086, 1.0207, 1.62064", \
            "0.263179, 0.530438, 0.645399, 0.793707, 0.987475, 1.25372, 1.74948" \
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
            "0.0251574, 0.0869773, 0.129487, 0.199684, 0.31714, 0.512837, 0.838956", \
            "0.0518656, 0.120489, 0.163061, 0.23332, 0.350823, 0.546554, 0.872695", \
            "0.067399, 0.153997, 0.196593, 0.266848, 0.384359, 0.580097, 0.906243", \
            "0.0876539, 0.212484, 0.263608, 0.334345, 0.451828, 0.647533, 0.973656", \
            "0.112234, 0.292577, 0.368183, 0.463624, 0.587257, 0.782942, 1.10895", \
            "0.139624, 0.395235, 0.506682, 0.648809, 0.828699, 1.05355, 1.37978", \
            "0.165576, 0.520768, 0.680697, 0.889093, 1.15721, 1.49344, 1.9114" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0190215, 0.107609, 0.169242, 0.271144, 0.441736, 0.726019, 1.19978", \
            "0.0350661, 0.108274, 0.169256, 0.271154, 0.441739, 0.726023, 1.19978", \
            "0.050065, 0.117948, 0.172189, 0.271157, 0.441743, 0.72602, 1.19978", \
            "0.0737068, 0.153655, 0.197058, 0.281882, 0.44224, 0.726023, 1.19978", \
            "0.10992, 0.227318, 0.274476, 0.342005, 0.475111, 0.731712, 1.19978", \
            "0.166018, 0.340966, 0.410412, 0.497917, 0.612842, 0.819362, 1.22701", \
            "0.256169, 0.512628, 0.617376, 0.74859, 0.913243, 1.12203, 1.44295" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0333494, 0.123853, 0.186386, 0.289726, 0.462706, 0.750971, 1.23139", \
            "0.0583955, 0.152407, 0.215122, 0.318615, 0.49171, 0.780054, 1.26053", \
            "0.0749347, 0.180336, 0.243157, 0.346754, 0.519937, 0.808349, 1.28887", \
            "0.0977835, 0.234242, 0.299501, 0.403285, 0.576609, 0.86513, 1.34573", \
            "0.128847, 0.318593, 0.401597, 0.516254, 0.690256, 0.978984, 1.45971", \
            "0.173297, 0.439999, 0.554403, 0.705188, 0.911156, 1.20647, 1.68759", \
            "0.236064, 0.608988, 0.771042, 0.982035, 1.25954, 1.62966, 2.14279" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0224906, 0.142054, 0.225306, 0.362992, 0.593535, 0.977773, 1.61817", \
            "0.0307653, 0.142075, 0.225321, 0.363001, 0.59354, 0.977776, 1.61817", \
            "0.0421459, 0.145236, 0.225516, 0.363, 0.593541, 0.977776, 1.61817", \
            "0.0631018, 0.164283, 0.235974, 0.365175, 0.593542, 0.977778, 1.61817", \
            "0.0982941, 0.217501, 0.282412, 0.394256, 0.603466, 0.977802, 1.61817", \
            "0.152659, 0.311735, 0.386853, 0.497495, 0.676724, 1.01196, 1.62173", \
            "0.238619, 0.464088, 0.562923, 0.697321, 0.890872, 1.1864, 1.72015" \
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
            "0.00473383, 0.00504171, 0.00506948, 0.00508811, 0.00510071, 0.00510553, 0.00511024", \
            "0.0046091, 0.00485661, 0.00493197, 0.00499281, 0.0050397, 0.00506953, 0.00508923", \
            "0.00475998, 0.0048107, 0.00487726, 0.0049463, 0.0050037, 0.00504452, 0.00507423", \
            "0.00521321, 0.00490519, 0.00490705, 0.00493889, 0.00498369, 0.00502551, 0.00505922", \
            "0.00632459, 0.00543627, 0.00527773, 0.00516837, 0.00511166, 0.00509249, 0.0050942", \
            "0.00881688, 0.00702103, 0.00656689, 0.00614933, 0.00580162, 0.00554845, 0.00538115", \
            "0.0141404, 0.0110169, 0.0100503, 0.00906164, 0.00810754, 0.00726636, 0.00658907" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000593464, 0.000842287, 0.000866318, 0.000881707, 0.000891639, 0.000897828, 0.000901599", \
            "0.000464522, 0.000683673, 0.000747607, 0.000799536, 0.000837815, 0.000864184, 0.000881052", \
            "0.000601147, 0.000641941, 0.000698265, 0.000755155, 0.000803529, 0.000839903, 0.000864612", \
            "0.00102642, 0.000737551, 0.000733237, 0.000754628, 0.000788868, 0.000823488, 0.000851121", \
            "0.00208765, 0.00124741, 0.00109266, 0.000981926, 0.000918803, 0.000893069, 0.000887438", \
            "0.00451512, 0.0027651, 0.00232977, 0.00192586, 0.00158616, 0.00133453, 0.00116647", \
            "0.00976924, 0.00660453, 0.00567357, 0.00472286, 0.00380148, 0.00298453, 0.00232469" \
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
            "0.00602934, 0.00619442, 0.00621868, 0.00624012, 0.00625973, 0.00627356, 0.00629029", \
            "0.00594937, 0.00608931, 0.00613658, 0.00617842, 0.00621672, 0.00624556, 0.00626928", \
            "0.00609011, 0.00609091, 0.00612597, 0.00616761, 0.00620572, 0.00623655, 0.00626528", \
            "0.00652325, 0.0062301, 0.00620866, 0.0062108, 0.00622671, 0.00624754, 0.00627027", \
            "0.00759119, 0.00679608, 0.00662794, 0.00649748, 0.00641069, 0.00636252, 0.00634025", \
            "0.00996679, 0.00842344, 0.0079678, 0.00753674, 0.00716665, 0.00688148, 0.00668121", \
            "0.0149874, 0.0124827, 0.0115468, 0.0105457, 0.00956157, 0.0086834, 0.00796513" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000459047, 0.00060863, 0.000623346, 0.000632617, 0.000638625, 0.000642367, 0.000644636", \
            "0.000290734, 0.00049237, 0.000538377, 0.00057472, 0.000601073, 0.000619174, 0.000630621", \
            "0.000301699, 0.000437905, 0.000488096, 0.000534154, 0.000571336, 0.000598583, 0.000616719", \
            "0.000505574, 0.000453043, 0.00047684, 0.000510918, 0.000547159, 0.000578762, 0.000602247", \
            "0.00129758, 0.000760497, 0.000685503, 0.000638205, 0.000617273, 0.000614811, 0.000620273", \
            "0.00343387, 0.00193017, 0.00160752, 0.00132523, 0.00109716, 0.000931679, 0.000821649", \
            "0.00820281, 0.00525053, 0.00442296, 0.00361755, 0.00287328, 0.00223675, 0.00173296" \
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
      capacitance : 0.00955304;
      rise_capacitance : 0.00955467;
      fall_capacitance : 0.00955142;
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
      capacitance : 0.00950146;
      rise_capacitance : 0.00950325;
      fall_capacitance : 0.00949967;
    }
    pin (PT) {
      direction : inout;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      related_bias_pin : "VBP VBN";
      capacitance : 0.00821161;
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
      capacitance : 0.00500622;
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
