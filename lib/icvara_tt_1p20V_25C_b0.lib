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
      capacitance : 0.00313224;
      rise_capacitance : 0.00313178;
      fall_capacitance : 0.00313269;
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
            "0.0192391, 0.0820524, 0.1251, 0.19618, 0.315118, 0.513298, 0.843565", \
            "0.0398754, 0.115514, 0.158664, 0.229868, 0.348914, 0.547172, 0.877492", \
            "0.0504908, 0.149186, 0.192318, 0.26351, 0.382576, 0.580867, 0.911215", \
            "0.0639876, 0.206127, 0.259461, 0.331357, 0.450378, 0.648642, 0.978992", \
            "0.079922, 0.2839, 0.362913, 0.461029, 0.586642, 0.78484, 1.11507", \
            "0.0966692, 0.383824, 0.500434, 0.646796, 0.829976, 1.05728, 1.38762", \
            "0.110271, 0.506763, 0.674168, 0.889228, 1.16284, 1.50322, 1.92424" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0118632, 0.101028, 0.163366, 0.266471, 0.43911, 0.726842, 1.20639", \
            "0.0293232, 0.10203, 0.163388, 0.266477, 0.439119, 0.726841, 1.20639", \
            "0.0419031, 0.112698, 0.166746, 0.266482, 0.439119, 0.726844, 1.20639", \
            "0.0616395, 0.149807, 0.192548, 0.277605, 0.439608, 0.726841, 1.20639", \
            "0.0928559, 0.222093, 0.270481, 0.338279, 0.472423, 0.732224, 1.20639", \
            "0.14381, 0.333132, 0.404883, 0.493965, 0.609866, 0.818723, 1.23223", \
            "0.230909, 0.501169, 0.609111, 0.743192, 0.909861, 1.11988, 1.44478" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.017817, 0.0677951, 0.102042, 0.158608, 0.253273, 0.411017, 0.673903", \
            "0.0390774, 0.103068, 0.137389, 0.194028, 0.288757, 0.446544, 0.70946", \
            "0.050978, 0.138189, 0.172763, 0.229364, 0.324084, 0.481878, 0.744801", \
            "0.0672249, 0.194584, 0.241339, 0.300657, 0.395234, 0.552945, 0.815827", \
            "0.0886288, 0.274612, 0.344676, 0.430978, 0.538496, 0.695838, 0.958458", \
            "0.11616, 0.383122, 0.488115, 0.618436, 0.780078, 0.979138, 1.24447", \
            "0.151049, 0.526486, 0.680312, 0.87509, 1.11978, 1.42115, 1.79087" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00904481, 0.0750332, 0.121334, 0.197908, 0.326128, 0.539828, 0.895994", \
            "0.0252786, 0.0769188, 0.12136, 0.197918, 0.326134, 0.539834, 0.895986", \
            "0.0373212, 0.0890233, 0.126611, 0.19818, 0.326136, 0.539834, 0.895987", \
            "0.0566777, 0.126525, 0.155105, 0.213255, 0.328485, 0.539833, 0.895986", \
            "0.087838, 0.193278, 0.230802, 0.278874, 0.368405, 0.551145, 0.895986", \
            "0.139038, 0.298833, 0.355884, 0.425474, 0.513446, 0.650175, 0.936789", \
            "0.22666, 0.463469, 0.551933, 0.659363, 0.790457, 0.952477, 1.17158" \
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
            "0.00387965, 0.00421692, 0.00424868, 0.00426993, 0.00428473, 0.00428957, 0.0042953", \
            "0.00388411, 0.00403152, 0.00410008, 0.00416052, 0.00420972, 0.00424256, 0.00426429", \
            "0.00407762, 0.00401241, 0.00405798, 0.00411642, 0.00417172, 0.00421356, 0.00424629", \
            "0.00457687, 0.0041508, 0.00412137, 0.00412691, 0.00415571, 0.00419355, 0.00422828", \
            "0.00574455, 0.00472168, 0.00453705, 0.00439559, 0.00430769, 0.00426953, 0.00426226", \
            "0.00830317, 0.00632404, 0.00585541, 0.00541765, 0.00504065, 0.00475449, 0.00456222", \
            "0.0136988, 0.0102938, 0.00932243, 0.00833467, 0.00737457, 0.00651241, 0.00580314" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000619931, -0.000301411, -0.000276712, -0.000260523, -0.000250459, -0.000244325, -0.000240592", \
            "-0.000673944, -0.000458, -0.000392452, -0.000340264, -0.000302421, -0.000277009, -0.000260455", \
            "-0.000498449, -0.00049544, -0.000438844, -0.000382223, -0.000334759, -0.000299845, -0.000275895", \
            "-1.54198e-05, -0.000392001, -0.000398811, -0.000378635, -0.000345792, -0.00031329, -0.000287141", \
            "0.00113622, 0.000128304, -3.36776e-05, -0.000146979, -0.000211155, -0.00023869, -0.000246288", \
            "0.00368176, 0.00166379, 0.00120755, 0.000796136, 0.000456446, 0.000206615, 3.89657e-05", \
            "0.00906739, 0.00555464, 0.00456633, 0.00358411, 0.00265523, 0.0018451, 0.00119548" \
          );
        }
      }
    }
  }
}
