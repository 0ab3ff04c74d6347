/* icvara_ss_1p08V_125C_b7.lib : written by icvara.characterise from ngspice runs */

library (icvara_ss_1p08V_125C_b7) {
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
  voltage_map (VBP, 0.850909);
  voltage_map (VBN, 0.229091);
  operating_conditions (icvara_ss_1p08V_125C_b7) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : icvara_ss_1p08V_125C_b7;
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
    cell_leakage_power : 867.917;
    leakage_power () {
      value : 489.884;
      when : "!A";
    }
    leakage_power () {
      value : 1245.95;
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
      capacitance : 0.00303787;
      rise_capacitance : 0.00303748;
      fall_capacitance : 0.00303826;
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
            "0.0245381, 0.113384, 0.174369, 0.27511, 0.443715, 0.724673, 1.1929", \
            "0.0497563, 0.146728, 0.207888, 0.308786, 0.477512, 0.758552, 1.22684", \
            "0.0636089, 0.180331, 0.241465, 0.342386, 0.511158, 0.792245, 1.26056", \
            "0.0813424, 0.245958, 0.309322, 0.410175, 0.57891, 0.859997, 1.32834", \
            "0.102452, 0.34221, 0.433363, 0.546567, 0.715225, 0.996149, 1.46438", \
            "0.125106, 0.468197, 0.604344, 0.773753, 0.98511, 1.26909, 1.73695", \
            "0.144487, 0.624534, 0.823821, 1.07656, 1.39446, 1.78769, 2.2834" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0168509, 0.142402, 0.229842, 0.374463, 0.616617, 1.02021, 1.69286", \
            "0.0339103, 0.142422, 0.229848, 0.374471, 0.616623, 1.02021, 1.69285", \
            "0.0488585, 0.147342, 0.229975, 0.374467, 0.616623, 1.02021, 1.69285", \
            "0.0724023, 0.176577, 0.245252, 0.376672, 0.616622, 1.02021, 1.69285", \
            "0.108965, 0.255981, 0.313048, 0.418523, 0.628287, 1.02021, 1.69285", \
            "0.167326, 0.385743, 0.466974, 0.569399, 0.732788, 1.06341, 1.69441", \
            "0.26431, 0.58318, 0.706429, 0.858185, 1.04844, 1.31053, 1.82712" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0231164, 0.0995548, 0.152046, 0.23877, 0.383925, 0.625814, 1.02894", \
            "0.0491224, 0.134202, 0.18682, 0.273656, 0.418893, 0.660839, 1.064", \
            "0.0645451, 0.1691, 0.221641, 0.308462, 0.453711, 0.695672, 1.09885", \
            "0.0859546, 0.235956, 0.292167, 0.378735, 0.523846, 0.765743, 1.16889", \
            "0.11483, 0.33475, 0.417691, 0.520424, 0.665207, 0.906671, 1.30956", \
            "0.153139, 0.47125, 0.595497, 0.749775, 0.94194, 1.18998, 1.59176", \
            "0.203837, 0.654955, 0.838324, 1.06942, 1.35919, 1.71699, 2.15981" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.013504, 0.114454, 0.184764, 0.301046, 0.495752, 0.820261, 1.36111", \
            "0.0297605, 0.114484, 0.184775, 0.301057, 0.495758, 0.820264, 1.36111", \
            "0.0440723, 0.120528, 0.185302, 0.301055, 0.495756, 0.820265, 1.36111", \
            "0.067064, 0.151019, 0.202635, 0.304835, 0.495755, 0.820265, 1.36111", \
            "0.1037, 0.227658, 0.272937, 0.350204, 0.511617, 0.820295, 1.36111", \
            "0.162649, 0.351511, 0.418843, 0.50226, 0.622246, 0.873108, 1.36635", \
            "0.260844, 0.545136, 0.649175, 0.775605, 0.931772, 1.13141, 1.51592" \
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
            "0.00321689, 0.00344709, 0.0034649, 0.00347652, 0.00348427, 0.00348635, 0.00348882", \
            "0.00315486, 0.00332383, 0.00337293, 0.00341195, 0.0034422, 0.00346029, 0.00347176", \
            "0.00325867, 0.00329137, 0.00333537, 0.00338049, 0.00341714, 0.00344322, 0.0034617", \
            "0.00355812, 0.00334184, 0.00334584, 0.00336876, 0.00339901, 0.0034281, 0.00344957", \
            "0.00428414, 0.00365719, 0.00355879, 0.00349421, 0.00346376, 0.00345784, 0.00346232", \
            "0.00590976, 0.00461908, 0.00432838, 0.0040676, 0.00385625, 0.00370734, 0.00361381", \
            "0.00939048, 0.00707656, 0.00644596, 0.00581469, 0.00521724, 0.00470032, 0.00429479" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000328878, -0.000116614, -0.000101725, -9.21492e-05, -8.62365e-05, -8.2761e-05, -8.08903e-05", \
            "-0.000425308, -0.000220665, -0.000175374, -0.000141419, -0.000117795, -0.000102435, -9.28053e-05", \
            "-0.000325292, -0.000256842, -0.000210894, -0.000170246, -0.000138776, -0.000116852, -0.000102481", \
            "-2.03399e-05, -0.000212646, -0.000200786, -0.000176266, -0.000149257, -0.000126492, -0.000109848", \
            "0.000721115, 0.000101212, 1.01249e-05, -4.69734e-05, -7.50029e-05, -8.48799e-05, -8.65384e-05", \
            "0.00237182, 0.00109166, 0.000797467, 0.000538, 0.000331187, 0.000183549, 8.53199e-05", \
            "0.00588131, 0.00363675, 0.00299146, 0.00234387, 0.00173503, 0.00121367, 0.00080397" \
          );
        }
      }
    }
  }
  cell (icvara_inv_2) {
    area : 10.8864;
    cell_leakage_power : 1735.83;
    leakage_power () {
      value : 979.769;
      when : "!A";
    }
    leakage_power () {
      value : 2491.9;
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
      capacitance : 0.00589604;
      rise_capacitance : 0.00589526;
      fall_capacitance : 0.00589682;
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
            "0.0228644, 0.0678514, 0.0984682, 0.14893, 0.233295, 0.373814, 0.607955", \
            "0.0466244, 0.101069, 0.131787, 0.182403, 0.26693, 0.40758, 0.641814", \
            "0.059272, 0.133913, 0.165416, 0.215995, 0.300529, 0.441218, 0.675496", \
            "0.0753222, 0.18337, 0.227808, 0.283875, 0.36835, 0.508985, 0.743254", \
            "0.0941526, 0.249269, 0.315249, 0.398506, 0.503396, 0.645369, 0.879471", \
            "0.113827, 0.331808, 0.428326, 0.552205, 0.709362, 0.904908, 1.15248", \
            "0.129343, 0.429891, 0.567137, 0.747044, 0.980137, 1.27385, 1.63832" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0147871, 0.077561, 0.121284, 0.193589, 0.314666, 0.516462, 0.852787", \
            "0.0321399, 0.0801009, 0.121384, 0.193611, 0.314676, 0.516469, 0.852789", \
            "0.0464022, 0.0942263, 0.128936, 0.194761, 0.314673, 0.516466, 0.852791", \
            "0.0687169, 0.134021, 0.162207, 0.215395, 0.320526, 0.51647, 0.85279", \
            "0.103616, 0.200626, 0.239945, 0.290426, 0.372415, 0.538064, 0.853604", \
            "0.159697, 0.302466, 0.361818, 0.436034, 0.530157, 0.661107, 0.919826", \
            "0.253837, 0.458159, 0.546929, 0.659569, 0.800759, 0.975976, 1.20001" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0216618, 0.0603747, 0.0867145, 0.130144, 0.202768, 0.323742, 0.525322", \
            "0.0462933, 0.0949203, 0.121343, 0.164891, 0.237627, 0.358689, 0.560333", \
            "0.060608, 0.128417, 0.156296, 0.199737, 0.272441, 0.393507, 0.595164", \
            "0.0804087, 0.179052, 0.219468, 0.270297, 0.3428, 0.46369, 0.665259", \
            "0.107074, 0.250041, 0.310197, 0.385988, 0.481327, 0.605269, 0.806328", \
            "0.142435, 0.346117, 0.434773, 0.54796, 0.691163, 0.869068, 1.09013", \
            "0.189295, 0.474052, 0.601838, 0.767851, 0.98138, 1.24932, 1.58115" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0118493, 0.0623188, 0.0974746, 0.155615, 0.252966, 0.415221, 0.685646", \
            "0.0283502, 0.065463, 0.097815, 0.155634, 0.252973, 0.415229, 0.685651", \
            "0.0419578, 0.0801321, 0.106354, 0.157588, 0.252979, 0.415226, 0.685648", \
            "0.0638648, 0.118581, 0.140715, 0.179903, 0.260903, 0.415244, 0.685649", \
            "0.0989026, 0.181982, 0.214546, 0.2556, 0.315785, 0.441614, 0.688328", \
            "0.15561, 0.281475, 0.331516, 0.393327, 0.470544, 0.570136, 0.762899", \
            "0.250815, 0.437292, 0.51419, 0.609818, 0.727965, 0.872651, 1.05284" \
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
            "0.00637158, 0.00678485, 0.00684139, 0.00688075, 0.00690873, 0.0069207, 0.00693065", \
            "0.00628859, 0.00648292, 0.00658296, 0.00668133, 0.00676761, 0.00682957, 0.00687152", \
            "0.00651597, 0.00647469, 0.00652924, 0.0066118, 0.00669948, 0.00677545, 0.00683539", \
            "0.00714027, 0.00672474, 0.00667128, 0.00666145, 0.00669223, 0.00674619, 0.00680314", \
            "0.00863004, 0.00762253, 0.00737578, 0.00716114, 0.00700372, 0.00691669, 0.00688663", \
            "0.0119328, 0.0100033, 0.00942626, 0.00884242, 0.0082917, 0.00782667, 0.00748162", \
            "0.0189573, 0.0156894, 0.014557, 0.0133294, 0.0120567, 0.0108246, 0.00972358" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000390969, 4.4445e-07, 4.84538e-05, 8.14587e-05, 0.00010345, 0.00011711, 0.000125292", \
            "-0.000542015, -0.000277603, -0.000174147, -8.10429e-05, -7.26951e-06, 4.52261e-05, 8.00742e-05", \
            "-0.000320646, -0.000309876, -0.000237603, -0.000150805, -6.74119e-05, -8.90354e-08, 4.83653e-05", \
            "0.00031536, -7.71304e-05, -0.000112655, -0.000106049, -6.71931e-05, -1.63458e-05, 3.02565e-05", \
            "0.00183409, 0.000836284, 0.00059331, 0.000390105, 0.000248156, 0.00016987, 0.000136339", \
            "0.00518176, 0.00329551, 0.00270826, 0.00211487, 0.00156276, 0.0011055, 0.000766015", \
            "0.012256, 0.00915095, 0.00801695, 0.0067651, 0.00545855, 0.00419975, 0.00308519" \
          );
        }
      }
    }
  }
  cell (icvara_nand2_1) {
    area : 10.8864;
    cell_leakage_power : 1009.8;
    leakage_power () {
      value : 360.691;
      when : "!A&!B";
    }
    leakage_power () {
      value : 616.66;
      when : "!A&B";
    }
    leakage_power () {
      value : 577.176;
      when : "A&!B";
    }
    leakage_power () {
      value : 2484.66;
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
      capacitance : 0.00307742;
      rise_capacitance : 0.00307694;
      fall_capacitance : 0.0030779;
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      related_bias_pin : "VBP VBN";
      max_transition : 2.5074;
      capacitance : 0.00311528;
      rise_capacitance : 0.00313516;
      fall_capacitance : 0.0030954;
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
            "0.0304071, 0.11901, 0.179977, 0.280708, 0.449305, 0.730254, 1.19847", \
            "0.0590449, 0.152422, 0.213579, 0.314463, 0.483174, 0.764199, 1.23247", \
            "0.0764912, 0.185931, 0.247123, 0.348068, 0.516835, 0.797905, 1.26621", \
            "0.099118, 0.25213, 0.314839, 0.415784, 0.584563, 0.865659, 1.33399", \
            "0.126074, 0.350777, 0.440069, 0.551938, 0.720735, 1.00174, 1.47", \
            "0.154525, 0.479553, 0.613303, 0.780797, 0.990643, 1.2744, 1.74241", \
            "0.176984, 0.637389, 0.834266, 1.08499, 1.40126, 1.79319, 2.2883" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0243448, 0.1499, 0.237338, 0.381958, 0.624111, 1.0277, 1.70034", \
            "0.0392996, 0.149914, 0.237357, 0.381969, 0.624117, 1.02769, 1.70034", \
            "0.0567748, 0.153884, 0.237363, 0.381971, 0.624117, 1.02769, 1.70034", \
            "0.0846824, 0.18171, 0.251435, 0.383778, 0.624118, 1.02769, 1.70034", \
            "0.128151, 0.261613, 0.317876, 0.424333, 0.635073, 1.02769, 1.70034", \
            "0.196511, 0.39565, 0.474149, 0.574566, 0.738398, 1.0699, 1.70175", \
            "0.307335, 0.601824, 0.720416, 0.868191, 1.05539, 1.31638, 1.8335" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0434728, 0.181657, 0.276915, 0.434309, 0.697751, 1.13676, 1.86839", \
            "0.0718721, 0.211205, 0.306733, 0.464356, 0.727968, 1.16709, 1.8988", \
            "0.0929658, 0.241335, 0.33682, 0.494476, 0.758149, 1.19733, 1.92908", \
            "0.122943, 0.303254, 0.398195, 0.555554, 0.819099, 1.25824, 1.98999", \
            "0.164652, 0.415778, 0.523569, 0.679817, 0.942456, 1.38106, 2.1125", \
            "0.222716, 0.573548, 0.72616, 0.924396, 1.19265, 1.62899, 2.35893", \
            "0.304677, 0.788878, 1.00471, 1.2869, 1.65509, 2.13245, 2.85721" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0355008, 0.216436, 0.342422, 0.550783, 0.899664, 1.48113, 2.45025", \
            "0.0448841, 0.216451, 0.34243, 0.550788, 0.899668, 1.48113, 2.45025", \
            "0.0622341, 0.216618, 0.342432, 0.550787, 0.899666, 1.48114, 2.45024", \
            "0.0897957, 0.231922, 0.345641, 0.550785, 0.899665, 1.48114, 2.45024", \
            "0.132913, 0.296976, 0.388405, 0.566313, 0.899755, 1.48113, 2.45024", \
            "0.200828, 0.431653, 0.530249, 0.6733, 0.952982, 1.48757, 2.45025", \
            "0.311173, 0.639608, 0.778673, 0.959309, 1.20319, 1.63798, 2.48946" \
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
            "0.0334051, 0.121977, 0.182994, 0.283774, 0.452414, 0.733398, 1.20164", \
            "0.0641591, 0.155637, 0.216747, 0.3176, 0.486295, 0.767317, 1.23559", \
            "0.0844532, 0.189345, 0.250456, 0.351324, 0.520037, 0.801074, 1.26936", \
            "0.111422, 0.256207, 0.318402, 0.419238, 0.587914, 0.868929, 1.3372", \
            "0.144622, 0.357528, 0.445009, 0.555654, 0.724312, 1.00519, 1.47334", \
            "0.18232, 0.4906, 0.621524, 0.78673, 0.99483, 1.2781, 1.74595", \
            "0.219671, 0.65562, 0.848063, 1.09506, 1.40839, 1.79814, 2.29214" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0279193, 0.153762, 0.241296, 0.386016, 0.628277, 1.03198, 1.70474", \
            "0.0404815, 0.15377, 0.24131, 0.386026, 0.628279, 1.03197, 1.70474", \
            "0.0582708, 0.15742, 0.241321, 0.386024, 0.628282, 1.03197, 1.70474", \
            "0.0867353, 0.184197, 0.25479, 0.387712, 0.62828, 1.03197, 1.70474", \
            "0.130568, 0.263187, 0.319972, 0.427489, 0.638956, 1.03197, 1.70474", \
            "0.197459, 0.397381, 0.475814, 0.576215, 0.741298, 1.0737, 1.7061", \
            "0.30242, 0.602417, 0.721589, 0.869665, 1.05702, 1.31892, 1.83715" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0478261, 0.185329, 0.280526, 0.437879, 0.701296, 1.14028, 1.87191", \
            "0.0760099, 0.214723, 0.31014, 0.467667, 0.731209, 1.17028, 1.90196", \
            "0.0971596, 0.242918, 0.338448, 0.496089, 0.759726, 1.19887, 1.9306", \
            "0.127791, 0.299715, 0.395379, 0.553148, 0.816909, 1.25616, 1.98796", \
            "0.16979, 0.402269, 0.509212, 0.667811, 0.931708, 1.37105, 2.10293", \
            "0.229535, 0.555248, 0.697096, 0.888829, 1.16161, 1.60113, 2.333", \
            "0.316102, 0.77344, 0.972141, 1.23246, 1.5815, 2.06159, 2.7941" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0354981, 0.216436, 0.342422, 0.550782, 0.899664, 1.48113, 2.45025", \
            "0.04028, 0.216449, 0.342427, 0.550789, 0.899668, 1.48114, 2.45024", \
            "0.0525254, 0.21656, 0.342426, 0.550789, 0.899668, 1.48114, 2.45024", \
            "0.0760343, 0.22732, 0.344944, 0.550789, 0.899668, 1.48114, 2.45024", \
            "0.117175, 0.275567, 0.376191, 0.562841, 0.899993, 1.48114, 2.45024", \
            "0.181941, 0.382207, 0.483636, 0.6427, 0.940724, 1.48751, 2.45024", \
            "0.281699, 0.560905, 0.686198, 0.863255, 1.13052, 1.60131, 2.48357" \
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
            "0.00403273, 0.00422053, 0.00423542, 0.00424515, 0.00425138, 0.00425294, 0.00425352", \
            "0.00387339, 0.00410835, 0.00415734, 0.00419407, 0.0042213, 0.00423686, 0.00424645", \
            "0.0039309, 0.00406137, 0.00411516, 0.00416319, 0.00419922, 0.00422178, 0.00423837", \
            "0.00416905, 0.00407181, 0.004101, 0.00414023, 0.00417806, 0.00420762, 0.00422821", \
            "0.00480123, 0.0043181, 0.00425468, 0.00422411, 0.00421875, 0.0042263, 0.00423689", \
            "0.00626993, 0.00517546, 0.00492235, 0.00470528, 0.00454111, 0.00443067, 0.00436325", \
            "0.00948047, 0.00745329, 0.00686668, 0.00628391, 0.00574484, 0.00529439, 0.00495198" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000628895, 0.00078181, 0.000795533, 0.000804347, 0.000809665, 0.000812491, 0.000813445", \
            "0.000475444, 0.000677047, 0.000720584, 0.000753801, 0.000777096, 0.000792356, 0.000801226", \
            "0.000534074, 0.000634393, 0.000680793, 0.000721972, 0.000754009, 0.000776496, 0.000790581", \
            "0.000773494, 0.000659666, 0.000677637, 0.000706488, 0.000736808, 0.000762189, 0.000780061", \
            "0.00140528, 0.000929147, 0.000854307, 0.00080966, 0.000791409, 0.000789411, 0.000793199", \
            "0.00287213, 0.00182271, 0.00156222, 0.00133012, 0.00114588, 0.00101724, 0.00093434", \
            "0.00607787, 0.00415377, 0.00357464, 0.00298396, 0.00242325, 0.00194265, 0.00156831" \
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
            "0.00498426, 0.00509101, 0.00510903, 0.00512561, 0.00514164, 0.00515434, 0.00516719", \
            "0.00487533, 0.00502003, 0.00505505, 0.00508544, 0.00511356, 0.00513427, 0.00515311", \
            "0.00493249, 0.00500646, 0.00504038, 0.00507496, 0.00510449, 0.0051282, 0.00515004", \
            "0.00515874, 0.00505451, 0.00506453, 0.00508462, 0.00510734, 0.00513005, 0.00514989", \
            "0.00576534, 0.00533241, 0.00525883, 0.00521082, 0.00518604, 0.00517775, 0.00517859", \
            "0.00716995, 0.00621661, 0.00596313, 0.00573672, 0.00555444, 0.00542415, 0.00533799", \
            "0.0102051, 0.00853161, 0.00795833, 0.00737032, 0.00681624, 0.00634295, 0.00597579" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0005667, 0.000655473, 0.000663593, 0.000668724, 0.000671696, 0.000673064, 0.000673126", \
            "0.000421987, 0.000582266, 0.000612004, 0.000634254, 0.00064962, 0.00065956, 0.000665019", \
            "0.000408225, 0.00053912, 0.000576113, 0.000607158, 0.00063049, 0.000646515, 0.00065619", \
            "0.000498324, 0.000523927, 0.000552105, 0.0005827, 0.000610206, 0.000631506, 0.000645736", \
            "0.000918104, 0.000667195, 0.000640552, 0.000630468, 0.000632844, 0.000641076, 0.00064921", \
            "0.00215689, 0.00131717, 0.00113988, 0.000990028, 0.00087528, 0.000796698, 0.000745975", \
            "0.00503191, 0.00327849, 0.00278567, 0.00230678, 0.00187189, 0.00151061, 0.00123321" \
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
      capacitance : 0.00904652;
      rise_capacitance : 0.00904813;
      fall_capacitance : 0.00904492;
    }
    pin (PB) {
      direction : inout;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      related_bias_pin : "VBP VBN";
      capacitance : 0.000342019;
    }
    pin (NT) {
      direction : inout;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      related_bias_pin : "VBP VBN";
      capacitance : 0.000354124;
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
      capacitance : 0.00877413;
      rise_capacitance : 0.00877571;
      fall_capacitance : 0.00877256;
    }
    pin (PT) {
      direction : inout;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      related_bias_pin : "VBP VBN";
      capacitance : 0.00849524;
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
      capacitance : 0.00508536;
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
