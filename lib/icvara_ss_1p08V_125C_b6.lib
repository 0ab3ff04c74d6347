/* icvara_ss_1p08V_125C_b6.lib : written by icvara.characterise from ngspice runs */

library (icvara_ss_1p08V_125C_b6) {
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
  voltage_map (VBP, 0.883636);
  voltage_map (VBN, 0.196364);
  operating_conditions (icvara_ss_1p08V_125C_b6) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : icvara_ss_1p08V_125C_b6;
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
    cell_leakage_power : 702.765;
    leakage_power () {
      value : 371.791;
      when : "!A";
    }
    leakage_power () {
      value : 1033.74;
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
      capacitance : 0.00303385;
      rise_capacitance : 0.00303346;
      fall_capacitance : 0.00303424;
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
            "0.0248024, 0.114974, 0.176871, 0.279121, 0.450251, 0.735418, 1.21066", \
            "0.0505225, 0.148587, 0.210656, 0.313067, 0.48432, 0.76957, 1.24487", \
            "0.0648482, 0.182431, 0.24449, 0.346927, 0.518231, 0.803529, 1.27887", \
            "0.083202, 0.248948, 0.312851, 0.415227, 0.586503, 0.87181, 1.34717", \
            "0.105139, 0.347617, 0.43908, 0.552648, 0.723839, 1.009, 1.48427", \
            "0.12893, 0.477495, 0.61465, 0.784795, 0.996641, 1.28399, 1.7589", \
            "0.149917, 0.639376, 0.841248, 1.09625, 1.41588, 1.81027, 2.30947" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.017026, 0.144398, 0.233104, 0.379817, 0.625476, 1.0349, 1.71729", \
            "0.0339684, 0.144406, 0.233116, 0.379828, 0.625482, 1.0349, 1.71728", \
            "0.0491395, 0.148943, 0.233173, 0.379823, 0.625482, 1.0349, 1.71728", \
            "0.0730215, 0.177456, 0.247622, 0.381639, 0.625482, 1.0349, 1.71728", \
            "0.110096, 0.256934, 0.314203, 0.421925, 0.635951, 1.0349, 1.71728", \
            "0.169119, 0.388413, 0.469202, 0.571129, 0.737575, 1.07508, 1.71823", \
            "0.267015, 0.589016, 0.712139, 0.863153, 1.05236, 1.31703, 1.84452" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0233132, 0.100733, 0.153899, 0.241742, 0.38877, 0.63378, 1.04211", \
            "0.0497403, 0.135609, 0.188907, 0.276861, 0.423972, 0.669039, 1.0774", \
            "0.0654903, 0.170708, 0.223941, 0.311888, 0.459014, 0.704102, 1.11248", \
            "0.08736, 0.238384, 0.29488, 0.382589, 0.529592, 0.774622, 1.18298", \
            "0.116737, 0.339105, 0.422336, 0.525257, 0.671798, 0.916424, 1.32454", \
            "0.155547, 0.478604, 0.603772, 0.75873, 0.95135, 1.2014, 1.60847", \
            "0.206589, 0.666345, 0.852014, 1.08516, 1.37651, 1.73539, 2.17983" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0136291, 0.115905, 0.187136, 0.304941, 0.502199, 0.830961, 1.3789", \
            "0.0298067, 0.115914, 0.187142, 0.304947, 0.502206, 0.830964, 1.37889", \
            "0.0442324, 0.121626, 0.187559, 0.304953, 0.502202, 0.830963, 1.37889", \
            "0.0675579, 0.151513, 0.204202, 0.308294, 0.502205, 0.830964, 1.37889", \
            "0.104611, 0.228412, 0.273483, 0.352399, 0.516911, 0.830964, 1.37889", \
            "0.164185, 0.35367, 0.420631, 0.503595, 0.625151, 0.881047, 1.38314", \
            "0.26315, 0.549922, 0.653822, 0.77962, 0.934873, 1.13499, 1.52746" \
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
            "0.00320678, 0.00343575, 0.00345326, 0.00346466, 0.00347212, 0.00347471, 0.00347704", \
            "0.00313481, 0.0033125, 0.00336171, 0.00340061, 0.00343007, 0.00344866, 0.00345999", \
            "0.00322594, 0.00327555, 0.00332156, 0.00336777, 0.00340502, 0.00343062, 0.00344994", \
            "0.00349764, 0.00331135, 0.00332157, 0.00334917, 0.00338293, 0.00341352, 0.00343684", \
            "0.00416417, 0.00358706, 0.00350227, 0.00345028, 0.00342973, 0.00343133, 0.00344265", \
            "0.00566728, 0.00445308, 0.00418799, 0.00395419, 0.00376935, 0.00364294, 0.00356726", \
            "0.00890156, 0.0066919, 0.00610522, 0.00552382, 0.00497958, 0.00451617, 0.00415949" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000331066, -0.000120103, -0.000105568, -9.62565e-05, -9.05045e-05, -8.71341e-05, -8.52857e-05", \
            "-0.000436458, -0.000223979, -0.000178746, -0.000145045, -0.000121688, -0.000106526, -9.69906e-05", \
            "-0.000348726, -0.000264132, -0.000216612, -0.000175184, -0.000143384, -0.000121332, -0.000106879", \
            "-7.10554e-05, -0.000233898, -0.000216423, -0.000187773, -0.000158009, -0.000133523, -0.000115788", \
            "0.000611649, 4.13497e-05, -3.65604e-05, -8.17223e-05, -0.000100036, -0.000102769, -9.94699e-05", \
            "0.00214104, 0.000937277, 0.0006686, 0.000435502, 0.000253778, 0.00012757, 4.60842e-05", \
            "0.00540551, 0.00326575, 0.00266473, 0.00206713, 0.00151143, 0.00104178, 0.000678065" \
          );
        }
      }
    }
  }
}
