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
}
