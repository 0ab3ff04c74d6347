/* icvara_tt_1p20V_25C_b3.lib : written by icvara.characterise from ngspice runs */

library (icvara_tt_1p20V_25C_b3) {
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
  voltage_map (VBP, 1.09091);
  voltage_map (VBN, 0.109091);
  operating_conditions (icvara_tt_1p20V_25C_b3) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : icvara_tt_1p20V_25C_b3;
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
    cell_leakage_power : 83.7695;
    leakage_power () {
      value : 49.064;
      when : "!A";
    }
    leakage_power () {
      value : 118.475;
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
      capacitance : 0.00314148;
      rise_capacitance : 0.00314103;
      fall_capacitance : 0.00314193;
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
            "0.018703, 0.0791456, 0.120572, 0.18897, 0.303417, 0.494109, 0.811895", \
            "0.03801, 0.111952, 0.153468, 0.221977, 0.336527, 0.527296, 0.845134", \
            "0.0477302, 0.144964, 0.186471, 0.254962, 0.369524, 0.560317, 0.878179", \
            "0.0600473, 0.198649, 0.251602, 0.321506, 0.43601, 0.626763, 0.944609", \
            "0.0743978, 0.270964, 0.348794, 0.446042, 0.56963, 0.760332, 1.07803", \
            "0.0890161, 0.362894, 0.476211, 0.619884, 0.801065, 1.02697, 1.34533", \
            "0.0996164, 0.475147, 0.635692, 0.843786, 1.11135, 1.44719, 1.86499" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0116533, 0.0974086, 0.157468, 0.256797, 0.423121, 0.700326, 1.16233", \
            "0.0289702, 0.0988, 0.157487, 0.256811, 0.423125, 0.700331, 1.16232", \
            "0.0409774, 0.110492, 0.161768, 0.256811, 0.423127, 0.700331, 1.16233", \
            "0.0599529, 0.148499, 0.189349, 0.270022, 0.424252, 0.70033, 1.16233", \
            "0.0901077, 0.218495, 0.267495, 0.333815, 0.461055, 0.708117, 1.16233", \
            "0.139594, 0.324849, 0.397125, 0.487379, 0.603625, 0.802038, 1.19482", \
            "0.224666, 0.485926, 0.59252, 0.726909, 0.895587, 1.10817, 1.42085" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0173756, 0.0655756, 0.0986005, 0.153143, 0.244421, 0.396516, 0.649988", \
            "0.0374928, 0.100253, 0.133333, 0.187944, 0.279278, 0.431416, 0.684916", \
            "0.0486456, 0.134477, 0.168129, 0.222681, 0.313998, 0.466134, 0.719637", \
            "0.063966, 0.188055, 0.234452, 0.292823, 0.383964, 0.535993, 0.789437", \
            "0.0843575, 0.263417, 0.332375, 0.417861, 0.524776, 0.676533, 0.929662", \
            "0.110895, 0.365277, 0.467224, 0.595043, 0.754815, 0.952531, 1.21101", \
            "0.145198, 0.500301, 0.647731, 0.836075, 1.07516, 1.37228, 1.73895" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00892198, 0.0723749, 0.117003, 0.190808, 0.314395, 0.520371, 0.863664", \
            "0.0250643, 0.0747073, 0.117047, 0.190827, 0.314401, 0.520377, 0.863658", \
            "0.0366529, 0.0877022, 0.123282, 0.191369, 0.314406, 0.520376, 0.863656", \
            "0.055344, 0.125504, 0.153373, 0.208314, 0.317811, 0.520375, 0.863656", \
            "0.0857099, 0.190444, 0.228468, 0.27674, 0.361248, 0.534622, 0.863658", \
            "0.135825, 0.292289, 0.349732, 0.420245, 0.50923, 0.640235, 0.911652", \
            "0.22196, 0.451393, 0.538777, 0.646399, 0.779072, 0.943232, 1.15853" \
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
            "0.00389937, 0.0042395, 0.00427325, 0.00429567, 0.00431065, 0.00431743, 0.00432308", \
            "0.00395921, 0.00406119, 0.00412644, 0.00418587, 0.00423564, 0.00426943, 0.00429107", \
            "0.00421504, 0.00407078, 0.00410314, 0.00415296, 0.00420363, 0.00424342, 0.00427507", \
            "0.00484854, 0.00429057, 0.00422932, 0.00420785, 0.00421662, 0.00424141, 0.00426806", \
            "0.00629559, 0.00506504, 0.0048176, 0.00461372, 0.0044696, 0.00438638, 0.00434703", \
            "0.00941756, 0.00714279, 0.00656265, 0.00600257, 0.00549954, 0.00509633, 0.00480698", \
            "0.0159405, 0.0121668, 0.011014, 0.00981257, 0.00861244, 0.00749823, 0.00654788" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000624207, -0.000300031, -0.000273661, -0.000256372, -0.000245459, -0.000238839, -0.000234814", \
            "-0.000627873, -0.000452155, -0.000388375, -0.000336359, -0.000298061, -0.000272102, -0.000255165", \
            "-0.000391755, -0.000465299, -0.000419074, -0.000368815, -0.000324836, -0.000291707, -0.000268721", \
            "0.000224832, -0.000288057, -0.000323606, -0.000326574, -0.000310457, -0.000289025, -0.000269949", \
            "0.00165661, 0.000424234, 0.00020073, 2.90657e-05, -8.55353e-05, -0.000152201, -0.000187964", \
            "0.00476794, 0.00242094, 0.00184739, 0.00131379, 0.000854335, 0.000497649, 0.000242869", \
            "0.0112842, 0.00736011, 0.00616948, 0.00495701, 0.00378285, 0.00272921, 0.00185585" \
          );
        }
      }
    }
  }
}
