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
      capacitance : 0.00313832;
      rise_capacitance : 0.00313787;
      fall_capacitance : 0.00313878;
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
            "0.0188811, 0.080116, 0.122083, 0.191375, 0.307319, 0.500507, 0.822454", \
            "0.0386302, 0.113147, 0.155208, 0.224618, 0.340666, 0.533931, 0.85593", \
            "0.0486642, 0.146385, 0.188436, 0.257829, 0.37389, 0.567182, 0.889209", \
            "0.0613398, 0.201184, 0.254273, 0.324814, 0.440827, 0.634086, 0.956101", \
            "0.0762209, 0.275324, 0.353576, 0.451137, 0.575352, 0.768555, 1.09043", \
            "0.0915205, 0.369885, 0.484353, 0.628985, 0.810882, 1.03729, 1.35953", \
            "0.103096, 0.485626, 0.64851, 0.859019, 1.12872, 1.46619, 1.88514" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0117242, 0.0986138, 0.159431, 0.26002, 0.428447, 0.709159, 1.17701", \
            "0.0291283, 0.0998486, 0.159438, 0.260032, 0.428453, 0.709164, 1.177", \
            "0.0413232, 0.1112, 0.163396, 0.260028, 0.42845, 0.709164, 1.177", \
            "0.0604715, 0.148955, 0.190397, 0.272529, 0.429335, 0.709162, 1.177", \
            "0.0909987, 0.219743, 0.268554, 0.335281, 0.464794, 0.716093, 1.177", \
            "0.140987, 0.327691, 0.39983, 0.489692, 0.605701, 0.807526, 1.20717", \
            "0.226697, 0.491043, 0.598163, 0.732539, 0.900586, 1.11228, 1.42872" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.017523, 0.0663153, 0.0997469, 0.154963, 0.247367, 0.401342, 0.657947", \
            "0.0380188, 0.101197, 0.134687, 0.189975, 0.282438, 0.436458, 0.693091", \
            "0.049428, 0.135737, 0.169683, 0.22492, 0.317368, 0.471386, 0.728024", \
            "0.0650324, 0.190263, 0.23679, 0.295455, 0.387739, 0.54166, 0.798245", \
            "0.085763, 0.267185, 0.336536, 0.42231, 0.529434, 0.683005, 0.939294", \
            "0.112644, 0.371233, 0.474241, 0.602943, 0.763378, 0.961569, 1.22224", \
            "0.147151, 0.509002, 0.65859, 0.849147, 1.0902, 1.38883, 1.75658" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00895514, 0.0732597, 0.118444, 0.19317, 0.318298, 0.526845, 0.874421", \
            "0.0251303, 0.0754228, 0.118468, 0.193187, 0.31831, 0.526851, 0.874412", \
            "0.0368397, 0.0881418, 0.124386, 0.193609, 0.318303, 0.526847, 0.874415", \
            "0.0558128, 0.125857, 0.153919, 0.209934, 0.321334, 0.52685, 0.874414", \
            "0.0863968, 0.191422, 0.229286, 0.27744, 0.36359, 0.540073, 0.874414", \
            "0.136848, 0.2945, 0.35185, 0.422071, 0.510703, 0.643478, 0.919929", \
            "0.223464, 0.455384, 0.543183, 0.650825, 0.783021, 0.94646, 1.16278" \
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
            "0.00389227, 0.00423161, 0.00426466, 0.00428669, 0.00430168, 0.00430749, 0.00431317", \
            "0.00393214, 0.0040504, 0.00411696, 0.00417689, 0.00422667, 0.00425948, 0.00428216", \
            "0.00416548, 0.00404929, 0.00408655, 0.00413958, 0.00419167, 0.00423348, 0.00426516", \
            "0.00475077, 0.00423918, 0.00418944, 0.00417787, 0.00419466, 0.00422346, 0.00425314", \
            "0.00609793, 0.00493956, 0.00471452, 0.00453315, 0.00440963, 0.00434244, 0.00431512", \
            "0.00901877, 0.00684531, 0.00630447, 0.0057879, 0.00533059, 0.0049694, 0.00471608", \
            "0.0151391, 0.01149, 0.0104003, 0.00927361, 0.0081585, 0.0071343, 0.00627198" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000623019, -0.000300575, -0.000274775, -0.000257865, -0.00024724, -0.000240791, -0.000236866", \
            "-0.000644878, -0.000454701, -0.000390156, -0.000337967, -0.000299748, -0.00027393, -0.000257095", \
            "-0.00043071, -0.00047693, -0.000426826, -0.000374107, -0.000328719, -0.000294828, -0.000271413", \
            "0.000137814, -0.000326821, -0.000351926, -0.000346358, -0.000323968, -0.000298312, -0.0002765", \
            "0.00146933, 0.000315431, 0.000114012, -3.65123e-05, -0.000132652, -0.000184822, -0.00021004", \
            "0.00437856, 0.0021448, 0.00161296, 0.00112314, 0.00070695, 0.000389216, 0.000166503", \
            "0.0104911, 0.00670602, 0.00558606, 0.0044552, 0.00336874, 0.00240284, 0.00161077" \
          );
        }
      }
    }
  }
}
