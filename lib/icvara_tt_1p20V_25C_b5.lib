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
}
