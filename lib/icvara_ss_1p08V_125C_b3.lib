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
      capacitance : 0.00302345;
      rise_capacitance : 0.00302306;
      fall_capacitance : 0.00302384;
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
            "0.0256089, 0.119761, 0.184396, 0.29118, 0.469901, 0.767722, 1.26406", \
            "0.0528292, 0.154109, 0.218935, 0.325882, 0.504729, 0.802632, 1.29903", \
            "0.068499, 0.188665, 0.253488, 0.360479, 0.539382, 0.837339, 1.33377", \
            "0.0888187, 0.257532, 0.323279, 0.430218, 0.609119, 0.907103, 1.40357", \
            "0.113413, 0.363271, 0.455514, 0.570541, 0.749342, 1.04721, 1.54362", \
            "0.140794, 0.50486, 0.644602, 0.816594, 1.02966, 1.32797, 1.82407", \
            "0.166826, 0.683924, 0.892825, 1.15372, 1.47771, 1.87502, 2.38623" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0175926, 0.150429, 0.242944, 0.395955, 0.65216, 1.07917, 1.79085", \
            "0.0340949, 0.150446, 0.24296, 0.395959, 0.652163, 1.07916, 1.79084", \
            "0.0497839, 0.153886, 0.242953, 0.395965, 0.652166, 1.07916, 1.79084", \
            "0.0747643, 0.180293, 0.254965, 0.396853, 0.652166, 1.07916, 1.79084", \
            "0.113449, 0.259447, 0.317829, 0.432542, 0.659509, 1.07916, 1.79084", \
            "0.174633, 0.39561, 0.475067, 0.575748, 0.752562, 1.11107, 1.79086", \
            "0.275536, 0.605649, 0.727806, 0.876367, 1.0627, 1.33737, 1.89844" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0239256, 0.104289, 0.159488, 0.250695, 0.403357, 0.65776, 1.08174", \
            "0.0515393, 0.139804, 0.195143, 0.286465, 0.439213, 0.693673, 1.11769", \
            "0.0683407, 0.17549, 0.230787, 0.32212, 0.474892, 0.729378, 1.15342", \
            "0.0916151, 0.245412, 0.302895, 0.394031, 0.546715, 0.801165, 1.2252", \
            "0.122619, 0.351791, 0.435771, 0.539181, 0.691319, 0.945436, 1.36928", \
            "0.163045, 0.500334, 0.627933, 0.784656, 0.978456, 1.23515, 1.65809", \
            "0.215167, 0.70057, 0.892646, 1.13127, 1.42676, 1.78844, 2.23884" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0140313, 0.120288, 0.194291, 0.316686, 0.521624, 0.863188, 1.43246", \
            "0.0298917, 0.120314, 0.194311, 0.316691, 0.521628, 0.863189, 1.43246", \
            "0.0447946, 0.125004, 0.194447, 0.316695, 0.52163, 0.86319, 1.43246", \
            "0.0690149, 0.153124, 0.209107, 0.318947, 0.52163, 0.863189, 1.43246", \
            "0.107511, 0.230461, 0.275271, 0.359266, 0.533221, 0.86319, 1.43246", \
            "0.16903, 0.359732, 0.425502, 0.507221, 0.634382, 0.90557, 1.43439", \
            "0.27062, 0.564043, 0.667056, 0.790715, 0.943298, 1.14647, 1.56339" \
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
            "0.0031827, 0.00340681, 0.00342318, 0.00343375, 0.00344134, 0.00344267, 0.00344522", \
            "0.00308569, 0.00328498, 0.00333395, 0.00337192, 0.00340032, 0.00341865, 0.00342919", \
            "0.00314522, 0.00323826, 0.00328843, 0.0033365, 0.00337429, 0.00340062, 0.00341917", \
            "0.00334721, 0.0032393, 0.00326428, 0.00330264, 0.00334324, 0.00337757, 0.00340211", \
            "0.00386302, 0.0034194, 0.00336867, 0.00334754, 0.00335214, 0.00337146, 0.00339301", \
            "0.00505331, 0.00404969, 0.00385096, 0.00368513, 0.00356493, 0.00349225, 0.0034578", \
            "0.00765642, 0.00574407, 0.00527424, 0.00482281, 0.00441551, 0.00408484, 0.00384338" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000331952, -0.000126578, -0.000113021, -0.00010448, -9.92335e-05, -9.61317e-05, -9.43817e-05", \
            "-0.0004601, -0.000228596, -0.000184062, -0.000151423, -0.000129032, -0.000114498, -0.000105413", \
            "-0.000403305, -0.000277475, -0.000226725, -0.000184027, -0.000151956, -0.000129914, -0.000115605", \
            "-0.000194392, -0.000280275, -0.000249307, -0.000211231, -0.00017554, -0.000147487, -0.000127716", \
            "0.000339409, -9.89838e-05, -0.000143731, -0.000159679, -0.00015497, -0.000141241, -0.000126963", \
            "0.00155937, 0.000563645, 0.000360778, 0.000194368, 7.4679e-05, 2.30795e-07, -4.19516e-05", \
            "0.00419719, 0.00235152, 0.00186732, 0.00139917, 0.000978514, 0.000637773, 0.000385953" \
          );
        }
      }
    }
  }
}
