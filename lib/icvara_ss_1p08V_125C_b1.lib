/* icvara_ss_1p08V_125C_b1.lib : written by icvara.characterise from ngspice runs */

library (icvara_ss_1p08V_125C_b1) {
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
  voltage_map (VBP, 1.04727);
  voltage_map (VBN, 0.0327273);
  operating_conditions (icvara_ss_1p08V_125C_b1) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : icvara_ss_1p08V_125C_b1;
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
    cell_leakage_power : 336.754;
    leakage_power () {
      value : 150.015;
      when : "!A";
    }
    leakage_power () {
      value : 523.492;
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
      capacitance : 0.00301733;
      rise_capacitance : 0.00301694;
      fall_capacitance : 0.00301772;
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
            "0.0261518, 0.122962, 0.189431, 0.299248, 0.48305, 0.789338, 1.29979", \
            "0.0543246, 0.15777, 0.224436, 0.334416, 0.518343, 0.824715, 1.33522", \
            "0.070898, 0.192762, 0.259431, 0.369467, 0.553456, 0.859881, 1.37043", \
            "0.0926128, 0.262964, 0.33011, 0.440099, 0.624097, 0.93056, 1.44114", \
            "0.119091, 0.373264, 0.465917, 0.58222, 0.766109, 1.07248, 1.58302", \
            "0.149015, 0.52265, 0.663796, 0.836771, 1.05048, 1.35681, 1.86707", \
            "0.178608, 0.71359, 0.926578, 1.19074, 1.51706, 1.91591, 2.43642" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01798, 0.154483, 0.249552, 0.406787, 0.670064, 1.10886, 1.84018", \
            "0.0341109, 0.154502, 0.249562, 0.406797, 0.670067, 1.10885, 1.84017", \
            "0.0501087, 0.157329, 0.249569, 0.406795, 0.67007, 1.10885, 1.84018", \
            "0.0758264, 0.182337, 0.260064, 0.407251, 0.670067, 1.10885, 1.84017", \
            "0.115649, 0.260833, 0.320416, 0.439967, 0.675686, 1.10885, 1.84018", \
            "0.178385, 0.399759, 0.478376, 0.578852, 0.763106, 1.13589, 1.84017", \
            "0.281484, 0.615919, 0.737043, 0.883909, 1.06859, 1.35176, 1.93585" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0243423, 0.106673, 0.163234, 0.256696, 0.413134, 0.67383, 1.1083", \
            "0.0527539, 0.142581, 0.19929, 0.29287, 0.449392, 0.710145, 1.14465", \
            "0.0702294, 0.178637, 0.235315, 0.328912, 0.485466, 0.746246, 1.18078", \
            "0.0944836, 0.249889, 0.308151, 0.401577, 0.558059, 0.818817, 1.25335", \
            "0.126664, 0.359936, 0.444332, 0.548179, 0.704158, 0.96462, 1.39898", \
            "0.16824, 0.514522, 0.643497, 0.801206, 0.995669, 1.25729, 1.69083", \
            "0.221133, 0.723391, 0.919325, 1.16111, 1.45891, 1.82216, 2.27745" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0143062, 0.123237, 0.1991, 0.32457, 0.534659, 0.884807, 1.46839", \
            "0.0299091, 0.123259, 0.199113, 0.32458, 0.534664, 0.884803, 1.46838", \
            "0.0450561, 0.127345, 0.199147, 0.324581, 0.534663, 0.884804, 1.46838", \
            "0.0699695, 0.154315, 0.21253, 0.326228, 0.534663, 0.884804, 1.46838", \
            "0.109512, 0.231648, 0.276589, 0.364099, 0.544428, 0.884803, 1.46838", \
            "0.17247, 0.363399, 0.428377, 0.509356, 0.640956, 0.922522, 1.46929", \
            "0.276003, 0.573146, 0.675235, 0.797336, 0.948261, 1.15478, 1.58841" \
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
            "0.00316983, 0.00339002, 0.00340574, 0.00341579, 0.00342272, 0.00342427, 0.00342619", \
            "0.00305959, 0.0032701, 0.00331852, 0.00335557, 0.0033837, 0.00340025, 0.00341117", \
            "0.00310242, 0.00321898, 0.003271, 0.00331955, 0.00335668, 0.00338223, 0.00340115", \
            "0.00326719, 0.00320304, 0.00323546, 0.00327891, 0.00332164, 0.00335719, 0.00338411", \
            "0.00370162, 0.00333456, 0.00330198, 0.00329663, 0.00331356, 0.00334111, 0.00336803", \
            "0.00472076, 0.00384271, 0.00368053, 0.00355118, 0.00346341, 0.00341896, 0.00340388", \
            "0.00697656, 0.0052495, 0.00484642, 0.00446726, 0.0041341, 0.00387265, 0.00369057" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000329848, -0.000128927, -0.000115998, -0.000107903, -0.000102981, -0.000100037, -9.83636e-05", \
            "-0.000470041, -0.000228954, -0.000185187, -0.000153411, -0.000131742, -0.000117636, -0.000108919", \
            "-0.000429853, -0.000281614, -0.000229664, -0.000186776, -0.000154943, -0.000133133, -0.000119123", \
            "-0.000257861, -0.000300685, -0.000262974, -0.000220536, -0.00018236, -0.00015292, -0.000132512", \
            "0.000195319, -0.000167658, -0.000194683, -0.000195593, -0.000179542, -0.000158025, -0.000138855", \
            "0.00124614, 0.000372895, 0.000206329, 7.58089e-05, -1.14563e-05, -5.9674e-05, -8.26625e-05", \
            "0.00353972, 0.00187371, 0.00145575, 0.00105937, 0.000711937, 0.000439192, 0.000244842" \
          );
        }
      }
    }
  }
  cell (icvara_inv_2) {
    area : 10.8864;
    cell_leakage_power : 673.505;
    leakage_power () {
      value : 300.029;
      when : "!A";
    }
    leakage_power () {
      value : 1046.98;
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
      capacitance : 0.00585496;
      rise_capacitance : 0.00585417;
      fall_capacitance : 0.00585575;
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
            "0.0243159, 0.0733484, 0.106706, 0.161703, 0.253664, 0.406847, 0.662096", \
            "0.05108, 0.10797, 0.141474, 0.196658, 0.288793, 0.442109, 0.697452", \
            "0.0662893, 0.142941, 0.176488, 0.231655, 0.323829, 0.477207, 0.732605", \
            "0.085987, 0.199484, 0.244613, 0.302368, 0.394485, 0.54785, 0.803277", \
            "0.109756, 0.27736, 0.345629, 0.43058, 0.536604, 0.689921, 0.945232", \
            "0.136137, 0.377853, 0.480735, 0.610026, 0.771254, 0.969561, 1.22967", \
            "0.161162, 0.500522, 0.651287, 0.845079, 1.09058, 1.3938, 1.76481" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.015742, 0.0839882, 0.131523, 0.210136, 0.341775, 0.561172, 0.926834", \
            "0.0323574, 0.0853859, 0.131548, 0.210154, 0.341779, 0.56118, 0.926824", \
            "0.0477422, 0.0972887, 0.136618, 0.210365, 0.341786, 0.561176, 0.926826", \
            "0.0721054, 0.136101, 0.165981, 0.226353, 0.344535, 0.56118, 0.926824", \
            "0.109992, 0.207134, 0.245244, 0.294987, 0.387768, 0.574593, 0.926826", \
            "0.170126, 0.318408, 0.376581, 0.448438, 0.53989, 0.681851, 0.974437", \
            "0.269935, 0.488821, 0.579606, 0.691356, 0.828441, 0.998045, 1.22688" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0227642, 0.0644674, 0.0928389, 0.139633, 0.217896, 0.348271, 0.565524", \
            "0.0498326, 0.100223, 0.128718, 0.175654, 0.25404, 0.384509, 0.601825", \
            "0.0660352, 0.135805, 0.164813, 0.211691, 0.290081, 0.420576, 0.63792", \
            "0.0883991, 0.192117, 0.233205, 0.284633, 0.362804, 0.493195, 0.710502", \
            "0.117952, 0.272402, 0.334733, 0.412163, 0.50862, 0.639459, 0.856401", \
            "0.156032, 0.381633, 0.476139, 0.594408, 0.74151, 0.922088, 1.14947", \
            "0.204368, 0.525644, 0.6658, 0.8445, 1.06955, 1.34651, 1.68463" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0125244, 0.0669832, 0.104915, 0.167648, 0.272692, 0.447766, 0.739556", \
            "0.0285006, 0.069046, 0.104942, 0.167656, 0.2727, 0.447772, 0.739558", \
            "0.0430124, 0.0818935, 0.11147, 0.168494, 0.272703, 0.447771, 0.739557", \
            "0.0667933, 0.120249, 0.142598, 0.187002, 0.277529, 0.447771, 0.739559", \
            "0.104502, 0.187469, 0.218932, 0.258888, 0.325238, 0.466503, 0.740027", \
            "0.164853, 0.295076, 0.344071, 0.403773, 0.478475, 0.581878, 0.799305", \
            "0.264969, 0.463972, 0.542246, 0.63691, 0.751443, 0.890998, 1.06694" \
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
            "0.00624638, 0.006651, 0.00670118, 0.00673589, 0.00676064, 0.00677054, 0.00677938", \
            "0.00606344, 0.00633836, 0.00644574, 0.00654476, 0.0066286, 0.0066865, 0.00672534", \
            "0.00616513, 0.00626352, 0.0063474, 0.00644972, 0.00654756, 0.00662546, 0.0066863", \
            "0.00651544, 0.00633004, 0.00634272, 0.00639304, 0.00647048, 0.00655538, 0.00663022", \
            "0.00741598, 0.00677849, 0.00665687, 0.00657268, 0.00654033, 0.00655723, 0.00660307", \
            "0.00950204, 0.00812068, 0.00776216, 0.00742517, 0.00713801, 0.00692892, 0.00680776", \
            "0.0140774, 0.0115135, 0.0107341, 0.00993345, 0.00915039, 0.0084433, 0.00786414" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000368533, 1.09766e-05, 5.28939e-05, 8.16513e-05, 0.000100324, 0.000111712, 0.000118592", \
            "-0.000610965, -0.000271438, -0.000164146, -7.26239e-05, -2.75485e-06, 4.57775e-05, 7.77026e-05", \
            "-0.000513006, -0.000365052, -0.000267424, -0.000165212, -7.48449e-05, -5.53885e-06, 4.30119e-05", \
            "-0.000147098, -0.000311688, -0.000283294, -0.000220909, -0.000140414, -6.26286e-05, 2.11223e-07", \
            "0.000789458, 0.000156186, 3.73205e-05, -3.76972e-05, -6.0219e-05, -4.11176e-05, -3.1716e-06", \
            "0.00293319, 0.00158386, 0.00121456, 0.000866921, 0.000574392, 0.000365531, 0.000240398", \
            "0.00757434, 0.00516379, 0.0043779, 0.00355196, 0.00273445, 0.00199568, 0.00139131" \
          );
        }
      }
    }
  }
}
