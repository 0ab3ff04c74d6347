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
      capacitance : 0.00303414;
      rise_capacitance : 0.00303375;
      fall_capacitance : 0.00303453;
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
            "0.0248054, 0.114977, 0.176873, 0.279123, 0.450254, 0.735421, 1.21067", \
            "0.0505279, 0.14859, 0.210658, 0.31307, 0.484323, 0.769573, 1.24487", \
            "0.0648562, 0.182434, 0.244493, 0.34693, 0.518234, 0.803531, 1.27887", \
            "0.0832131, 0.248951, 0.312854, 0.41523, 0.586506, 0.871813, 1.34718", \
            "0.105154, 0.347622, 0.439084, 0.552651, 0.723842, 1.009, 1.48427", \
            "0.128951, 0.477503, 0.614656, 0.784799, 0.996644, 1.28399, 1.75891", \
            "0.149945, 0.639386, 0.841256, 1.09626, 1.41589, 1.81027, 2.30947" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0170301, 0.144402, 0.233108, 0.379821, 0.62548, 1.03491, 1.71729", \
            "0.0339721, 0.14441, 0.23312, 0.379832, 0.625486, 1.03491, 1.71729", \
            "0.0491444, 0.148946, 0.233177, 0.379827, 0.625486, 1.03491, 1.71729", \
            "0.0730281, 0.177459, 0.247626, 0.381643, 0.625486, 1.03491, 1.71729", \
            "0.110107, 0.256937, 0.314205, 0.421928, 0.635955, 1.03491, 1.71729", \
            "0.169133, 0.388418, 0.469205, 0.571131, 0.737578, 1.07508, 1.71823", \
            "0.267035, 0.589022, 0.712143, 0.863156, 1.05236, 1.31703, 1.84452" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0233158, 0.100736, 0.153902, 0.241745, 0.388773, 0.633783, 1.04211", \
            "0.0497452, 0.135612, 0.188909, 0.276863, 0.423975, 0.669041, 1.0774", \
            "0.0654973, 0.17071, 0.223943, 0.31189, 0.459017, 0.704104, 1.11248", \
            "0.0873703, 0.238387, 0.294882, 0.382591, 0.529594, 0.774625, 1.18298", \
            "0.116751, 0.33911, 0.42234, 0.525259, 0.6718, 0.916427, 1.32454", \
            "0.155567, 0.47861, 0.603776, 0.758733, 0.951352, 1.2014, 1.60847", \
            "0.206616, 0.666354, 0.852021, 1.08516, 1.37651, 1.73539, 2.17983" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0136324, 0.115908, 0.187139, 0.304944, 0.502202, 0.830964, 1.3789", \
            "0.0298093, 0.115917, 0.187145, 0.30495, 0.502209, 0.830967, 1.3789", \
            "0.0442359, 0.121629, 0.187563, 0.304956, 0.502205, 0.830966, 1.3789", \
            "0.0675642, 0.151515, 0.204204, 0.308297, 0.502209, 0.830967, 1.3789", \
            "0.10462, 0.228414, 0.273485, 0.352401, 0.516914, 0.830968, 1.37889", \
            "0.164198, 0.353674, 0.420634, 0.503597, 0.625154, 0.881049, 1.38314", \
            "0.263169, 0.549927, 0.653826, 0.779623, 0.934875, 1.13499, 1.52746" \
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
            "0.00320702, 0.00343595, 0.00345346, 0.00346486, 0.00347212, 0.00347471, 0.00347704", \
            "0.00313501, 0.0033127, 0.00336191, 0.00340081, 0.00343007, 0.00344866, 0.00346099", \
            "0.00322613, 0.00327575, 0.00332176, 0.00336797, 0.00340502, 0.00343162, 0.00344994", \
            "0.00349781, 0.00331155, 0.00332177, 0.00334937, 0.00338293, 0.00341352, 0.00343684", \
            "0.00416431, 0.00358726, 0.00350247, 0.00345048, 0.00343073, 0.00343233, 0.00344265", \
            "0.00566738, 0.00445318, 0.00418819, 0.00395439, 0.00376935, 0.00364294, 0.00356726", \
            "0.00890156, 0.0066921, 0.00610542, 0.00552402, 0.00498058, 0.00451617, 0.00415949" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000330413, -0.000119487, -0.000104951, -9.56407e-05, -8.98894e-05, -8.65191e-05, -8.46707e-05", \
            "-0.000435832, -0.000223361, -0.00017813, -0.000144429, -0.000121073, -0.000105911, -9.63757e-05", \
            "-0.00034812, -0.000263515, -0.000215995, -0.000174569, -0.000142769, -0.000120717, -0.000106264", \
            "-7.04713e-05, -0.000233283, -0.000215807, -0.000187158, -0.000157395, -0.000132907, -0.000115174", \
            "0.000612201, 4.19583e-05, -3.59485e-05, -8.11089e-05, -9.9422e-05, -0.000102155, -9.88558e-05", \
            "0.00214155, 0.000937874, 0.000669205, 0.000436112, 0.00025439, 0.000128183, 4.6698e-05", \
            "0.00540596, 0.00326633, 0.00266532, 0.00206773, 0.00151204, 0.00104239, 0.000678679" \
          );
        }
      }
    }
  }
  cell (icvara_inv_2) {
    area : 10.8864;
    cell_leakage_power : 1405.54;
    leakage_power () {
      value : 743.581;
      when : "!A";
    }
    leakage_power () {
      value : 2067.49;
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
      capacitance : 0.00588859;
      rise_capacitance : 0.00588781;
      fall_capacitance : 0.00588937;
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
            "0.0231055, 0.0687665, 0.0998388, 0.151054, 0.236681, 0.379305, 0.616954", \
            "0.047379, 0.102227, 0.133418, 0.184798, 0.270585, 0.413343, 0.651086", \
            "0.0604602, 0.135498, 0.16729, 0.218637, 0.304445, 0.447242, 0.685034", \
            "0.0770621, 0.18617, 0.230758, 0.287029, 0.372774, 0.515529, 0.753317", \
            "0.0966825, 0.254075, 0.320521, 0.404129, 0.509254, 0.652933, 0.890566", \
            "0.11741, 0.3395, 0.43723, 0.562185, 0.720175, 0.916293, 1.16562", \
            "0.134427, 0.441471, 0.581101, 0.763574, 0.999085, 1.29473, 1.66055" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.014946, 0.0786233, 0.122978, 0.19633, 0.31916, 0.523875, 0.865067", \
            "0.0322038, 0.0809317, 0.123012, 0.19635, 0.319172, 0.52388, 0.865068", \
            "0.0466492, 0.094743, 0.130183, 0.197276, 0.319172, 0.523883, 0.865071", \
            "0.0693192, 0.134439, 0.162792, 0.217136, 0.324413, 0.523881, 0.865069", \
            "0.104677, 0.201895, 0.241003, 0.291226, 0.374832, 0.543944, 0.865563", \
            "0.161393, 0.305341, 0.364592, 0.438449, 0.532066, 0.664375, 0.928564", \
            "0.256377, 0.463366, 0.552677, 0.665411, 0.806054, 0.98028, 1.20429" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.02184, 0.0610532, 0.0877303, 0.131718, 0.205278, 0.327812, 0.531994", \
            "0.0468763, 0.0958179, 0.122578, 0.166692, 0.24037, 0.362993, 0.567239", \
            "0.0615102, 0.129704, 0.157738, 0.201754, 0.275402, 0.398036, 0.602298", \
            "0.0817084, 0.181306, 0.221856, 0.272786, 0.346184, 0.468654, 0.67284", \
            "0.108832, 0.253846, 0.314428, 0.390545, 0.486105, 0.611069, 0.814773", \
            "0.14462, 0.352036, 0.441774, 0.555934, 0.699906, 0.878342, 1.10023", \
            "0.191715, 0.482518, 0.612446, 0.78074, 0.99644, 1.26614, 1.59922" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0119531, 0.0630906, 0.0987053, 0.157608, 0.256235, 0.420616, 0.694585", \
            "0.0284315, 0.0660083, 0.0989747, 0.157629, 0.256246, 0.420622, 0.694589", \
            "0.0421505, 0.0803805, 0.107141, 0.159345, 0.256245, 0.420623, 0.694586", \
            "0.0643992, 0.118911, 0.141023, 0.181026, 0.263592, 0.42062, 0.694589", \
            "0.0998093, 0.182992, 0.215383, 0.256219, 0.317245, 0.44561, 0.696757", \
            "0.157038, 0.283828, 0.333776, 0.395273, 0.472045, 0.571932, 0.768697", \
            "0.252967, 0.441646, 0.518922, 0.614581, 0.732259, 0.876096, 1.05536" \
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
            "0.00634649, 0.00675945, 0.00681492, 0.00685345, 0.00688044, 0.00689243, 0.00690307", \
            "0.00624293, 0.00645356, 0.00655552, 0.00665455, 0.00674134, 0.00680233, 0.00684398", \
            "0.00644433, 0.00643056, 0.00649142, 0.00657865, 0.00666925, 0.00674623, 0.00680688", \
            "0.00701224, 0.00664117, 0.00660123, 0.00660426, 0.00664505, 0.00670704, 0.00676869", \
            "0.00838201, 0.00744388, 0.00722215, 0.00703417, 0.00690267, 0.00683865, 0.0068253", \
            "0.0114393, 0.00960841, 0.00907367, 0.0085385, 0.0080409, 0.00762988, 0.00733353", \
            "0.0179709, 0.0148237, 0.0137567, 0.0126108, 0.0114344, 0.0103083, 0.00931499" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000390169, 6.02934e-07, 4.7564e-05, 7.97452e-05, 0.000101205, 0.000114488, 0.000122418", \
            "-0.000559772, -0.000280075, -0.000175308, -8.20086e-05, -8.61566e-06, 4.33681e-05, 7.77928e-05", \
            "-0.000363655, -0.000326, -0.000248127, -0.000157539, -7.20541e-05, -3.77096e-06, 4.50824e-05", \
            "0.00021693, -0.000131497, -0.000153934, -0.000135426, -8.71955e-05, -2.98888e-05, 2.08434e-05", \
            "0.00161719, 0.000688429, 0.000470168, 0.00029309, 0.000176211, 0.000119099, 0.000101661", \
            "0.00472157, 0.0029336, 0.00238878, 0.00184419, 0.00134475, 0.000939125, 0.00064543", \
            "0.0113055, 0.00832263, 0.00725386, 0.00608423, 0.00487428, 0.00372039, 0.00271116" \
          );
        }
      }
    }
  }
  cell (icvara_nand2_1) {
    area : 10.8864;
    cell_leakage_power : 782.564;
    leakage_power () {
      value : 221.683;
      when : "!A&!B";
    }
    leakage_power () {
      value : 438.553;
      when : "!A&B";
    }
    leakage_power () {
      value : 404.981;
      when : "A&!B";
    }
    leakage_power () {
      value : 2065.04;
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
      capacitance : 0.00307369;
      rise_capacitance : 0.00307321;
      fall_capacitance : 0.00307418;
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      related_bias_pin : "VBP VBN";
      max_transition : 2.5074;
      capacitance : 0.00311154;
      rise_capacitance : 0.00313226;
      fall_capacitance : 0.00309082;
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
            "0.0307425, 0.120665, 0.182544, 0.284783, 0.455906, 0.741066, 1.2163", \
            "0.0598552, 0.154338, 0.216417, 0.318811, 0.490047, 0.775282, 1.25057", \
            "0.077821, 0.188107, 0.250221, 0.352678, 0.523974, 0.809257, 1.28458", \
            "0.10125, 0.255132, 0.318449, 0.420911, 0.592228, 0.877542, 1.35289", \
            "0.129379, 0.356263, 0.445824, 0.558113, 0.729437, 1.01467, 1.48997", \
            "0.159524, 0.489142, 0.623787, 0.791943, 1.00223, 1.2894, 1.76446", \
            "0.184574, 0.653083, 0.852295, 1.10508, 1.42293, 1.81591, 2.31452" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0246033, 0.151974, 0.240677, 0.38739, 0.633048, 1.04248, 1.72486", \
            "0.0393473, 0.151994, 0.240694, 0.387398, 0.633053, 1.04247, 1.72485", \
            "0.0569863, 0.155609, 0.240687, 0.387402, 0.633054, 1.04247, 1.72485", \
            "0.0852263, 0.182674, 0.253903, 0.388853, 0.633053, 1.04247, 1.72485", \
            "0.129196, 0.262444, 0.319054, 0.427821, 0.642852, 1.04247, 1.72485", \
            "0.198283, 0.398022, 0.476149, 0.576138, 0.743222, 1.08166, 1.72567", \
            "0.310095, 0.607048, 0.725548, 0.872706, 1.059, 1.32281, 1.85094" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0439236, 0.184181, 0.280871, 0.440634, 0.708045, 1.15367, 1.89632", \
            "0.0725799, 0.213939, 0.310906, 0.470901, 0.738483, 1.18422, 1.92696", \
            "0.0940114, 0.24425, 0.341189, 0.501228, 0.768877, 1.21467, 1.95746", \
            "0.124485, 0.30649, 0.402918, 0.562689, 0.830233, 1.27601, 2.0188", \
            "0.166698, 0.420623, 0.529062, 0.687642, 0.954337, 1.39962, 2.14214", \
            "0.225128, 0.581268, 0.735169, 0.934675, 1.20587, 1.64901, 2.39012", \
            "0.306988, 0.80015, 1.01878, 1.30372, 1.6745, 2.15508, 2.89124" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0358873, 0.2195, 0.347351, 0.558795, 0.912839, 1.50291, 2.48637", \
            "0.0450277, 0.219516, 0.347355, 0.558801, 0.912841, 1.50292, 2.48637", \
            "0.0625188, 0.219602, 0.34736, 0.558798, 0.912843, 1.50292, 2.48637", \
            "0.0904465, 0.234259, 0.350175, 0.558798, 0.912843, 1.50292, 2.48637", \
            "0.13414, 0.298488, 0.391757, 0.573202, 0.912845, 1.50292, 2.48637", \
            "0.202768, 0.434661, 0.533251, 0.678098, 0.963455, 1.50825, 2.48637", \
            "0.314009, 0.645544, 0.784825, 0.965397, 1.21023, 1.65376, 2.52193" \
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
            "0.0337636, 0.123659, 0.18559, 0.28788, 0.459048, 0.744244, 1.21951", \
            "0.064964, 0.157583, 0.219609, 0.321975, 0.4932, 0.778433, 1.25372", \
            "0.0857818, 0.191544, 0.25358, 0.355963, 0.527205, 0.812457, 1.28776", \
            "0.113602, 0.259179, 0.322039, 0.424392, 0.595608, 0.880843, 1.35614", \
            "0.148073, 0.362978, 0.450732, 0.561858, 0.733042, 1.01815, 1.49334", \
            "0.187457, 0.500141, 0.631958, 0.797836, 1.00638, 1.29314, 1.76803", \
            "0.22714, 0.671149, 0.865952, 1.11504, 1.42998, 1.82082, 2.31839" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0281914, 0.155858, 0.244659, 0.391473, 0.637239, 1.04678, 1.72928", \
            "0.0404688, 0.155877, 0.244669, 0.39148, 0.637241, 1.04678, 1.72927", \
            "0.0584106, 0.159157, 0.24468, 0.391481, 0.637244, 1.04678, 1.72928", \
            "0.0871957, 0.185224, 0.257293, 0.39283, 0.637241, 1.04678, 1.72927", \
            "0.13162, 0.263991, 0.321198, 0.431015, 0.646772, 1.04677, 1.72927", \
            "0.199396, 0.399736, 0.477787, 0.57776, 0.746171, 1.0855, 1.73006", \
            "0.305472, 0.607866, 0.726841, 0.874221, 1.06064, 1.32542, 1.85464" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0483196, 0.187883, 0.284512, 0.444236, 0.71162, 1.15722, 1.89987", \
            "0.0769198, 0.21763, 0.314477, 0.474373, 0.741883, 1.18757, 1.93028", \
            "0.0985509, 0.246125, 0.34309, 0.503102, 0.770708, 1.21647, 1.95922", \
            "0.130003, 0.303483, 0.400597, 0.560752, 0.828491, 1.27436, 2.01719", \
            "0.172962, 0.407897, 0.51572, 0.676534, 0.944443, 1.39044, 2.13336", \
            "0.2335, 0.564226, 0.707359, 0.900692, 1.17652, 1.62276, 2.36575", \
            "0.321074, 0.787208, 0.988484, 1.25144, 1.60349, 2.08766, 2.83126" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0358864, 0.2195, 0.347351, 0.558795, 0.912839, 1.50291, 2.48637", \
            "0.0404655, 0.219515, 0.347358, 0.558801, 0.912841, 1.50292, 2.48637", \
            "0.0526839, 0.219551, 0.347357, 0.558801, 0.91284, 1.50292, 2.48637", \
            "0.0761667, 0.229806, 0.34956, 0.558801, 0.912841, 1.50292, 2.48637", \
            "0.117714, 0.277214, 0.379804, 0.569949, 0.913007, 1.50292, 2.48637", \
            "0.183421, 0.384607, 0.486671, 0.647999, 0.951721, 1.50831, 2.48637", \
            "0.284178, 0.565474, 0.691139, 0.868968, 1.13832, 1.61822, 2.51667" \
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
            "0.00399932, 0.00418541, 0.00419997, 0.00420947, 0.00421567, 0.00421699, 0.00421786", \
            "0.00383252, 0.00407366, 0.00412251, 0.00415902, 0.00418561, 0.00420193, 0.0042108", \
            "0.00387938, 0.0040234, 0.00407845, 0.00412706, 0.00416355, 0.00418688, 0.00420275", \
            "0.00409292, 0.00402139, 0.00405564, 0.00409855, 0.00413844, 0.00416976, 0.00419164", \
            "0.00467119, 0.00423246, 0.00418121, 0.00416162, 0.00416522, 0.00417954, 0.00419441", \
            "0.00602677, 0.00500221, 0.00477306, 0.00458087, 0.00443977, 0.00435009, 0.00429796", \
            "0.00900815, 0.00707761, 0.00653286, 0.00599767, 0.00550986, 0.00510819, 0.00480806" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000641528, 0.000793371, 0.000806738, 0.00081531, 0.000820482, 0.000823298, 0.00082434", \
            "0.000482359, 0.00068922, 0.000732584, 0.000765478, 0.000788484, 0.000803594, 0.000812413", \
            "0.000531049, 0.00064347, 0.000691069, 0.000732774, 0.000764984, 0.000787553, 0.000801696", \
            "0.000747373, 0.000656806, 0.000679568, 0.000711917, 0.000744514, 0.000771322, 0.000790053", \
            "0.00132765, 0.000892031, 0.000828826, 0.000794822, 0.000785204, 0.000789502, 0.000797501", \
            "0.00268456, 0.00170055, 0.0014627, 0.00125447, 0.00109314, 0.000984023, 0.000916154", \
            "0.00566449, 0.00383567, 0.00329572, 0.00275029, 0.00223805, 0.00180527, 0.00147334" \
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
            "0.00495529, 0.00506128, 0.00507936, 0.00509601, 0.00511288, 0.00512433, 0.00513841", \
            "0.00484022, 0.00498982, 0.0050252, 0.00505576, 0.00508383, 0.00510528, 0.00512436", \
            "0.00488735, 0.00497277, 0.00500815, 0.0050439, 0.00507377, 0.00509823, 0.00512031", \
            "0.00508948, 0.00500857, 0.00502345, 0.0050474, 0.00507367, 0.00509712, 0.0051192", \
            "0.0056427, 0.00525116, 0.00518954, 0.00515259, 0.00513646, 0.00513591, 0.00514199", \
            "0.00693593, 0.00604584, 0.00581672, 0.00561557, 0.00545704, 0.00534749, 0.00527657", \
            "0.0097462, 0.0081537, 0.00762168, 0.00708253, 0.0065812, 0.00615865, 0.00583573" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000567195, 0.00065486, 0.000662754, 0.000667737, 0.000670626, 0.000672023, 0.000672199", \
            "0.000422454, 0.000583137, 0.000612374, 0.000634167, 0.000649199, 0.000658987, 0.000664398", \
            "0.000404283, 0.000539297, 0.000576299, 0.000607123, 0.0006302, 0.000646069, 0.000655677", \
            "0.000477207, 0.000517268, 0.000547715, 0.000579826, 0.000608243, 0.000630107, 0.000644675", \
            "0.000845459, 0.000633687, 0.000615542, 0.00061275, 0.000620834, 0.000633183, 0.000644068", \
            "0.00196892, 0.00120406, 0.00104867, 0.000919988, 0.000824274, 0.000761284, 0.000722375", \
            "0.0046196, 0.00297036, 0.00251989, 0.00208735, 0.00169968, 0.00138202, 0.00114195" \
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
      capacitance : 0.00905258;
      rise_capacitance : 0.00905422;
      fall_capacitance : 0.00905094;
    }
    pin (PB) {
      direction : inout;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      related_bias_pin : "VBP VBN";
      capacitance : 0.000342018;
    }
    pin (NT) {
      direction : inout;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      related_bias_pin : "VBP VBN";
      capacitance : 0.000354123;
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
      capacitance : 0.00882145;
      rise_capacitance : 0.00882306;
      fall_capacitance : 0.00881985;
    }
    pin (PT) {
      direction : inout;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      related_bias_pin : "VBP VBN";
      capacitance : 0.00850858;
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
      capacitance : 0.00509092;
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
