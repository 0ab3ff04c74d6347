/* icvara_ss_1p08V_125C_b0.lib : written by icvara.characterise from ngspice runs */

library (icvara_ss_1p08V_125C_b0) {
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
  voltage_map (VBP, 1.08);
  voltage_map (VBN, 0);
  operating_conditions (icvara_ss_1p08V_125C_b0) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : icvara_ss_1p08V_125C_b0;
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
    cell_leakage_power : 303.455;
    leakage_power () {
      value : 131.915;
      when : "!A";
    }
    leakage_power () {
      value : 474.996;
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
      capacitance : 0.00301425;
      rise_capacitance : 0.00301385;
      fall_capacitance : 0.00301465;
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
            "0.0264227, 0.124564, 0.191954, 0.303292, 0.489642, 0.800178, 1.31771", \
            "0.0550462, 0.159594, 0.22718, 0.338684, 0.52516, 0.835778, 1.35336", \
            "0.0720937, 0.19479, 0.262391, 0.373951, 0.560491, 0.871163, 1.38879", \
            "0.0945105, 0.265593, 0.333494, 0.445013, 0.631566, 0.94228, 1.45995", \
            "0.121961, 0.378133, 0.470967, 0.587995, 0.774438, 1.08506, 1.6027", \
            "0.153207, 0.531403, 0.673171, 0.846575, 1.06058, 1.37112, 1.88847", \
            "0.184643, 0.728398, 0.943254, 1.20886, 1.53621, 1.93574, 2.46128" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0181691, 0.156518, 0.252871, 0.412228, 0.679056, 1.12377, 1.86496", \
            "0.0341579, 0.15654, 0.252876, 0.412237, 0.67906, 1.12376, 1.86496", \
            "0.0502866, 0.159061, 0.252885, 0.412235, 0.679062, 1.12376, 1.86496", \
            "0.0762744, 0.183382, 0.262685, 0.41254, 0.679059, 1.12376, 1.86495", \
            "0.116726, 0.261468, 0.321761, 0.443789, 0.683908, 1.12376, 1.86496", \
            "0.180259, 0.401655, 0.479874, 0.580456, 0.768555, 1.14856, 1.86496", \
            "0.284503, 0.620781, 0.741311, 0.887341, 1.07127, 1.35921, 1.955" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0245513, 0.107868, 0.165113, 0.259705, 0.418039, 0.681894, 1.12163", \
            "0.053362, 0.14397, 0.201362, 0.296072, 0.454489, 0.718401, 1.15818", \
            "0.0711634, 0.180201, 0.23757, 0.332301, 0.490751, 0.754691, 1.19449", \
            "0.0959328, 0.252072, 0.310759, 0.405328, 0.563715, 0.827638, 1.26743", \
            "0.128713, 0.363916, 0.448499, 0.552632, 0.710535, 0.974177, 1.41382", \
            "0.170882, 0.52152, 0.651119, 0.809274, 1.00404, 1.26828, 1.70713", \
            "0.224173, 0.734788, 0.932529, 1.17576, 1.47461, 1.83857, 2.29657" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.014449, 0.124717, 0.201514, 0.328529, 0.541204, 0.895663, 1.48643", \
            "0.0299458, 0.12474, 0.201521, 0.328534, 0.541211, 0.895657, 1.48642", \
            "0.0451954, 0.12854, 0.201523, 0.328535, 0.541211, 0.895657, 1.48642", \
            "0.0704057, 0.154931, 0.214299, 0.329935, 0.541209, 0.895656, 1.48642", \
            "0.110499, 0.232194, 0.277289, 0.3666, 0.550126, 0.895655, 1.48642", \
            "0.17422, 0.365117, 0.429705, 0.510354, 0.64437, 0.931173, 1.48697", \
            "0.278791, 0.577577, 0.679122, 0.800427, 0.950572, 1.15913, 1.60125" \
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
            "0.00316401, 0.00338216, 0.00339749, 0.00340737, 0.00341385, 0.00341548, 0.00341753", \
            "0.00304803, 0.00326334, 0.00331148, 0.00334805, 0.00337583, 0.00339246, 0.00340351", \
            "0.0030836, 0.00321052, 0.00326316, 0.00331184, 0.00334881, 0.00337444, 0.00339249", \
            "0.00323206, 0.00318759, 0.00322313, 0.0032686, 0.00331278, 0.00334841, 0.00337546", \
            "0.00363052, 0.00329842, 0.00327376, 0.00327513, 0.00329671, 0.00332734, 0.00335639", \
            "0.00457342, 0.00375388, 0.00360802, 0.0034946, 0.00342158, 0.00338821, 0.00338226", \
            "0.00667371, 0.00503531, 0.00466265, 0.00431582, 0.0040153, 0.00378393, 0.00362698" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000328844, -0.000130229, -0.000117601, -0.000109732, -0.000104949, -0.000102081, -0.000100447", \
            "-0.000474223, -0.000229113, -0.000185791, -0.000154474, -0.000133178, -0.000119297, -0.000110761", \
            "-0.000441363, -0.0002832, -0.000230867, -0.000188028, -0.000156403, -0.000134769, -0.000120932", \
            "-0.000285631, -0.000309058, -0.000268519, -0.000224351, -0.000185264, -0.000155361, -0.000134791", \
            "0.00013186, -0.00019673, -0.000215982, -0.000210448, -0.000189677, -0.000165013, -0.000143938", \
            "0.00110729, 0.000290805, 0.000140465, 2.57599e-05, -4.74666e-05, -8.45638e-05, -9.95568e-05", \
            "0.00324686, 0.00166589, 0.001278, 0.000913799, 0.000598764, 0.00035566, 0.000185937" \
          );
        }
      }
    }
  }
  cell (icvara_inv_2) {
    area : 10.8864;
    cell_leakage_power : 606.91;
    leakage_power () {
      value : 263.829;
      when : "!A";
    }
    leakage_power () {
      value : 949.991;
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
      capacitance : 0.00584881;
      rise_capacitance : 0.00584802;
      fall_capacitance : 0.0058496;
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
            "0.0245598, 0.0742672, 0.108085, 0.163841, 0.257076, 0.412383, 0.671171", \
            "0.0517934, 0.109101, 0.143069, 0.199016, 0.292428, 0.447869, 0.70675", \
            "0.0674397, 0.144344, 0.178291, 0.234229, 0.32768, 0.483183, 0.742123", \
            "0.0878087, 0.202003, 0.247224, 0.305367, 0.398765, 0.554261, 0.813231", \
            "0.11247, 0.281865, 0.350417, 0.435573, 0.541758, 0.69719, 0.95605", \
            "0.14006, 0.385487, 0.489227, 0.619199, 0.780924, 0.979561, 1.24221", \
            "0.166795, 0.512569, 0.665384, 0.861128, 1.10824, 1.41263, 1.78443" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0159013, 0.0850734, 0.133249, 0.212924, 0.346339, 0.568696, 0.939291", \
            "0.0324507, 0.0863282, 0.133256, 0.212942, 0.346351, 0.5687, 0.939282", \
            "0.0478448, 0.0978947, 0.137991, 0.21307, 0.346348, 0.568703, 0.939282", \
            "0.0725823, 0.136381, 0.166682, 0.228322, 0.348721, 0.568698, 0.939283", \
            "0.111023, 0.207987, 0.24593, 0.295797, 0.390529, 0.580983, 0.939281", \
            "0.171898, 0.320734, 0.37862, 0.450071, 0.541188, 0.685612, 0.984063", \
            "0.272782, 0.493736, 0.584569, 0.69588, 0.832171, 1.00097, 1.23173" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0229525, 0.0651541, 0.0938667, 0.141226, 0.220436, 0.35239, 0.572276", \
            "0.0503907, 0.101093, 0.129932, 0.177438, 0.256773, 0.388821, 0.608769", \
            "0.0669303, 0.136975, 0.166202, 0.213658, 0.293, 0.425076, 0.645054", \
            "0.0897543, 0.19418, 0.235366, 0.286949, 0.366081, 0.498063, 0.718009", \
            "0.119852, 0.276014, 0.338629, 0.416271, 0.512874, 0.64504, 0.864638", \
            "0.158419, 0.387532, 0.482875, 0.601827, 0.749435, 0.930363, 1.15912", \
            "0.207019, 0.534433, 0.676526, 0.85709, 1.08373, 1.36187, 1.70082" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0126358, 0.0677694, 0.106169, 0.169674, 0.276012, 0.453242, 0.748624", \
            "0.0285703, 0.0696573, 0.106196, 0.169691, 0.276017, 0.453245, 0.748625", \
            "0.0431809, 0.0822023, 0.11238, 0.170395, 0.276019, 0.453245, 0.748624", \
            "0.0672321, 0.120498, 0.14296, 0.188281, 0.280406, 0.453247, 0.748625", \
            "0.105461, 0.188253, 0.219539, 0.259344, 0.326965, 0.470864, 0.748908", \
            "0.166518, 0.297202, 0.345916, 0.405243, 0.479583, 0.584067, 0.805756", \
            "0.267585, 0.468478, 0.546767, 0.641037, 0.75483, 0.89357, 1.06943" \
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
            "0.00622971, 0.00663198, 0.00668109, 0.00671506, 0.0067389, 0.00674896, 0.00675706", \
            "0.00603479, 0.00631984, 0.00642756, 0.00652613, 0.00660886, 0.00666592, 0.00670402", \
            "0.00612138, 0.00623791, 0.00632492, 0.00642909, 0.00652783, 0.00660589, 0.00666499", \
            "0.00643834, 0.00628374, 0.00630435, 0.00636162, 0.00644376, 0.00653182, 0.00660792", \
            "0.00726592, 0.0066799, 0.00657422, 0.00650599, 0.00648762, 0.00651668, 0.00656978", \
            "0.00919864, 0.00789833, 0.00756904, 0.00726371, 0.00700835, 0.00682941, 0.00673351", \
            "0.0134627, 0.0110111, 0.0102817, 0.00953887, 0.0088198, 0.00817786, 0.00766096" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000362262, 1.41378e-05, 5.51133e-05, 8.32775e-05, 0.000101399, 0.000112448, 0.000119147", \
            "-0.000615842, -0.000267035, -0.000159824, -6.9029e-05, -6.41907e-08, 4.76843e-05, 7.91241e-05", \
            "-0.000532941, -0.000367075, -0.000266787, -0.000163348, -7.27993e-05, -3.79867e-06, 4.44356e-05", \
            "-0.000200185, -0.000334274, -0.00029808, -0.000229378, -0.000144644, -6.44945e-05, -3.92712e-07", \
            "0.000664022, 8.09197e-05, -2.20504e-05, -8.12489e-05, -8.97662e-05, -5.99564e-05, -1.46117e-05", \
            "0.00265612, 0.00138449, 0.00104407, 0.000728017, 0.00046775, 0.000288538, 0.000187848", \
            "0.00698886, 0.00468511, 0.0039478, 0.00317887, 0.0024248, 0.00175112, 0.00120848" \
          );
        }
      }
    }
  }
  cell (icvara_nand2_1) {
    area : 10.8864;
    cell_leakage_power : 311.815;
    leakage_power () {
      value : 41.9994;
      when : "!A&!B";
    }
    leakage_power () {
      value : 135.923;
      when : "!A&B";
    }
    leakage_power () {
      value : 119.349;
      when : "A&!B";
    }
    leakage_power () {
      value : 949.99;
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
      capacitance : 0.00305381;
      rise_capacitance : 0.00305333;
      fall_capacitance : 0.0030543;
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      related_bias_pin : "VBP VBN";
      max_transition : 2.5074;
      capacitance : 0.00309122;
      rise_capacitance : 0.00311642;
      fall_capacitance : 0.00306603;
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
            "0.0327748, 0.130626, 0.198, 0.309328, 0.495672, 0.806203, 1.32373", \
            "0.0644719, 0.16574, 0.233322, 0.344811, 0.531268, 0.841871, 1.35944", \
            "0.0855071, 0.200881, 0.268523, 0.38009, 0.566618, 0.877276, 1.39488", \
            "0.113899, 0.271787, 0.339524, 0.451117, 0.637695, 0.948405, 1.46606", \
            "0.149308, 0.387045, 0.477826, 0.593942, 0.780489, 1.09117, 1.60881", \
            "0.189923, 0.544197, 0.68297, 0.854083, 1.06639, 1.37708, 1.89452", \
            "0.230608, 0.745778, 0.956751, 1.21923, 1.54418, 1.94189, 2.46705" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0262045, 0.164548, 0.260904, 0.420261, 0.687089, 1.1318, 1.87299", \
            "0.0391254, 0.164569, 0.260919, 0.420269, 0.687089, 1.13179, 1.87298", \
            "0.0576391, 0.166423, 0.260921, 0.420269, 0.687087, 1.13179, 1.87298", \
            "0.087818, 0.189126, 0.269615, 0.420433, 0.687088, 1.13179, 1.87298", \
            "0.135297, 0.266429, 0.326982, 0.450249, 0.691458, 1.13179, 1.87298", \
            "0.209276, 0.409858, 0.485815, 0.585322, 0.774595, 1.15574, 1.87298", \
            "0.327911, 0.635774, 0.752059, 0.894907, 1.0766, 1.36499, 1.96186" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0468207, 0.199602, 0.304976, 0.479112, 0.770596, 1.25634, 2.06588", \
            "0.0768252, 0.230504, 0.336185, 0.510561, 0.802221, 1.28808, 2.0977", \
            "0.10044, 0.261818, 0.36754, 0.542007, 0.833758, 1.3197, 2.12936", \
            "0.134121, 0.325867, 0.431238, 0.605575, 0.897319, 1.38329, 2.193", \
            "0.180007, 0.448694, 0.56104, 0.734383, 1.02555, 1.51125, 2.32083", \
            "0.241431, 0.626992, 0.787493, 0.993737, 1.28461, 1.76871, 2.57734", \
            "0.323848, 0.86956, 1.10297, 1.40189, 1.78618, 2.28952, 3.09424" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.038308, 0.238157, 0.377317, 0.607462, 0.992822, 1.63509, 2.70552", \
            "0.0459449, 0.238165, 0.377325, 0.607467, 0.992827, 1.63508, 2.70552", \
            "0.0639083, 0.238169, 0.377321, 0.607469, 0.992827, 1.63508, 2.70552", \
            "0.0938978, 0.248942, 0.378348, 0.607465, 0.992826, 1.63508, 2.70552", \
            "0.141341, 0.307753, 0.412824, 0.616146, 0.992825, 1.63508, 2.70552", \
            "0.215049, 0.450788, 0.549447, 0.708167, 1.02894, 1.63606, 2.70552", \
            "0.332752, 0.679438, 0.818419, 0.998089, 1.25348, 1.75269, 2.72334" \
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
            "0.0359426, 0.133797, 0.201236, 0.312626, 0.499026, 0.809602, 1.32716", \
            "0.0694561, 0.169142, 0.236685, 0.348158, 0.534615, 0.845232, 1.36282", \
            "0.0934202, 0.204484, 0.272049, 0.383553, 0.570041, 0.88068, 1.39828", \
            "0.126518, 0.275661, 0.343289, 0.454777, 0.641261, 0.951906, 1.46951", \
            "0.168859, 0.393578, 0.482555, 0.597869, 0.784281, 1.09484, 1.61238", \
            "0.219151, 0.55501, 0.690912, 0.859766, 1.07046, 1.381, 1.89828", \
            "0.273792, 0.763367, 0.969921, 1.22879, 1.55093, 1.94658, 2.47109" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0299135, 0.168575, 0.265026, 0.424489, 0.691433, 1.13627, 1.87758", \
            "0.0403404, 0.168593, 0.265033, 0.424496, 0.691437, 1.13626, 1.87758", \
            "0.0587422, 0.1702, 0.265038, 0.424491, 0.691437, 1.13626, 1.87758", \
            "0.0892324, 0.191957, 0.273259, 0.424637, 0.691435, 1.13626, 1.87758", \
            "0.137392, 0.267762, 0.329394, 0.453724, 0.695632, 1.13626, 1.87758", \
            "0.211072, 0.411322, 0.487262, 0.587247, 0.777848, 1.15986, 1.87758", \
            "0.325073, 0.637208, 0.753556, 0.896444, 1.07821, 1.36795, 1.96586" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0514207, 0.203464, 0.308779, 0.482876, 0.774336, 1.26007, 2.0696", \
            "0.0821649, 0.235124, 0.340657, 0.514918, 0.806496, 1.29231, 2.10188", \
            "0.106726, 0.265267, 0.370931, 0.545317, 0.836993, 1.32287, 2.1325", \
            "0.143308, 0.325775, 0.431638, 0.606212, 0.898053, 1.38406, 2.19378", \
            "0.193088, 0.440399, 0.553253, 0.728237, 1.02037, 1.5066, 2.31648", \
            "0.259554, 0.617054, 0.766858, 0.969055, 1.26466, 1.75142, 2.56162", \
            "0.353402, 0.870871, 1.08546, 1.36196, 1.73031, 2.24036, 3.05172" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0383081, 0.238157, 0.377317, 0.607463, 0.992822, 1.63509, 2.70552", \
            "0.0416774, 0.23817, 0.377326, 0.607466, 0.992827, 1.63508, 2.70552", \
            "0.0533518, 0.238172, 0.377324, 0.607468, 0.992826, 1.63508, 2.70552", \
            "0.07696, 0.245342, 0.378091, 0.607467, 0.992825, 1.63508, 2.70552", \
            "0.120306, 0.287379, 0.402529, 0.614036, 0.992827, 1.63508, 2.70552", \
            "0.191757, 0.397471, 0.503808, 0.681155, 1.02006, 1.63638, 2.70552", \
            "0.300363, 0.590668, 0.717744, 0.900473, 1.18678, 1.72355, 2.72105" \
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
            "0.00382529, 0.00399846, 0.00401139, 0.00401977, 0.00402585, 0.00402648, 0.00402753", \
            "0.00362798, 0.00389314, 0.00393978, 0.00397375, 0.00399883, 0.00401346, 0.00402251", \
            "0.00362817, 0.00383202, 0.00389056, 0.00393974, 0.00397481, 0.00399844, 0.00401449", \
            "0.00373271, 0.00378149, 0.00383583, 0.0038918, 0.00393878, 0.00397441, 0.00399846", \
            "0.00406898, 0.00384542, 0.00384806, 0.00387443, 0.00391271, 0.00395034, 0.00398139", \
            "0.00490791, 0.00423898, 0.00412102, 0.0040397, 0.00399958, 0.00399021, 0.00399726", \
            "0.00683049, 0.00542491, 0.00508355, 0.00477092, 0.0045113, 0.00432293, 0.00420198" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000728727, 0.000870084, 0.000881292, 0.000888494, 0.000892966, 0.000895507, 0.000896665", \
            "0.000545721, 0.000772398, 0.00081343, 0.000843693, 0.000864844, 0.000878347, 0.000886197", \
            "0.0005494, 0.000716219, 0.000767083, 0.000809203, 0.000840924, 0.000862364, 0.000875685", \
            "0.000662025, 0.000681707, 0.000723978, 0.000769205, 0.000809512, 0.000839988, 0.000860656", \
            "0.00101011, 0.000771746, 0.000760517, 0.000771679, 0.000796931, 0.000824528, 0.000847577", \
            "0.00186587, 0.00121053, 0.00107847, 0.000977928, 0.000916026, 0.000887695, 0.000879507", \
            "0.00380587, 0.00247824, 0.00212808, 0.00179426, 0.00150385, 0.00128115, 0.00112861" \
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
            "0.0048073, 0.00490799, 0.00492553, 0.00494193, 0.00495894, 0.00497162, 0.00498676", \
            "0.00466867, 0.00483687, 0.00487222, 0.00490261, 0.00493092, 0.00495361, 0.00497275", \
            "0.00467257, 0.00480735, 0.0048477, 0.0048865, 0.00491891, 0.00494459, 0.00496873", \
            "0.00476924, 0.00479472, 0.00482937, 0.00486797, 0.00490388, 0.00493556, 0.0049617", \
            "0.00508548, 0.00489146, 0.00488211, 0.0048908, 0.00491082, 0.0049365, 0.00496064", \
            "0.00587546, 0.00530534, 0.00518729, 0.00509748, 0.00504069, 0.00501338, 0.00500652", \
            "0.00766253, 0.00650679, 0.00617594, 0.00586403, 0.00559644, 0.00539313, 0.00525327" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000583044, 0.000662663, 0.000669105, 0.000673239, 0.00067576, 0.000677094, 0.000677515", \
            "0.000441822, 0.000599539, 0.000625604, 0.000644656, 0.000658004, 0.000666394, 0.000671015", \
            "0.000407729, 0.000555601, 0.00059095, 0.000619405, 0.000640567, 0.000654634, 0.00066311", \
            "0.00041615, 0.000511261, 0.000548717, 0.00058455, 0.000614724, 0.000636717, 0.000651186", \
            "0.000573114, 0.00052627, 0.000540913, 0.000564936, 0.000593055, 0.000618299, 0.000637538", \
            "0.00117589, 0.000773516, 0.000711353, 0.000669576, 0.00064928, 0.000645413, 0.000649536", \
            "0.00279924, 0.00170025, 0.00144895, 0.00122443, 0.00103912, 0.000902313, 0.000811011" \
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
      capacitance : 0.00914026;
      rise_capacitance : 0.00914213;
      fall_capacitance : 0.00913839;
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
      capacitance : 0.00035412;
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
      capacitance : 0.00912399;
      rise_capacitance : 0.00912587;
      fall_capacitance : 0.00912211;
    }
    pin (PT) {
      direction : inout;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      related_bias_pin : "VBP VBN";
      capacitance : 0.00858537;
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
      capacitance : 0.00512276;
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
