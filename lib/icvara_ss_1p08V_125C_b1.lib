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
  cell (icvara_nand2_1) {
    area : 10.8864;
    cell_leakage_power : 346.377;
    leakage_power () {
      value : 47.9216;
      when : "!A&!B";
    }
    leakage_power () {
      value : 154.46;
      when : "!A&B";
    }
    leakage_power () {
      value : 136.147;
      when : "A&!B";
    }
    leakage_power () {
      value : 1046.98;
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
      capacitance : 0.00305689;
      rise_capacitance : 0.00305641;
      fall_capacitance : 0.00305738;
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      related_bias_pin : "VBP VBN";
      max_transition : 2.5074;
      capacitance : 0.00309442;
      rise_capacitance : 0.00311894;
      fall_capacitance : 0.0030699;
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
            "0.0324355, 0.128961, 0.195414, 0.305221, 0.489017, 0.795299, 1.30574", \
            "0.0637298, 0.163853, 0.230509, 0.340479, 0.524389, 0.830744, 1.34124", \
            "0.0842607, 0.198774, 0.265497, 0.375539, 0.559519, 0.865928, 1.37646", \
            "0.111825, 0.269154, 0.336066, 0.446134, 0.63016, 0.936619, 1.44719", \
            "0.145968, 0.382145, 0.472767, 0.588086, 0.772087, 1.07851, 1.58907", \
            "0.184788, 0.535302, 0.673521, 0.844239, 1.05622, 1.36269, 1.87304", \
            "0.222826, 0.730491, 0.93977, 1.20092, 1.52492, 1.922, 2.44209" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.025933, 0.162432, 0.257505, 0.414741, 0.678017, 1.11681, 1.84813", \
            "0.03917, 0.162459, 0.257523, 0.41475, 0.678021, 1.1168, 1.84812", \
            "0.0575489, 0.164547, 0.257518, 0.414746, 0.67802, 1.1168, 1.84812", \
            "0.0874649, 0.18798, 0.26688, 0.415036, 0.678022, 1.1168, 1.84812", \
            "0.134328, 0.265864, 0.325549, 0.446328, 0.683122, 1.1168, 1.84812", \
            "0.207411, 0.408153, 0.484444, 0.58368, 0.76907, 1.14297, 1.84812", \
            "0.324812, 0.631346, 0.748157, 0.89173, 1.07407, 1.3575, 1.94262" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0463225, 0.197001, 0.300915, 0.472633, 0.760067, 1.23907, 2.03736", \
            "0.0761158, 0.227726, 0.331942, 0.5039, 0.79151, 1.27063, 2.06899", \
            "0.0993618, 0.258879, 0.363128, 0.535171, 0.82287, 1.30206, 2.10047", \
            "0.13249, 0.322642, 0.426516, 0.598409, 0.886088, 1.3653, 2.16376", \
            "0.177682, 0.444138, 0.555747, 0.726606, 1.01367, 1.49258, 2.29089", \
            "0.238508, 0.619467, 0.778984, 0.984185, 1.27154, 1.74877, 2.54607", \
            "0.320709, 0.857836, 1.08903, 1.38587, 1.76811, 2.26724, 3.06048" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.037894, 0.235012, 0.37227, 0.59927, 0.979362, 1.61285, 2.66866", \
            "0.0458126, 0.235018, 0.372279, 0.599272, 0.979366, 1.61284, 2.66865", \
            "0.0637501, 0.235027, 0.372277, 0.599275, 0.979366, 1.61284, 2.66865", \
            "0.0933669, 0.246404, 0.373539, 0.599274, 0.979367, 1.61284, 2.66865", \
            "0.140158, 0.306165, 0.409186, 0.608792, 0.979367, 1.61284, 2.66865", \
            "0.212934, 0.448317, 0.546929, 0.702977, 1.01769, 1.61429, 2.66865", \
            "0.32943, 0.674036, 0.81322, 0.993048, 1.24608, 1.73565, 2.68895" \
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
            "0.0355784, 0.132101, 0.198618, 0.308484, 0.492334, 0.79866, 1.30914", \
            "0.0687221, 0.167225, 0.233845, 0.343795, 0.527703, 0.834068, 1.34457", \
            "0.0921832, 0.202353, 0.268995, 0.378971, 0.562908, 0.869298, 1.37982", \
            "0.124406, 0.273063, 0.339802, 0.449763, 0.633693, 0.940085, 1.45061", \
            "0.165379, 0.388711, 0.477524, 0.591982, 0.775847, 1.08215, 1.59261", \
            "0.21377, 0.546144, 0.681497, 0.849954, 1.06025, 1.36657, 1.87677", \
            "0.265775, 0.748122, 0.952996, 1.21053, 1.53171, 1.92673, 2.4461" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0296225, 0.166436, 0.261603, 0.418944, 0.682335, 1.12125, 1.85269", \
            "0.0402776, 0.166457, 0.261615, 0.418952, 0.682338, 1.12124, 1.85269", \
            "0.058663, 0.168319, 0.261617, 0.418948, 0.682339, 1.12124, 1.85269", \
            "0.0889465, 0.190752, 0.270505, 0.419197, 0.682338, 1.12124, 1.85269", \
            "0.136495, 0.267238, 0.327924, 0.449757, 0.687256, 1.12124, 1.85269", \
            "0.209141, 0.409678, 0.48593, 0.585557, 0.772263, 1.14704, 1.85269", \
            "0.321694, 0.632747, 0.749657, 0.893284, 1.0757, 1.3604, 1.94657" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0508929, 0.200838, 0.304692, 0.476372, 0.763782, 1.24276, 2.04104", \
            "0.0813343, 0.232201, 0.336272, 0.508118, 0.795647, 1.27471, 2.07304", \
            "0.105405, 0.262084, 0.366287, 0.538256, 0.825884, 1.30502, 2.10339", \
            "0.141105, 0.322093, 0.42649, 0.598642, 0.886432, 1.36569, 2.16416", \
            "0.189633, 0.435128, 0.547127, 0.719679, 1.00775, 1.48722, 2.28584", \
            "0.254933, 0.608394, 0.75719, 0.957974, 1.2501, 1.73006, 2.52898", \
            "0.347714, 0.856847, 1.06947, 1.34395, 1.70975, 2.21518, 3.01519" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0378944, 0.235012, 0.37227, 0.59927, 0.979362, 1.61285, 2.66866", \
            "0.0414681, 0.23502, 0.372279, 0.599273, 0.979366, 1.61284, 2.66865", \
            "0.0532211, 0.235028, 0.372273, 0.599276, 0.979367, 1.61284, 2.66865", \
            "0.0768116, 0.242664, 0.373231, 0.599275, 0.979367, 1.61284, 2.66865", \
            "0.119951, 0.285612, 0.398613, 0.606511, 0.979366, 1.61284, 2.66865", \
            "0.190455, 0.395484, 0.501049, 0.675451, 1.00838, 1.61462, 2.66865", \
            "0.297518, 0.586774, 0.713667, 0.895507, 1.17846, 1.7055, 2.68627" \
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
            "0.00385197, 0.00402732, 0.00404064, 0.00404919, 0.00405472, 0.00405627, 0.00405718", \
            "0.00365832, 0.0039208, 0.00396792, 0.00400237, 0.0040277, 0.00404225, 0.00405216", \
            "0.00366463, 0.00386068, 0.0039189, 0.00396835, 0.00400368, 0.00402723, 0.00404414", \
            "0.00378359, 0.00381574, 0.00386776, 0.00392231, 0.00396964, 0.00400419, 0.0040281", \
            "0.00415218, 0.00389816, 0.00389378, 0.00391443, 0.00394856, 0.00398411, 0.00401303", \
            "0.00506129, 0.00434021, 0.00420703, 0.00411107, 0.0040574, 0.00403895, 0.00403887", \
            "0.00712939, 0.00564289, 0.00527281, 0.00492956, 0.00463909, 0.00442264, 0.00428056" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000713523, 0.000856842, 0.000868409, 0.000875799, 0.000880385, 0.000882982, 0.000884148", \
            "0.00053338, 0.000757863, 0.000799386, 0.000830135, 0.000851617, 0.00086545, 0.000873446", \
            "0.000543091, 0.000702691, 0.000753361, 0.000795648, 0.000827593, 0.000849355, 0.000862845", \
            "0.000669593, 0.000673942, 0.000713841, 0.000757674, 0.000797253, 0.000827528, 0.000848097", \
            "0.00104889, 0.000782476, 0.000764351, 0.000769782, 0.000790834, 0.000815826, 0.000837262", \
            "0.00197269, 0.00126949, 0.00112284, 0.00100786, 0.000933086, 0.000894692, 0.000879345", \
            "0.00405528, 0.00265204, 0.00227512, 0.00191191, 0.00159152, 0.00134126, 0.00116592" \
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
            "0.00482971, 0.00493125, 0.00494898, 0.00496545, 0.00498182, 0.00499543, 0.00501045", \
            "0.00469371, 0.00485983, 0.00489536, 0.00492593, 0.0049538, 0.00497641, 0.00499643", \
            "0.00470321, 0.00483161, 0.00487155, 0.00491002, 0.00494178, 0.00496739, 0.00499141", \
            "0.00481365, 0.00482478, 0.00485711, 0.00489398, 0.00492875, 0.00495936, 0.00498538", \
            "0.00516128, 0.00493961, 0.00492354, 0.00492651, 0.00494268, 0.00496529, 0.00498731", \
            "0.00601905, 0.00540217, 0.0052691, 0.00516467, 0.00509554, 0.00505815, 0.00504317", \
            "0.00794505, 0.00672218, 0.00636272, 0.00601989, 0.00572125, 0.00548987, 0.00532689" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000579496, 0.000660506, 0.000667193, 0.000671435, 0.000674021, 0.000675379, 0.000675787", \
            "0.00043737, 0.00059601, 0.000622605, 0.000642098, 0.000655716, 0.000664376, 0.000669104", \
            "0.000405059, 0.000551788, 0.000587532, 0.000616449, 0.000637967, 0.000652394, 0.000661049", \
            "0.00042074, 0.00050957, 0.00054642, 0.000582083, 0.000612278, 0.000634499, 0.000649104", \
            "0.000603433, 0.000536098, 0.000546954, 0.000568031, 0.000594085, 0.000618158, 0.000636678", \
            "0.00127553, 0.000822728, 0.000748802, 0.000696364, 0.000667115, 0.000656498, 0.000655896", \
            "0.00303955, 0.00185744, 0.00157879, 0.00132686, 0.00111561, 0.000956378, 0.000847233" \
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
      capacitance : 0.00912062;
      rise_capacitance : 0.00912238;
      fall_capacitance : 0.00911886;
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
      capacitance : 0.00907186;
      rise_capacitance : 0.00907371;
      fall_capacitance : 0.00907;
    }
    pin (PT) {
      direction : inout;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      related_bias_pin : "VBP VBN";
      capacitance : 0.00857301;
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
      capacitance : 0.00511765;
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
