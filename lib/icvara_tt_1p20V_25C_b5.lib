/* icvara_tt_1p20V_25C_b5.lib : written by icvara.characterise from ngspice runs */

library (icvara_tt_1p20V_25C_b5) {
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
  voltage_map (VBP, 1.01818);
  voltage_map (VBN, 0.181818);
  operating_conditions (icvara_tt_1p20V_25C_b5) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : icvara_tt_1p20V_25C_b5;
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
    cell_leakage_power : 113.353;
    leakage_power () {
      value : 61.885;
      when : "!A";
    }
    leakage_power () {
      value : 164.821;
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
      capacitance : 0.00314837;
      rise_capacitance : 0.00314793;
      fall_capacitance : 0.00314882;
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
            "0.0183411, 0.0771987, 0.117544, 0.184151, 0.2956, 0.481293, 0.790748", \
            "0.0367271, 0.109534, 0.149955, 0.21667, 0.328215, 0.513983, 0.823489", \
            "0.0459084, 0.141986, 0.182499, 0.249187, 0.360732, 0.546517, 0.856044", \
            "0.0574709, 0.193432, 0.246078, 0.314795, 0.42628, 0.612007, 0.921504", \
            "0.0708502, 0.262102, 0.338985, 0.435536, 0.558004, 0.743697, 1.05302", \
            "0.0841256, 0.348885, 0.459722, 0.601274, 0.780847, 1.00563, 1.31656", \
            "0.0928683, 0.454362, 0.610084, 0.813063, 1.07593, 1.40814, 1.82335" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.011544, 0.0950008, 0.153541, 0.250356, 0.41247, 0.68266, 1.13298", \
            "0.0285778, 0.0967308, 0.153553, 0.250371, 0.412479, 0.682666, 1.13297", \
            "0.0403859, 0.109063, 0.158518, 0.250463, 0.412479, 0.682666, 1.13297", \
            "0.0587746, 0.147469, 0.18728, 0.265127, 0.414183, 0.682666, 1.13297", \
            "0.0882916, 0.215788, 0.265204, 0.330906, 0.453714, 0.692352, 1.13297", \
            "0.136935, 0.318951, 0.391379, 0.482353, 0.59941, 0.791263, 1.17044", \
            "0.22083, 0.475607, 0.580921, 0.715036, 0.884805, 1.09924, 1.40534" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0170837, 0.0640966, 0.0963099, 0.14951, 0.238537, 0.386882, 0.634103", \
            "0.0363572, 0.0983397, 0.1306, 0.183863, 0.272944, 0.421329, 0.668577", \
            "0.0470651, 0.131885, 0.164989, 0.218178, 0.307228, 0.455605, 0.702851", \
            "0.0618199, 0.183529, 0.22964, 0.287499, 0.37635, 0.524597, 0.77177", \
            "0.0815527, 0.255775, 0.323869, 0.408716, 0.515173, 0.663461, 0.910274", \
            "0.107434, 0.35333, 0.453046, 0.578933, 0.73724, 0.933913, 1.1883", \
            "0.141294, 0.482966, 0.626009, 0.809742, 1.04457, 1.33837, 1.70267" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00885239, 0.0706128, 0.114129, 0.186097, 0.306605, 0.50745, 0.842193", \
            "0.0248585, 0.0733249, 0.114249, 0.186113, 0.306617, 0.507453, 0.842196", \
            "0.0362046, 0.0868643, 0.121137, 0.186921, 0.306611, 0.507457, 0.842193", \
            "0.0545593, 0.124731, 0.152264, 0.205136, 0.310857, 0.507457, 0.842194", \
            "0.0843619, 0.188366, 0.226702, 0.275316, 0.356691, 0.523894, 0.842264", \
            "0.133859, 0.287795, 0.345309, 0.416365, 0.506072, 0.633944, 0.895427", \
            "0.219193, 0.443569, 0.529954, 0.637286, 0.770714, 0.936308, 1.1503" \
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
            "0.00391575, 0.00425657, 0.00429171, 0.00431511, 0.00433155, 0.00433829, 0.00434384", \
            "0.00402084, 0.00408666, 0.0041484, 0.00420641, 0.00425555, 0.00428928, 0.00431183", \
            "0.00432771, 0.00412165, 0.00414259, 0.0041843, 0.00422954, 0.00426727, 0.00429782", \
            "0.00506968, 0.00441094, 0.00432368, 0.00427898, 0.00426952, 0.00428225, 0.00430081", \
            "0.00674024, 0.0053561, 0.00505895, 0.00480405, 0.00461249, 0.00448922, 0.00442078", \
            "0.0103119, 0.00782574, 0.00715998, 0.00650379, 0.00589943, 0.00539816, 0.00502471", \
            "0.0177347, 0.0137058, 0.0124193, 0.0110555, 0.0096673, 0.00835203, 0.00720358" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000624776, -0.000297786, -0.000270234, -0.000252153, -0.000240675, -0.000233665, -0.00022943", \
            "-0.00058703, -0.000443953, -0.000382351, -0.000331128, -0.000292954, -0.000266885, -0.000249903", \
            "-0.000300852, -0.000435303, -0.000398355, -0.000354264, -0.000314033, -0.000283062, -0.000261402", \
            "0.000424157, -0.000194607, -0.000254089, -0.000277068, -0.000276048, -0.000265054, -0.000252942", \
            "0.00208052, 0.000679505, 0.000406373, 0.000186507, 2.907e-05, -7.18569e-05, -0.000133048", \
            "0.00564364, 0.00305934, 0.00239356, 0.00176188, 0.0012042, 0.00075774, 0.000427834", \
            "0.0130625, 0.00885435, 0.00751251, 0.00612076, 0.00475092, 0.00349895, 0.00243911" \
          );
        }
      }
    }
  }
  cell (icvara_inv_2) {
    area : 10.8864;
    cell_leakage_power : 226.706;
    leakage_power () {
      value : 123.77;
      when : "!A";
    }
    leakage_power () {
      value : 329.642;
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
      capacitance : 0.00611692;
      rise_capacitance : 0.00611593;
      fall_capacitance : 0.00611791;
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
            "0.0172604, 0.047043, 0.0673288, 0.100722, 0.156509, 0.249398, 0.404153", \
            "0.0341348, 0.0793184, 0.0996701, 0.133119, 0.189002, 0.281988, 0.436825", \
            "0.0424275, 0.105072, 0.131217, 0.165682, 0.221533, 0.314509, 0.469357", \
            "0.0528031, 0.140333, 0.177966, 0.225867, 0.287141, 0.38009, 0.534871", \
            "0.0645769, 0.185681, 0.239697, 0.309465, 0.398705, 0.511031, 0.666618", \
            "0.0757255, 0.241313, 0.317093, 0.41693, 0.547139, 0.712499, 0.919865", \
            "0.0817721, 0.305734, 0.410222, 0.549673, 0.73494, 0.975415, 1.28137" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0104242, 0.0515937, 0.0808626, 0.12927, 0.210324, 0.34542, 0.570578", \
            "0.0271069, 0.0593367, 0.0838783, 0.129426, 0.210339, 0.345431, 0.570584", \
            "0.0381061, 0.0785606, 0.0983722, 0.137214, 0.211427, 0.345431, 0.570584", \
            "0.0556896, 0.113269, 0.137439, 0.170093, 0.231488, 0.3506, 0.570584", \
            "0.0839418, 0.166294, 0.20144, 0.246237, 0.304435, 0.400342, 0.589779", \
            "0.13099, 0.246824, 0.297884, 0.363689, 0.447678, 0.554427, 0.707386", \
            "0.212967, 0.372784, 0.445385, 0.540394, 0.66389, 0.820282, 1.01698" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.016202, 0.0400286, 0.0562141, 0.082873, 0.127427, 0.201626, 0.325254", \
            "0.0340662, 0.0737638, 0.0904647, 0.117159, 0.161767, 0.236021, 0.359691", \
            "0.0439249, 0.0996136, 0.122502, 0.151584, 0.196108, 0.270318, 0.393973", \
            "0.0574971, 0.136621, 0.169906, 0.211977, 0.265237, 0.33951, 0.463009", \
            "0.0756402, 0.187312, 0.235804, 0.297787, 0.376423, 0.474675, 0.602037", \
            "0.0993941, 0.255012, 0.324457, 0.414698, 0.530935, 0.677133, 0.859042", \
            "0.130558, 0.344273, 0.442017, 0.570765, 0.739337, 0.955092, 1.22656" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00807337, 0.0383466, 0.0601046, 0.0960881, 0.156341, 0.256763, 0.424134", \
            "0.0235948, 0.0472422, 0.0642389, 0.0967768, 0.156356, 0.256777, 0.424141", \
            "0.0343949, 0.0661054, 0.0798194, 0.106213, 0.158834, 0.256771, 0.424142", \
            "0.0518676, 0.0983391, 0.117064, 0.141215, 0.181942, 0.265405, 0.424219", \
            "0.0805325, 0.149268, 0.177139, 0.21207, 0.256677, 0.320613, 0.45128", \
            "0.128381, 0.229096, 0.270862, 0.323459, 0.389436, 0.471844, 0.578762", \
            "0.211687, 0.356391, 0.418291, 0.497002, 0.596619, 0.720271, 0.873186" \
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
            "0.00775435, 0.00832494, 0.00842842, 0.00850443, 0.00855911, 0.00858857, 0.00861068", \
            "0.00802582, 0.00800512, 0.0080924, 0.00820641, 0.00832809, 0.00842656, 0.00850167", \
            "0.00866977, 0.0082387, 0.00820149, 0.0082244, 0.00829208, 0.00837554, 0.00845865", \
            "0.0101946, 0.00911157, 0.00886446, 0.00866536, 0.00854104, 0.00849551, 0.00850362", \
            "0.0135915, 0.0115036, 0.010894, 0.0102903, 0.00974098, 0.00930544, 0.00900955", \
            "0.0208023, 0.0172751, 0.0160666, 0.0147662, 0.0134329, 0.0121733, 0.0110874", \
            "0.0357244, 0.0303408, 0.0282053, 0.0257499, 0.0230586, 0.0202791, 0.0175752" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000904425, -0.000328315, -0.000242775, -0.000182088, -0.000141053, -0.000114612, -9.83857e-05", \
            "-0.000762495, -0.000655179, -0.000542892, -0.000422535, -0.000315033, -0.000232174, -0.000174077", \
            "-0.000155411, -0.000503509, -0.000493224, -0.000436424, -0.000354649, -0.000273518, -0.000207665", \
            "0.00133936, 0.000278683, 6.8353e-05, -7.94308e-05, -0.00015388, -0.000170114, -0.000156692", \
            "0.0047107, 0.00256266, 0.0019641, 0.00139726, 0.00091155, 0.000547772, 0.000304826", \
            "0.011907, 0.00822977, 0.00697735, 0.00566104, 0.00435943, 0.00317836, 0.00219936", \
            "0.0268227, 0.0212187, 0.0189772, 0.0164055, 0.0136334, 0.0108558, 0.00824921" \
          );
        }
      }
    }
  }
  cell (icvara_nand2_1) {
    area : 10.8864;
    cell_leakage_power : 130.063;
    leakage_power () {
      value : 47.5547;
      when : "!A&!B";
    }
    leakage_power () {
      value : 85.6878;
      when : "!A&B";
    }
    leakage_power () {
      value : 57.3679;
      when : "A&!B";
    }
    leakage_power () {
      value : 329.641;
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
      capacitance : 0.00318795;
      rise_capacitance : 0.00318743;
      fall_capacitance : 0.00318848;
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      related_bias_pin : "VBP VBN";
      max_transition : 2.5074;
      capacitance : 0.00322875;
      rise_capacitance : 0.003252;
      fall_capacitance : 0.00320549;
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
            "0.0220427, 0.0808494, 0.12118, 0.187777, 0.299218, 0.484908, 0.79436", \
            "0.0441961, 0.113158, 0.153615, 0.220337, 0.331877, 0.517636, 0.827133", \
            "0.0557646, 0.145581, 0.186081, 0.252822, 0.364389, 0.550176, 0.859696", \
            "0.0702073, 0.198252, 0.249916, 0.318295, 0.429865, 0.615637, 0.925148", \
            "0.0863755, 0.268299, 0.343965, 0.439532, 0.56135, 0.747177, 1.05658", \
            "0.100873, 0.355653, 0.46534, 0.605925, 0.784702, 1.00881, 1.31981", \
            "0.105673, 0.458167, 0.613552, 0.816336, 1.07904, 1.41109, 1.82608" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0157562, 0.0997848, 0.15832, 0.255139, 0.417253, 0.687443, 1.13776", \
            "0.0334499, 0.101033, 0.158347, 0.255145, 0.41726, 0.687447, 1.13775", \
            "0.0473677, 0.112601, 0.162718, 0.255181, 0.41726, 0.687447, 1.13775", \
            "0.0694323, 0.150692, 0.190667, 0.269103, 0.418752, 0.687447, 1.13775", \
            "0.104341, 0.221272, 0.2692, 0.33428, 0.457563, 0.69675, 1.13775", \
            "0.160602, 0.329164, 0.399008, 0.487801, 0.603223, 0.795153, 1.17472", \
            "0.254455, 0.494767, 0.596468, 0.726833, 0.893154, 1.10487, 1.40979" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.02883, 0.114824, 0.173919, 0.271518, 0.434844, 0.706995, 1.16054", \
            "0.053263, 0.144303, 0.203535, 0.301282, 0.464735, 0.736978, 1.19059", \
            "0.0683582, 0.174461, 0.233509, 0.331177, 0.494616, 0.76687, 1.2205", \
            "0.0898313, 0.232653, 0.294764, 0.391941, 0.555075, 0.827167, 1.28071", \
            "0.120205, 0.317131, 0.403074, 0.515242, 0.677706, 0.948972, 1.40199", \
            "0.163172, 0.432464, 0.552946, 0.710839, 0.91762, 1.19536, 1.64641", \
            "0.225078, 0.590755, 0.756823, 0.977616, 1.26982, 1.64912, 2.14148" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0214884, 0.134519, 0.213225, 0.343385, 0.56133, 0.92457, 1.52997", \
            "0.0359019, 0.134545, 0.213238, 0.343395, 0.561335, 0.924574, 1.52997", \
            "0.0496576, 0.140257, 0.213765, 0.343396, 0.561334, 0.924575, 1.52997", \
            "0.0713281, 0.168938, 0.230511, 0.347238, 0.561334, 0.924574, 1.52997", \
            "0.10584, 0.237939, 0.296279, 0.391199, 0.577365, 0.924677, 1.52997", \
            "0.161957, 0.345663, 0.425447, 0.530799, 0.684017, 0.977493, 1.53597", \
            "0.256062, 0.511059, 0.622871, 0.76964, 0.963124, 1.22371, 1.68361" \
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
            "0.0241891, 0.0828624, 0.123203, 0.189816, 0.301273, 0.486976, 0.796439", \
            "0.0491323, 0.115443, 0.155838, 0.222499, 0.334001, 0.519735, 0.829217", \
            "0.0630478, 0.148013, 0.188452, 0.255106, 0.3666, 0.552333, 0.861816", \
            "0.0809903, 0.202156, 0.252781, 0.320753, 0.43222, 0.6179, 0.927341", \
            "0.102476, 0.274607, 0.348655, 0.442923, 0.563909, 0.749608, 1.0589", \
            "0.125734, 0.365993, 0.473142, 0.611609, 0.78873, 1.01163, 1.32233", \
            "0.145975, 0.476361, 0.627393, 0.826455, 1.08617, 1.41599, 1.82943" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0183279, 0.102541, 0.161132, 0.258004, 0.420176, 0.690426, 1.1408", \
            "0.0347541, 0.103686, 0.161151, 0.258013, 0.42018, 0.690427, 1.1408", \
            "0.0491985, 0.114752, 0.1653, 0.258045, 0.42018, 0.690427, 1.1408", \
            "0.0716108, 0.152, 0.192636, 0.271616, 0.421603, 0.690427, 1.1408", \
            "0.106046, 0.222753, 0.270583, 0.336005, 0.459946, 0.699581, 1.1408", \
            "0.159884, 0.330341, 0.400292, 0.489122, 0.604579, 0.797377, 1.17749", \
            "0.247191, 0.492848, 0.595839, 0.727124, 0.894002, 1.10604, 1.41174" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.031881, 0.117367, 0.176408, 0.273972, 0.437276, 0.709412, 1.16295", \
            "0.0551694, 0.144711, 0.203931, 0.301647, 0.465067, 0.737284, 1.19087", \
            "0.0700839, 0.17158, 0.230887, 0.328691, 0.492189, 0.764467, 1.2181", \
            "0.0907951, 0.222335, 0.285174, 0.383119, 0.546713, 0.819064, 1.27275", \
            "0.120004, 0.300112, 0.380353, 0.49122, 0.656237, 0.928691, 1.38242", \
            "0.162392, 0.411694, 0.521077, 0.66644, 0.865549, 1.14808, 1.60198", \
            "0.222625, 0.568065, 0.720549, 0.921182, 1.1878, 1.54532, 2.04082" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0214895, 0.134519, 0.213225, 0.343385, 0.56133, 0.92457, 1.52997", \
            "0.0304098, 0.134541, 0.21324, 0.343396, 0.561334, 0.924574, 1.52997", \
            "0.0416926, 0.138679, 0.213788, 0.34339, 0.561337, 0.924573, 1.52997", \
            "0.062222, 0.159374, 0.226062, 0.346806, 0.561335, 0.924574, 1.52997", \
            "0.0960109, 0.212013, 0.274869, 0.37929, 0.574511, 0.925143, 1.52997", \
            "0.148185, 0.302542, 0.376192, 0.483994, 0.653961, 0.966431, 1.53688", \
            "0.232047, 0.448383, 0.544677, 0.676518, 0.866002, 1.15171, 1.64896" \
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
            "0.00485722, 0.00517397, 0.00520391, 0.00522411, 0.00523755, 0.00524329, 0.00524784", \
            "0.0047996, 0.00499586, 0.0050682, 0.00512851, 0.00517555, 0.00520628, 0.00522683", \
            "0.00503358, 0.00498645, 0.00503749, 0.0050965, 0.00514854, 0.00518627, 0.00521482", \
            "0.00566719, 0.00519064, 0.00515068, 0.00514778, 0.00516652, 0.00519225, 0.00521481", \
            "0.00715962, 0.0060021, 0.00575795, 0.00556385, 0.00543149, 0.00535322, 0.00531178", \
            "0.0104253, 0.00824664, 0.00763848, 0.00705159, 0.00653143, 0.00611816, 0.00581971", \
            "0.0172969, 0.0137073, 0.0124937, 0.0112065, 0.0099163, 0.00872503, 0.00771658" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000517467, 0.000775346, 0.000801459, 0.000818815, 0.000829802, 0.000836651, 0.000840803", \
            "0.000446726, 0.00062167, 0.00068353, 0.000735462, 0.000774564, 0.000801617, 0.000819423", \
            "0.000659555, 0.000612369, 0.000655147, 0.000703626, 0.000747467, 0.000781409, 0.000805312", \
            "0.00125673, 0.000808587, 0.000766113, 0.000756041, 0.000767337, 0.000786616, 0.000805072", \
            "0.00269227, 0.00158141, 0.00134563, 0.00115556, 0.00102255, 0.000942001, 0.000897442", \
            "0.0058919, 0.0037267, 0.00314115, 0.00257457, 0.00207049, 0.00166933, 0.00137855", \
            "0.0126973, 0.00898768, 0.00779844, 0.00655096, 0.00530257, 0.00415092, 0.00317711" \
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
            "0.00612973, 0.00629928, 0.00632422, 0.00634634, 0.00636659, 0.00638034, 0.00639693", \
            "0.00610929, 0.00620647, 0.00624942, 0.00628883, 0.00632558, 0.00635333, 0.00637692", \
            "0.00633186, 0.00624476, 0.00626431, 0.00629462, 0.00632457, 0.00635032, 0.00637691", \
            "0.00694557, 0.00649385, 0.00643139, 0.00639851, 0.00638756, 0.00638931, 0.0063989", \
            "0.00839418, 0.00734672, 0.00709166, 0.00687568, 0.00671153, 0.00660128, 0.00653387", \
            "0.0115406, 0.00965816, 0.0090448, 0.00843762, 0.00788647, 0.00743722, 0.00710081", \
            "0.0181066, 0.0152128, 0.0140486, 0.0127445, 0.0114043, 0.0101571, 0.00909269" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000437053, 0.000596088, 0.000612212, 0.000622899, 0.00062961, 0.00063378, 0.000636283", \
            "0.000281646, 0.000474139, 0.000521952, 0.000560508, 0.000588863, 0.000608244, 0.000620933", \
            "0.000342059, 0.000435315, 0.000481018, 0.000525065, 0.000561793, 0.000589016, 0.00060775", \
            "0.000706995, 0.000522997, 0.000522817, 0.000538105, 0.000561092, 0.000583891, 0.000602298", \
            "0.00190266, 0.00106534, 0.000919675, 0.000808294, 0.000733501, 0.000689672, 0.000665897", \
            "0.00483248, 0.00285955, 0.00237735, 0.00193511, 0.00155623, 0.00125992, 0.00104518", \
            "0.0111602, 0.00761753, 0.00650774, 0.00538353, 0.00430476, 0.0033432, 0.00254701" \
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
      capacitance : 0.00947896;
      rise_capacitance : 0.00948058;
      fall_capacitance : 0.00947733;
    }
    pin (PB) {
      direction : inout;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      related_bias_pin : "VBP VBN";
      capacitance : 0.000339084;
    }
    pin (NT) {
      direction : inout;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      related_bias_pin : "VBP VBN";
      capacitance : 0.000351189;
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
      capacitance : 0.00927275;
      rise_capacitance : 0.00927475;
      fall_capacitance : 0.00927075;
    }
    pin (PT) {
      direction : inout;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      related_bias_pin : "VBP VBN";
      capacitance : 0.00814262;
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
      capacitance : 0.00497787;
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
