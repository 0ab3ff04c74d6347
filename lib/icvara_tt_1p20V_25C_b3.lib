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
      capacitance : 0.00314178;
      rise_capacitance : 0.00314132;
      fall_capacitance : 0.00314223;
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
            "0.018705, 0.0791475, 0.120574, 0.188972, 0.303419, 0.494111, 0.811897", \
            "0.0380146, 0.111954, 0.15347, 0.221979, 0.336529, 0.527298, 0.845136", \
            "0.0477367, 0.144966, 0.186473, 0.254964, 0.369526, 0.560319, 0.878181", \
            "0.0600559, 0.198651, 0.251604, 0.321508, 0.436012, 0.626765, 0.944611", \
            "0.0744097, 0.270968, 0.348797, 0.446044, 0.569632, 0.760334, 1.07803", \
            "0.0890323, 0.3629, 0.476215, 0.619887, 0.801068, 1.02697, 1.34533", \
            "0.0996379, 0.475155, 0.635699, 0.843791, 1.11135, 1.4472, 1.86499" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0116555, 0.0974113, 0.15747, 0.2568, 0.423124, 0.700329, 1.16234", \
            "0.0289734, 0.0988025, 0.15749, 0.256814, 0.423127, 0.700334, 1.16233", \
            "0.0409817, 0.110494, 0.16177, 0.256814, 0.42313, 0.700334, 1.16233", \
            "0.0599586, 0.148501, 0.189351, 0.270025, 0.424255, 0.700333, 1.16233", \
            "0.090116, 0.218497, 0.267497, 0.333817, 0.461057, 0.708119, 1.16233", \
            "0.139605, 0.324852, 0.397128, 0.487381, 0.603627, 0.80204, 1.19482", \
            "0.224681, 0.485932, 0.592524, 0.726912, 0.895589, 1.10817, 1.42085" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0173772, 0.065577, 0.098602, 0.153145, 0.244422, 0.396518, 0.64999", \
            "0.0374972, 0.100255, 0.133335, 0.187945, 0.279279, 0.431417, 0.684918", \
            "0.0486516, 0.134479, 0.16813, 0.222683, 0.314, 0.466135, 0.719639", \
            "0.063974, 0.188057, 0.234454, 0.292825, 0.383966, 0.535994, 0.789438", \
            "0.0843686, 0.263421, 0.332378, 0.417863, 0.524778, 0.676534, 0.929664", \
            "0.11091, 0.365282, 0.467228, 0.595046, 0.754818, 0.952532, 1.21102", \
            "0.145218, 0.500308, 0.647737, 0.836079, 1.07516, 1.37228, 1.73895" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00892355, 0.0723769, 0.117005, 0.19081, 0.314397, 0.520373, 0.863666", \
            "0.0250664, 0.0747091, 0.117049, 0.190829, 0.314403, 0.520379, 0.86366", \
            "0.0366559, 0.0877036, 0.123284, 0.191371, 0.314408, 0.520378, 0.863658", \
            "0.0553491, 0.125505, 0.153374, 0.208316, 0.317813, 0.520377, 0.863658", \
            "0.085717, 0.190446, 0.228469, 0.276741, 0.361249, 0.534623, 0.86366", \
            "0.135836, 0.292292, 0.349734, 0.420246, 0.509231, 0.640236, 0.911654", \
            "0.221974, 0.451398, 0.53878, 0.646402, 0.779073, 0.943233, 1.15853" \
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
            "0.00389953, 0.0042396, 0.00427335, 0.00429577, 0.00431065, 0.00431743, 0.00432308", \
            "0.00395932, 0.00406129, 0.00412654, 0.00418597, 0.00423564, 0.00426943, 0.00429107", \
            "0.00421512, 0.00407098, 0.00410334, 0.00415306, 0.00420363, 0.00424342, 0.00427507", \
            "0.00484859, 0.00429067, 0.00422942, 0.00420795, 0.00421662, 0.00424141, 0.00426806", \
            "0.00629559, 0.00506514, 0.0048178, 0.00461382, 0.0044696, 0.00438638, 0.00434703", \
            "0.00941756, 0.00714289, 0.00656275, 0.00600267, 0.00550054, 0.00509633, 0.00480698", \
            "0.0159404, 0.0121669, 0.0110141, 0.00981257, 0.00861244, 0.00749823, 0.00654788" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000623266, -0.000299137, -0.000272769, -0.000255479, -0.000244568, -0.000237948, -0.000233923", \
            "-0.000626982, -0.00045126, -0.000387481, -0.000335467, -0.000297169, -0.00027121, -0.000254274", \
            "-0.000390893, -0.000464405, -0.000418181, -0.000367923, -0.000323945, -0.000290816, -0.000267828", \
            "0.000225655, -0.000287169, -0.000322716, -0.000325683, -0.000309566, -0.000288134, -0.000269059", \
            "0.00165738, 0.00042511, 0.000201614, 2.9953e-05, -8.4646e-05, -0.00015131, -0.000187072", \
            "0.00476864, 0.0024218, 0.00184826, 0.00131467, 0.000855221, 0.000498537, 0.000243759", \
            "0.0112848, 0.00736093, 0.00617033, 0.00495788, 0.00378373, 0.00273009, 0.00185674" \
          );
        }
      }
    }
  }
  cell (icvara_inv_2) {
    area : 10.8864;
    cell_leakage_power : 167.54;
    leakage_power () {
      value : 98.128;
      when : "!A";
    }
    leakage_power () {
      value : 236.951;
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
      capacitance : 0.00610374;
      rise_capacitance : 0.00610276;
      fall_capacitance : 0.00610472;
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
            "0.01759, 0.0481856, 0.0690129, 0.1033, 0.160586, 0.255974, 0.414894", \
            "0.0353365, 0.0809725, 0.101816, 0.136176, 0.193566, 0.289059, 0.448063", \
            "0.0441597, 0.107849, 0.134151, 0.1692, 0.226562, 0.322055, 0.481079", \
            "0.0552151, 0.144972, 0.183055, 0.231294, 0.29311, 0.38857, 0.547542", \
            "0.0678836, 0.192998, 0.24818, 0.318965, 0.408992, 0.521875, 0.681167", \
            "0.0802624, 0.252154, 0.330247, 0.432558, 0.565057, 0.732207, 0.940858", \
            "0.088039, 0.321231, 0.42951, 0.573505, 0.763857, 1.00927, 1.31927" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0105003, 0.0528763, 0.0829058, 0.13257, 0.215729, 0.354332, 0.585337", \
            "0.0274333, 0.0600788, 0.0855442, 0.132651, 0.215746, 0.354343, 0.585341", \
            "0.0387402, 0.0790395, 0.0994205, 0.139683, 0.216482, 0.354344, 0.585343", \
            "0.0567252, 0.114549, 0.138551, 0.171546, 0.235176, 0.358519, 0.585343", \
            "0.0856379, 0.169226, 0.204273, 0.2487, 0.306513, 0.405734, 0.601993", \
            "0.133462, 0.252061, 0.303682, 0.369574, 0.453016, 0.558854, 0.715136", \
            "0.21655, 0.381069, 0.455185, 0.551617, 0.675824, 0.831585, 1.0266" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0164719, 0.0409055, 0.0574966, 0.0848259, 0.130504, 0.206578, 0.333331", \
            "0.0350895, 0.0751968, 0.0921785, 0.119547, 0.165289, 0.241423, 0.368221", \
            "0.0454076, 0.102036, 0.125069, 0.154379, 0.200049, 0.276151, 0.402941", \
            "0.0595017, 0.140629, 0.174319, 0.216694, 0.270183, 0.346179, 0.472837", \
            "0.0781892, 0.193558, 0.243101, 0.306012, 0.385364, 0.484137, 0.613526", \
            "0.102511, 0.264089, 0.33563, 0.428101, 0.546413, 0.694244, 0.877333", \
            "0.133969, 0.356698, 0.457973, 0.590877, 0.764043, 0.984263, 1.2594" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00810894, 0.0392852, 0.0615989, 0.0985031, 0.160294, 0.263282, 0.434928", \
            "0.0236855, 0.0476163, 0.0653009, 0.099014, 0.160315, 0.263295, 0.434935", \
            "0.0347925, 0.0664622, 0.0803512, 0.1078, 0.162301, 0.263292, 0.434936", \
            "0.0527121, 0.0993063, 0.117908, 0.141891, 0.184223, 0.270776, 0.434937", \
            "0.0817823, 0.151486, 0.179288, 0.213977, 0.258218, 0.323749, 0.459399", \
            "0.130187, 0.23306, 0.27527, 0.32796, 0.393558, 0.475258, 0.582868", \
            "0.214242, 0.362644, 0.425722, 0.50553, 0.605752, 0.729013, 0.880658" \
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
            "0.0077083, 0.00828329, 0.0083837, 0.00845755, 0.00850929, 0.00853787, 0.00855816", \
            "0.00788706, 0.00792638, 0.00802639, 0.00814853, 0.00827428, 0.00837486, 0.00844915", \
            "0.00842677, 0.00808897, 0.00807917, 0.00812652, 0.00821327, 0.00830884, 0.00839814", \
            "0.00973327, 0.00879224, 0.00859425, 0.0084465, 0.00837124, 0.00836582, 0.00840311", \
            "0.0126819, 0.0107949, 0.0102685, 0.00975944, 0.00931319, 0.00897677, 0.00876506", \
            "0.0189933, 0.0157158, 0.0146371, 0.0134963, 0.0123491, 0.0112907, 0.010405", \
            "0.0321159, 0.0270025, 0.02504, 0.0228251, 0.0204409, 0.0180205, 0.0157128" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000892001, -0.000315923, -0.000233371, -0.000175186, -0.000135827, -0.00011071, -9.54072e-05", \
            "-0.000835869, -0.000671092, -0.000549097, -0.000423061, -0.000313062, -0.000229498, -0.000171434", \
            "-0.000331626, -0.00058328, -0.000548341, -0.000471145, -0.000374829, -0.000284572, -0.00021335", \
            "0.000944709, 3.81714e-05, -0.000123115, -0.000222225, -0.0002534, -0.000235845, -0.000198381", \
            "0.00386589, 0.00194285, 0.00143328, 0.000963249, 0.000575994, 0.000302583, 0.000134513", \
            "0.0101587, 0.00676113, 0.00565516, 0.00451392, 0.00340583, 0.00242283, 0.00163085", \
            "0.0232704, 0.0179627, 0.0159155, 0.0136168, 0.011187, 0.00879187, 0.00658259" \
          );
        }
      }
    }
  }
  cell (icvara_nand2_1) {
    area : 10.8864;
    cell_leakage_power : 99.8989;
    leakage_power () {
      value : 44.0757;
      when : "!A&!B";
    }
    leakage_power () {
      value : 72.8311;
      when : "!A&B";
    }
    leakage_power () {
      value : 45.7378;
      when : "A&!B";
    }
    leakage_power () {
      value : 236.951;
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
      capacitance : 0.00318135;
      rise_capacitance : 0.00318082;
      fall_capacitance : 0.00318188;
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      related_bias_pin : "VBP VBN";
      max_transition : 2.5074;
      capacitance : 0.003222;
      rise_capacitance : 0.00324669;
      fall_capacitance : 0.0031973;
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
            "0.0224928, 0.0828705, 0.124282, 0.19267, 0.307111, 0.497799, 0.815582", \
            "0.0456105, 0.115658, 0.157208, 0.225723, 0.340267, 0.531025, 0.848855", \
            "0.0578886, 0.148561, 0.190142, 0.258683, 0.373261, 0.564053, 0.881909", \
            "0.0733705, 0.203547, 0.255478, 0.325108, 0.439691, 0.630479, 0.948336", \
            "0.0910609, 0.277431, 0.353938, 0.450134, 0.573106, 0.763926, 1.0817", \
            "0.107839, 0.370471, 0.482393, 0.624907, 0.805147, 1.03028, 1.34874", \
            "0.116246, 0.481001, 0.640767, 0.848244, 1.11528, 1.45067, 1.86804" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0160568, 0.102287, 0.162342, 0.261675, 0.427999, 0.705204, 1.16721", \
            "0.0336443, 0.103287, 0.162353, 0.261689, 0.428007, 0.705195, 1.1672", \
            "0.0480076, 0.114123, 0.166054, 0.261691, 0.428006, 0.705197, 1.1672", \
            "0.0705288, 0.151613, 0.192805, 0.274146, 0.428946, 0.705198, 1.1672", \
            "0.106122, 0.223692, 0.271286, 0.337187, 0.464994, 0.712628, 1.1672", \
            "0.163324, 0.334474, 0.404219, 0.492417, 0.607261, 0.805916, 1.19919", \
            "0.258491, 0.504009, 0.606893, 0.737613, 0.903069, 1.11322, 1.42509" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0294712, 0.117988, 0.178824, 0.279304, 0.447457, 0.727653, 1.19461", \
            "0.0545276, 0.147843, 0.208836, 0.309476, 0.477761, 0.758053, 1.22507", \
            "0.0701509, 0.17832, 0.239157, 0.339745, 0.508033, 0.788347, 1.25539", \
            "0.0922026, 0.237851, 0.301045, 0.401194, 0.569227, 0.849415, 1.3164", \
            "0.123055, 0.325379, 0.412593, 0.526085, 0.693203, 0.972664, 1.4392", \
            "0.166241, 0.444648, 0.567931, 0.728491, 0.937888, 1.22168, 1.68645", \
            "0.227537, 0.606988, 0.778289, 1.00487, 1.30274, 1.68733, 2.18667" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.021983, 0.138277, 0.219251, 0.353167, 0.577399, 0.951117, 1.57398", \
            "0.0363232, 0.138293, 0.219267, 0.353177, 0.577404, 0.95112, 1.57398", \
            "0.0503002, 0.143353, 0.219565, 0.353174, 0.577406, 0.951122, 1.57398", \
            "0.0724991, 0.171075, 0.235076, 0.356216, 0.577406, 0.951122, 1.57398", \
            "0.107581, 0.241002, 0.299452, 0.397918, 0.591267, 0.951121, 1.57398", \
            "0.164423, 0.351561, 0.431614, 0.537104, 0.693969, 0.998887, 1.57801", \
            "0.259483, 0.52065, 0.634196, 0.781942, 0.975679, 1.2387, 1.71621" \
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
            "0.0246762, 0.0849239, 0.12635, 0.194756, 0.309215, 0.499918, 0.817713", \
            "0.050517, 0.117981, 0.15947, 0.227933, 0.342435, 0.533172, 0.850988", \
            "0.065268, 0.151036, 0.192556, 0.261015, 0.375517, 0.566257, 0.884078", \
            "0.0843207, 0.207426, 0.258313, 0.327612, 0.442091, 0.632787, 0.950576", \
            "0.107328, 0.283714, 0.358593, 0.453492, 0.575705, 0.766401, 1.08406", \
            "0.132609, 0.380677, 0.490085, 0.630508, 0.809118, 1.03306, 1.3513", \
            "0.155652, 0.498495, 0.654083, 0.858002, 1.12218, 1.45545, 1.87131" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0186733, 0.105072, 0.165185, 0.264572, 0.430954, 0.70822, 1.17029", \
            "0.0348538, 0.105979, 0.165201, 0.264578, 0.430962, 0.708223, 1.17029", \
            "0.0496442, 0.116333, 0.168701, 0.264585, 0.430962, 0.708221, 1.17029", \
            "0.0726958, 0.15284, 0.194812, 0.276703, 0.431852, 0.708224, 1.17029", \
            "0.107993, 0.225159, 0.272629, 0.338964, 0.467441, 0.715519, 1.17029", \
            "0.162884, 0.335805, 0.405568, 0.493753, 0.608712, 0.808215, 1.20203", \
            "0.251542, 0.502797, 0.606811, 0.738234, 0.904097, 1.11445, 1.42715" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.032616, 0.120605, 0.181388, 0.281833, 0.449963, 0.730145, 1.19709", \
            "0.0568018, 0.148569, 0.209534, 0.310131, 0.478377, 0.758639, 1.22564", \
            "0.0725296, 0.17598, 0.237044, 0.337737, 0.506068, 0.786394, 1.25344", \
            "0.0942544, 0.228358, 0.292376, 0.39324, 0.561692, 0.842112, 1.30923", \
            "0.124338, 0.30942, 0.391089, 0.503883, 0.67332, 0.953904, 1.4211", \
            "0.167765, 0.42583, 0.537823, 0.686, 0.888614, 1.17742, 1.64492", \
            "0.229261, 0.588382, 0.745712, 0.951688, 1.22396, 1.58796, 2.09226" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0219844, 0.138276, 0.219251, 0.353167, 0.577399, 0.951117, 1.57398", \
            "0.0306392, 0.138303, 0.219269, 0.353175, 0.577405, 0.95112, 1.57398", \
            "0.0419394, 0.141904, 0.219619, 0.353178, 0.577403, 0.951121, 1.57398", \
            "0.0626594, 0.161808, 0.230977, 0.355932, 0.577405, 0.951122, 1.57398", \
            "0.0971792, 0.214833, 0.278701, 0.38671, 0.588892, 0.951338, 1.57398", \
            "0.150375, 0.307226, 0.381658, 0.490878, 0.665276, 0.989033, 1.57907", \
            "0.235226, 0.456193, 0.553878, 0.687139, 0.878716, 1.16901, 1.6843" \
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
            "0.00479359, 0.0051062, 0.00513505, 0.00515437, 0.00516765, 0.00517243, 0.00517708", \
            "0.00469937, 0.00492349, 0.00499764, 0.00505847, 0.00510564, 0.00513643, 0.00515607", \
            "0.00488843, 0.00489358, 0.00495324, 0.00501806, 0.00507363, 0.00511342, 0.00514307", \
            "0.00542478, 0.00503737, 0.00502022, 0.00503645, 0.00506962, 0.00510441, 0.00513406", \
            "0.00671267, 0.00569584, 0.0054976, 0.00534932, 0.0052576, 0.00521338, 0.00519603", \
            "0.00956426, 0.00758259, 0.00705595, 0.00655947, 0.00613254, 0.00580633, 0.00557998", \
            "0.0156069, 0.0122536, 0.0111684, 0.0100386, 0.00892744, 0.00792423, 0.00709588" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000555155, 0.000808667, 0.000833752, 0.000850125, 0.000860567, 0.000867076, 0.000871034", \
            "0.000452659, 0.000651635, 0.000714863, 0.000767014, 0.000805838, 0.000832619, 0.000850021", \
            "0.000624162, 0.000624152, 0.000674531, 0.00072789, 0.000774484, 0.00080996, 0.000834479", \
            "0.00112836, 0.000764946, 0.000743257, 0.000750576, 0.000774765, 0.000802798, 0.0008266", \
            "0.00236246, 0.00139408, 0.00120185, 0.00105482, 0.000960143, 0.000910037, 0.000887305", \
            "0.0051482, 0.00319831, 0.00269271, 0.00221335, 0.00179818, 0.00147866, 0.00125556", \
            "0.0111229, 0.00769062, 0.00663714, 0.00554727, 0.00447378, 0.00350263, 0.00269968" \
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
            "0.00607778, 0.0062452, 0.00626986, 0.00629159, 0.00631167, 0.00632547, 0.00634214", \
            "0.00602466, 0.0061451, 0.00619065, 0.00623148, 0.00626866, 0.00629747, 0.00632114", \
            "0.0062027, 0.00616289, 0.00619115, 0.00622778, 0.00626266, 0.00629146, 0.00631913", \
            "0.00671879, 0.00635138, 0.00631134, 0.00629777, 0.00630165, 0.00631445, 0.00633112", \
            "0.00796244, 0.00704725, 0.00683901, 0.00666924, 0.00654762, 0.00647243, 0.0064301", \
            "0.0106945, 0.00898711, 0.00845726, 0.00794469, 0.00749158, 0.00713138, 0.00687105", \
            "0.0164298, 0.0137351, 0.0126891, 0.0115446, 0.0103945, 0.00934528, 0.00846995" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000447699, 0.000601878, 0.000617327, 0.000627291, 0.000633636, 0.000637584, 0.000639967", \
            "0.000284051, 0.000482473, 0.000529525, 0.000567052, 0.000594447, 0.000613197, 0.000625288", \
            "0.000316489, 0.000434325, 0.000482838, 0.000528318, 0.000565571, 0.000593001, 0.000611557", \
            "0.000591843, 0.000480749, 0.000494179, 0.000520303, 0.000551088, 0.000579163, 0.000600713", \
            "0.0015692, 0.000892249, 0.000785576, 0.000709871, 0.000665361, 0.000645081, 0.000638071", \
            "0.00407413, 0.00234397, 0.0019477, 0.00159254, 0.00129656, 0.00107282, 0.000916718", \
            "0.00956435, 0.00632184, 0.00536043, 0.00440643, 0.00350823, 0.00272379, 0.00208849" \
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
      capacitance : 0.00951163;
      rise_capacitance : 0.00951333;
      fall_capacitance : 0.00950992;
    }
    pin (PB) {
      direction : inout;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      related_bias_pin : "VBP VBN";
      capacitance : 0.000339083;
    }
    pin (NT) {
      direction : inout;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      related_bias_pin : "VBP VBN";
      capacitance : 0.000351188;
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
      capacitance : 0.00938613;
      rise_capacitance : 0.009388;
      fall_capacitance : 0.00938425;
    }
    pin (PT) {
      direction : inout;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      related_bias_pin : "VBP VBN";
      capacitance : 0.00817777;
    }
    pin (PB) {
      direction : inout;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      related_bias_pin : "VBP VBN";
      capacitance : 0.000342732;
    }
    pin (NT) {
      direction : inout;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      related_bias_pin : "VBP VBN";
      capacitance : 0.000351156;
    }
    pin (NB) {
      direction : inout;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      related_bias_pin : "VBP VBN";
      capacitance : 0.00499232;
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
      capacitance : 0.00422961;
    }
    pin (B) {
      direction : inout;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      related_bias_pin : "VBP VBN";
      capacitance : 0.00434282;
    }
  }
}
