/* icvara_ss_1p08V_125C_b3.lib : written by icvara.characterise from ngspice runs */

library (icvara_ss_1p08V_125C_b3) {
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
  voltage_map (VBP, 0.981818);
  voltage_map (VBN, 0.0981818);
  operating_conditions (icvara_ss_1p08V_125C_b3) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : icvara_ss_1p08V_125C_b3;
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
    cell_leakage_power : 430.472;
    leakage_power () {
      value : 201.845;
      when : "!A";
    }
    leakage_power () {
      value : 659.099;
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
      capacitance : 0.00302374;
      rise_capacitance : 0.00302334;
      fall_capacitance : 0.00302413;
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
            "0.025612, 0.119763, 0.184399, 0.291182, 0.469904, 0.767725, 1.26406", \
            "0.0528349, 0.154112, 0.218938, 0.325885, 0.504732, 0.802635, 1.29903", \
            "0.0685071, 0.188668, 0.253491, 0.360482, 0.539385, 0.837342, 1.33377", \
            "0.0888301, 0.257536, 0.323281, 0.430221, 0.609122, 0.907106, 1.40357", \
            "0.113429, 0.363276, 0.455518, 0.570544, 0.749345, 1.04722, 1.54363", \
            "0.140816, 0.504867, 0.644608, 0.816598, 1.02966, 1.32797, 1.82407", \
            "0.166856, 0.683935, 0.892833, 1.15373, 1.47772, 1.87502, 2.38624" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0175967, 0.150433, 0.242948, 0.395959, 0.652164, 1.07917, 1.79085", \
            "0.034098, 0.15045, 0.242964, 0.395964, 0.652168, 1.07916, 1.79085", \
            "0.0497884, 0.15389, 0.242957, 0.395969, 0.65217, 1.07916, 1.79085", \
            "0.0747711, 0.180296, 0.254968, 0.396857, 0.65217, 1.07916, 1.79085", \
            "0.11346, 0.259449, 0.317832, 0.432546, 0.659512, 1.07916, 1.79085", \
            "0.174648, 0.395615, 0.47507, 0.57575, 0.752565, 1.11107, 1.79087", \
            "0.275557, 0.605656, 0.727811, 0.87637, 1.06271, 1.33737, 1.89844" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0239284, 0.104291, 0.15949, 0.250697, 0.40336, 0.657763, 1.08174", \
            "0.0515444, 0.139807, 0.195145, 0.286467, 0.439216, 0.693675, 1.1177", \
            "0.0683481, 0.175492, 0.23079, 0.322122, 0.474895, 0.72938, 1.15342", \
            "0.0916255, 0.245415, 0.302898, 0.394034, 0.546717, 0.801168, 1.2252", \
            "0.122634, 0.351795, 0.435775, 0.539183, 0.691321, 0.945438, 1.36928", \
            "0.163067, 0.500341, 0.627938, 0.78466, 0.978459, 1.23515, 1.65809", \
            "0.215197, 0.70058, 0.892653, 1.13128, 1.42676, 1.78844, 2.23884" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0140348, 0.120292, 0.194295, 0.316689, 0.521627, 0.863191, 1.43246", \
            "0.0298942, 0.120317, 0.194314, 0.316695, 0.521631, 0.863193, 1.43246", \
            "0.0447984, 0.125007, 0.194451, 0.316699, 0.521633, 0.863193, 1.43246", \
            "0.0690211, 0.153126, 0.20911, 0.31895, 0.521633, 0.863192, 1.43246", \
            "0.107521, 0.230463, 0.275273, 0.359268, 0.533224, 0.863193, 1.43246", \
            "0.169044, 0.359736, 0.425504, 0.507223, 0.634384, 0.905573, 1.43439", \
            "0.27064, 0.564048, 0.66706, 0.790718, 0.9433, 1.14647, 1.56339" \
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
            "0.00318283, 0.00340691, 0.00342328, 0.00343385, 0.00344134, 0.00344267, 0.00344522", \
            "0.00308579, 0.00328508, 0.00333405, 0.00337192, 0.00340032, 0.00341865, 0.00342919", \
            "0.00314531, 0.00323836, 0.00328853, 0.0033366, 0.00337429, 0.00340062, 0.00341917", \
            "0.00334728, 0.0032394, 0.00326438, 0.00330274, 0.00334324, 0.00337757, 0.00340311", \
            "0.00386306, 0.0034194, 0.00336877, 0.00334764, 0.00335214, 0.00337146, 0.00339301", \
            "0.0050533, 0.00404979, 0.00385106, 0.00368523, 0.00356493, 0.00349225, 0.0034578", \
            "0.00765635, 0.00574417, 0.00527434, 0.00482291, 0.00441651, 0.00408484, 0.00384438" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.00033119, -0.000125855, -0.000112298, -0.000103755, -9.85112e-05, -9.54095e-05, -9.36595e-05", \
            "-0.000459362, -0.000227871, -0.000183338, -0.0001507, -0.000128309, -0.000113776, -0.000104691", \
            "-0.000402586, -0.00027675, -0.000226002, -0.000183304, -0.000151234, -0.000129191, -0.000114883", \
            "-0.000193694, -0.000279553, -0.000248585, -0.000210509, -0.000174819, -0.000146764, -0.000126995", \
            "0.000340078, -9.8266e-05, -0.000143011, -0.000158958, -0.000154248, -0.000140521, -0.00012624", \
            "0.00156, 0.000564353, 0.000361493, 0.000195086, 7.53989e-05, 9.50305e-07, -4.12307e-05", \
            "0.00419776, 0.00235222, 0.00186802, 0.00139988, 0.00097923, 0.000638492, 0.000386673" \
          );
        }
      }
    }
  }
  cell (icvara_inv_2) {
    area : 10.8864;
    cell_leakage_power : 860.945;
    leakage_power () {
      value : 403.689;
      when : "!A";
    }
    leakage_power () {
      value : 1318.2;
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
      capacitance : 0.00586778;
      rise_capacitance : 0.00586699;
      fall_capacitance : 0.00586857;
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
            "0.0238303, 0.0715141, 0.103956, 0.157436, 0.246858, 0.395808, 0.644001", \
            "0.0496481, 0.105691, 0.138265, 0.191929, 0.28152, 0.430603, 0.678891", \
            "0.0639686, 0.140059, 0.172847, 0.226483, 0.316106, 0.465245, 0.713585", \
            "0.0823914, 0.194295, 0.239244, 0.296304, 0.385872, 0.534987, 0.783345", \
            "0.104441, 0.268202, 0.33583, 0.420313, 0.526031, 0.67527, 0.9235", \
            "0.128474, 0.362543, 0.463539, 0.591291, 0.751391, 0.948939, 1.20435", \
            "0.150191, 0.476667, 0.623147, 0.812721, 1.05463, 1.35519, 1.7244" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.015418, 0.0818311, 0.12809, 0.204591, 0.332694, 0.546198, 0.902037", \
            "0.0324278, 0.0835756, 0.128105, 0.20461, 0.332699, 0.546206, 0.902027", \
            "0.0473063, 0.0962194, 0.133983, 0.205048, 0.332706, 0.546201, 0.90203", \
            "0.0710514, 0.13552, 0.16465, 0.22255, 0.336349, 0.546202, 0.90203", \
            "0.107887, 0.205232, 0.24373, 0.293436, 0.382417, 0.56208, 0.902037", \
            "0.166586, 0.313462, 0.372168, 0.444825, 0.537064, 0.674607, 0.955638", \
            "0.264365, 0.478783, 0.569231, 0.68164, 0.820264, 0.991613, 1.21755" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0223909, 0.0630978, 0.0907897, 0.136458, 0.212833, 0.340063, 0.552071", \
            "0.0486547, 0.098465, 0.126271, 0.17208, 0.248577, 0.375898, 0.587971", \
            "0.064227, 0.133434, 0.162007, 0.207741, 0.284232, 0.411573, 0.62367", \
            "0.0856928, 0.187893, 0.228787, 0.279961, 0.356207, 0.483426, 0.695473", \
            "0.114237, 0.265077, 0.326779, 0.40374, 0.499876, 0.62821, 0.83985", \
            "0.151366, 0.369805, 0.462526, 0.579297, 0.725276, 0.905085, 1.12999", \
            "0.199188, 0.508232, 0.644401, 0.819145, 1.04075, 1.31509, 1.6514" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0122878, 0.0654171, 0.102419, 0.163615, 0.266083, 0.436865, 0.721501", \
            "0.0284687, 0.0677722, 0.102522, 0.163634, 0.266096, 0.436873, 0.721505", \
            "0.0427489, 0.0812379, 0.109697, 0.164785, 0.266096, 0.436873, 0.721503", \
            "0.0658262, 0.119763, 0.141917, 0.184517, 0.271841, 0.436868, 0.721506", \
            "0.102594, 0.185802, 0.21763, 0.257906, 0.321909, 0.457962, 0.722492", \
            "0.161606, 0.2907, 0.340157, 0.400608, 0.4761, 0.5777, 0.786737", \
            "0.259938, 0.454975, 0.533029, 0.628301, 0.744226, 0.88547, 1.06226" \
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
            "0.00628253, 0.00669138, 0.00674366, 0.00677982, 0.00680489, 0.00681635, 0.00682544", \
            "0.00612712, 0.00637933, 0.00648541, 0.00658486, 0.00666984, 0.00672929, 0.00676939", \
            "0.00626338, 0.00632157, 0.00639776, 0.00649541, 0.00659178, 0.00666924, 0.00673033", \
            "0.00668952, 0.00643667, 0.00643095, 0.00646531, 0.00653068, 0.00660914, 0.00667923", \
            "0.0077549, 0.00700606, 0.00684884, 0.0067283, 0.00666147, 0.00665193, 0.00667902", \
            "0.0101847, 0.00863244, 0.00820982, 0.00780198, 0.00744105, 0.00716251, 0.0069816", \
            "0.0154546, 0.0126614, 0.0117748, 0.0108478, 0.00992321, 0.00906867, 0.00834576" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000379614, 5.49907e-06, 4.93708e-05, 7.94077e-05, 9.91596e-05, 0.000111308, 0.000118562", \
            "-0.000596585, -0.000278061, -0.000171115, -7.84474e-05, -6.92968e-06, 4.31094e-05, 7.6023e-05", \
            "-0.000464351, -0.000356084, -0.000264932, -0.000166137, -7.68107e-05, -7.31828e-06, 4.16477e-05", \
            "-2.33706e-05, -0.000254804, -0.000244162, -0.000196615, -0.00012655, -5.49988e-05, 4.33039e-06", \
            "0.00107624, 0.000334134, 0.000179833, 6.90337e-05, 1.41482e-05, 7.8179e-06, 2.77471e-05", \
            "0.00355978, 0.00204529, 0.00161244, 0.00119445, 0.000829109, 0.000552224, 0.000369941", \
            "0.00888992, 0.00625807, 0.00536733, 0.00441635, 0.0034581, 0.00257281, 0.00182761" \
          );
        }
      }
    }
  }
  cell (icvara_nand2_1) {
    area : 10.8864;
    cell_leakage_power : 448.113;
    leakage_power () {
      value : 73.0313;
      when : "!A&!B";
    }
    leakage_power () {
      value : 212.028;
      when : "!A&B";
    }
    leakage_power () {
      value : 189.273;
      when : "A&!B";
    }
    leakage_power () {
      value : 1318.12;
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
      capacitance : 0.0030633;
      rise_capacitance : 0.00306281;
      fall_capacitance : 0.00306379;
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      related_bias_pin : "VBP VBN";
      max_transition : 2.5074;
      capacitance : 0.00310102;
      rise_capacitance : 0.0031241;
      fall_capacitance : 0.00307794;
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
            "0.0317572, 0.125638, 0.190257, 0.29703, 0.475745, 0.77356, 1.26989", \
            "0.0622267, 0.160066, 0.224888, 0.33182, 0.510648, 0.808537, 1.30492", \
            "0.0817315, 0.194544, 0.25942, 0.366424, 0.545321, 0.84326, 1.33968", \
            "0.10763, 0.263731, 0.329094, 0.436115, 0.61505, 0.913034, 1.40949", \
            "0.139318, 0.372085, 0.462334, 0.576253, 0.755173, 1.05311, 1.54954", \
            "0.174613, 0.517185, 0.654141, 0.823966, 1.03536, 1.33367, 1.82988", \
            "0.207421, 0.699728, 0.905301, 1.16348, 1.48532, 1.88097, 2.39168" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0253916, 0.158226, 0.250744, 0.403756, 0.659961, 1.08697, 1.79864", \
            "0.0392756, 0.158243, 0.250758, 0.403767, 0.659967, 1.08696, 1.79864", \
            "0.0573723, 0.160906, 0.250762, 0.403764, 0.659966, 1.08696, 1.79864", \
            "0.0866335, 0.185765, 0.261562, 0.404406, 0.659967, 1.08696, 1.79864", \
            "0.132299, 0.264632, 0.32283, 0.438709, 0.666735, 1.08696, 1.79864", \
            "0.203713, 0.404435, 0.481435, 0.58056, 0.758374, 1.11794, 1.79864", \
            "0.318763, 0.622033, 0.739731, 0.884783, 1.06858, 1.34308, 1.90504" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0453411, 0.191835, 0.292845, 0.459756, 0.73914, 1.20472, 1.98064", \
            "0.0747047, 0.222189, 0.323493, 0.490642, 0.770201, 1.2359, 2.0119", \
            "0.0972314, 0.253018, 0.354331, 0.521552, 0.801192, 1.26696, 2.043", \
            "0.129244, 0.316186, 0.417076, 0.584105, 0.863696, 1.32947, 2.10555", \
            "0.17316, 0.434876, 0.545139, 0.711044, 0.989939, 1.45534, 2.23123", \
            "0.232905, 0.60429, 0.761713, 0.964744, 1.24534, 1.7089, 2.48364", \
            "0.314813, 0.834546, 1.06101, 1.35341, 1.73133, 2.22255, 2.9929" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0370774, 0.228767, 0.362242, 0.582988, 0.952608, 1.56864, 2.59536", \
            "0.0454561, 0.228779, 0.362246, 0.582994, 0.952613, 1.56864, 2.59536", \
            "0.063246, 0.228782, 0.362252, 0.582993, 0.952611, 1.56864, 2.59536", \
            "0.0922685, 0.241454, 0.364048, 0.582995, 0.952612, 1.56864, 2.59536", \
            "0.137776, 0.303066, 0.402069, 0.594327, 0.952612, 1.56864, 2.59536", \
            "0.208777, 0.443119, 0.541696, 0.692825, 0.995611, 1.57133, 2.59536", \
            "0.323023, 0.662915, 0.802343, 0.982507, 1.23155, 1.70226, 2.62118" \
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
            "0.0348505, 0.128717, 0.193396, 0.300225, 0.47899, 0.776846, 1.27321", \
            "0.0672464, 0.163384, 0.228164, 0.335072, 0.513896, 0.811791, 1.30818", \
            "0.0896783, 0.198066, 0.26286, 0.369797, 0.548646, 0.846561, 1.34296", \
            "0.120135, 0.267693, 0.33277, 0.439685, 0.618521, 0.916432, 1.41284", \
            "0.158436, 0.378705, 0.467151, 0.580087, 0.75887, 1.05668, 1.553", \
            "0.203117, 0.52808, 0.662188, 0.829748, 1.03942, 1.3375, 1.83355", \
            "0.250045, 0.717475, 0.918662, 1.1732, 1.4922, 1.88576, 2.39563" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0290386, 0.162183, 0.254796, 0.407911, 0.664227, 1.09135, 1.80315", \
            "0.0403925, 0.162187, 0.254808, 0.407917, 0.664231, 1.09135, 1.80315", \
            "0.0586272, 0.164573, 0.254804, 0.407918, 0.664232, 1.09135, 1.80315", \
            "0.0883079, 0.188451, 0.265077, 0.408496, 0.664232, 1.09135, 1.80315", \
            "0.134638, 0.266068, 0.325108, 0.442045, 0.670777, 1.09135, 1.80315", \
            "0.205252, 0.406054, 0.482992, 0.582336, 0.761472, 1.12192, 1.80315", \
            "0.31505, 0.623297, 0.741208, 0.886353, 1.07022, 1.34587, 1.9089" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0498482, 0.195621, 0.296571, 0.463443, 0.742802, 1.20836, 1.98428", \
            "0.0796082, 0.226362, 0.327531, 0.494572, 0.774053, 1.2397, 2.01566", \
            "0.102698, 0.255712, 0.357008, 0.52417, 0.803749, 1.26947, 2.04548", \
            "0.136685, 0.314693, 0.416167, 0.583502, 0.863235, 1.32907, 2.10517", \
            "0.182828, 0.424415, 0.53479, 0.702502, 0.982479, 1.4485, 2.22474", \
            "0.246032, 0.590891, 0.737559, 0.93545, 1.22084, 1.68728, 2.46373", \
            "0.336704, 0.828867, 1.03726, 1.30744, 1.66795, 2.16453, 2.94192" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0370786, 0.228767, 0.362242, 0.582988, 0.952608, 1.56864, 2.59536", \
            "0.0410599, 0.228778, 0.362247, 0.582995, 0.952613, 1.56864, 2.59536", \
            "0.053011, 0.228773, 0.362251, 0.582993, 0.952613, 1.56864, 2.59536", \
            "0.0765948, 0.23743, 0.363636, 0.582994, 0.952611, 1.56864, 2.59536", \
            "0.119137, 0.282167, 0.390948, 0.591679, 0.952611, 1.56864, 2.59536", \
            "0.187731, 0.391344, 0.49544, 0.664257, 0.985365, 1.57162, 2.59536", \
            "0.291995, 0.5786, 0.705091, 0.885259, 1.16214, 1.67002, 2.61759" \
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
            "0.00390775, 0.0040875, 0.00410136, 0.00411032, 0.0041163, 0.0041176, 0.0041191", \
            "0.00372299, 0.00397857, 0.00402653, 0.00406189, 0.00408827, 0.00410357, 0.00411308", \
            "0.0037433, 0.00392124, 0.00397881, 0.00402827, 0.00406425, 0.00408755, 0.00410405", \
            "0.00389515, 0.00389039, 0.00393655, 0.00398751, 0.00403219, 0.00406649, 0.00409", \
            "0.00433709, 0.00401608, 0.00399545, 0.0040026, 0.00402708, 0.00405539, 0.00407989", \
            "0.00540391, 0.00457026, 0.00440303, 0.00427359, 0.00418987, 0.00414817, 0.00413067", \
            "0.00779668, 0.00614043, 0.005707, 0.00529526, 0.00493544, 0.00465574, 0.00446024" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000683643, 0.000830759, 0.000843052, 0.00085084, 0.00085566, 0.000858362, 0.00085952", \
            "0.000510464, 0.000729378, 0.000771783, 0.000803458, 0.000825595, 0.000839981, 0.000848342", \
            "0.000533847, 0.000676974, 0.000726892, 0.000769272, 0.000801539, 0.000823781, 0.000837614", \
            "0.000691786, 0.000662082, 0.000696301, 0.000736549, 0.000774102, 0.00080356, 0.000823711", \
            "0.00114161, 0.000813674, 0.000779832, 0.000771869, 0.00078282, 0.000801263, 0.000818567", \
            "0.00221828, 0.00141148, 0.00123229, 0.00108462, 0.000980106, 0.000917951, 0.00088539", \
            "0.00461941, 0.00305578, 0.00261985, 0.00219129, 0.00180329, 0.00148985, 0.00126137" \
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
            "0.00487686, 0.00498024, 0.00499822, 0.00501481, 0.00503144, 0.00504382, 0.00505945", \
            "0.00474754, 0.00490851, 0.00494409, 0.00497478, 0.00500341, 0.00502579, 0.00504443", \
            "0.00476991, 0.00488369, 0.00492227, 0.00496006, 0.00499139, 0.00501677, 0.00504041", \
            "0.00491201, 0.00489074, 0.00491722, 0.00495001, 0.00498234, 0.00501072, 0.00503536", \
            "0.00533119, 0.00504834, 0.00501662, 0.00500621, 0.00501224, 0.00502662, 0.00504426", \
            "0.00634199, 0.00562404, 0.00545713, 0.00531921, 0.00522004, 0.00515842, 0.00512506", \
            "0.00857998, 0.00721625, 0.00679403, 0.00638152, 0.00601265, 0.00571503, 0.00549867" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000573231, 0.000657029, 0.000664203, 0.000668683, 0.000671396, 0.000672791, 0.000673151", \
            "0.000429607, 0.000589687, 0.000617347, 0.000637746, 0.000651924, 0.000661048, 0.000666069", \
            "0.000401734, 0.000545171, 0.000581598, 0.000611382, 0.00063359, 0.00064866, 0.000657722", \
            "0.000435532, 0.000508793, 0.000543871, 0.000578746, 0.00060869, 0.000631126, 0.000645894", \
            "0.000679858, 0.000563918, 0.000565445, 0.000579056, 0.000599683, 0.000620426, 0.000636855", \
            "0.00151, 0.000944631, 0.000843078, 0.00076524, 0.00071428, 0.000686925, 0.000674387", \
            "0.00358821, 0.00222975, 0.00188982, 0.00157504, 0.00130343, 0.00109109, 0.000938986" \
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
      capacitance : 0.00908629;
      rise_capacitance : 0.00908804;
      fall_capacitance : 0.00908454;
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
      capacitance : 0.00896937;
      rise_capacitance : 0.00897114;
      fall_capacitance : 0.0089676;
    }
    pin (PT) {
      direction : inout;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      related_bias_pin : "VBP VBN";
      capacitance : 0.00854775;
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
      capacitance : 0.00510718;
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
