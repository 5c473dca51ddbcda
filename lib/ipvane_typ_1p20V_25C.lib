/* Written by python -m char.liberty from build/char/typ_1p20V_25C; do not edit.
   Inputs: ipv_buf_16.json ipv_dbuf_2.json ipv_inv_8.json ipv_tap.json */
library (ipvane_typ_1p20V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  default_operating_conditions : typ_1p20V_25C;
  operating_conditions (typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }
  power_lut_template (power_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
  }
  cell (ipv_buf_16) {
    area : 60.48;
    cell_leakage_power : 1325.125;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    leakage_power () {
      value : 1522.03;
      when : "!A";
    }
    leakage_power () {
      value : 1128.22;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.017988;
      rise_capacitance : 0.017975;
      fall_capacitance : 0.018;
      max_transition : 0.231;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (X) {
      direction : output;
      function : "A";
      max_capacitance : 0.577;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ( \
            "0.008070, 0.014100, 0.024700, 0.043100, 0.075500, 0.132000, 0.231000" \
          );
          index_2 ( \
            "0.018000, 0.032100, 0.057300, 0.102000, 0.182000, 0.324000, 0.577000" \
          );
          values ( \
            "0.044100, 0.047325, 0.052537, 0.061038, 0.075450, 0.100386, 0.144371", \
            "0.046755, 0.049975, 0.055176, 0.063675, 0.078092, 0.103037, 0.147026", \
            "0.051417, 0.054625, 0.059809, 0.068290, 0.082707, 0.107666, 0.151672", \
            "0.059588, 0.062770, 0.067934, 0.076388, 0.090796, 0.115775, 0.159815", \
            "0.073704, 0.076870, 0.081995, 0.090412, 0.104795, 0.129781, 0.173856", \
            "0.094382, 0.097795, 0.103144, 0.111660, 0.125972, 0.150840, 0.194866", \
            "0.121158, 0.125094, 0.131024, 0.139989, 0.154475, 0.179291, 0.223157" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ( \
            "0.008070, 0.014100, 0.024700, 0.043100, 0.075500, 0.132000, 0.231000" \
          );
          index_2 ( \
            "0.018000, 0.032100, 0.057300, 0.102000, 0.182000, 0.324000, 0.577000" \
          );
          values ( \
            "0.016177, 0.019299, 0.025028, 0.035612, 0.055135, 0.090479, 0.153885", \
            "0.016144, 0.019301, 0.025046, 0.035604, 0.055141, 0.090477, 0.153883", \
            "0.016132, 0.019317, 0.025060, 0.035607, 0.055147, 0.090476, 0.153881", \
            "0.016227, 0.019330, 0.025081, 0.035645, 0.055151, 0.090480, 0.153886", \
            "0.016630, 0.019696, 0.025310, 0.035744, 0.055197, 0.090485, 0.153882", \
            "0.019641, 0.022279, 0.027339, 0.037017, 0.055775, 0.090635, 0.153893", \
            "0.024768, 0.027228, 0.031708, 0.040433, 0.057981, 0.091745, 0.154338" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ( \
            "0.008070, 0.014100, 0.024700, 0.043100, 0.075500, 0.132000, 0.231000" \
          );
          index_2 ( \
            "0.018000, 0.032100, 0.057300, 0.102000, 0.182000, 0.324000, 0.577000" \
          );
          values ( \
            "0.051378, 0.054607, 0.059599, 0.067230, 0.079280, 0.099023, 0.132947", \
            "0.053841, 0.057066, 0.062056, 0.069687, 0.081740, 0.101486, 0.135413", \
            "0.058240, 0.061453, 0.066433, 0.074060, 0.086117, 0.105873, 0.139807", \
            "0.066042, 0.069241, 0.074203, 0.081823, 0.093890, 0.113663, 0.147616", \
            "0.079794, 0.082972, 0.087921, 0.095540, 0.107623, 0.127427, 0.161413", \
            "0.100805, 0.104188, 0.109368, 0.117171, 0.129332, 0.149147, 0.183127", \
            "0.127709, 0.131567, 0.137344, 0.145804, 0.158587, 0.178806, 0.212887" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ( \
            "0.008070, 0.014100, 0.024700, 0.043100, 0.075500, 0.132000, 0.231000" \
          );
          index_2 ( \
            "0.018000, 0.032100, 0.057300, 0.102000, 0.182000, 0.324000, 0.577000" \
          );
          values ( \
            "0.017072, 0.019516, 0.023788, 0.031235, 0.044619, 0.068898, 0.113101", \
            "0.017077, 0.019522, 0.023801, 0.031236, 0.044630, 0.068894, 0.113098", \
            "0.017085, 0.019543, 0.023804, 0.031241, 0.044641, 0.068891, 0.113096", \
            "0.017110, 0.019563, 0.023851, 0.031278, 0.044650, 0.068903, 0.113100", \
            "0.017328, 0.019790, 0.023996, 0.031398, 0.044720, 0.068932, 0.113109", \
            "0.020110, 0.022267, 0.026088, 0.032882, 0.045605, 0.069304, 0.113210", \
            "0.025452, 0.027516, 0.031049, 0.037349, 0.049207, 0.071744, 0.114404" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_7x7) {
          index_1 ( \
            "0.008070, 0.014100, 0.024700, 0.043100, 0.075500, 0.132000, 0.231000" \
          );
          index_2 ( \
            "0.018000, 0.032100, 0.057300, 0.102000, 0.182000, 0.324000, 0.577000" \
          );
          values ( \
            "0.051050, 0.051903, 0.053103, 0.054486, 0.055758, 0.056689, 0.057271", \
            "0.050725, 0.051553, 0.052715, 0.054077, 0.055368, 0.056335, 0.056944", \
            "0.050251, 0.051019, 0.052090, 0.053376, 0.054667, 0.055708, 0.056399", \
            "0.049547, 0.050211, 0.051151, 0.052331, 0.053620, 0.054780, 0.055642", \
            "0.048785, 0.049283, 0.050041, 0.051070, 0.052303, 0.053554, 0.054613", \
            "0.048942, 0.049214, 0.049736, 0.050569, 0.051662, 0.052895, 0.054075", \
            "0.050372, 0.050458, 0.050728, 0.051273, 0.052113, 0.053199, 0.054395" \
          );
        }
        fall_power (power_7x7) {
          index_1 ( \
            "0.008070, 0.014100, 0.024700, 0.043100, 0.075500, 0.132000, 0.231000" \
          );
          index_2 ( \
            "0.018000, 0.032100, 0.057300, 0.102000, 0.182000, 0.324000, 0.577000" \
          );
          values ( \
            "0.078140, 0.079017, 0.080220, 0.081542, 0.082705, 0.083547, 0.084091", \
            "0.077768, 0.078633, 0.079825, 0.081150, 0.082331, 0.083189, 0.083742", \
            "0.077250, 0.078066, 0.079201, 0.080501, 0.081709, 0.082617, 0.083214", \
            "0.076619, 0.077333, 0.078355, 0.079594, 0.080844, 0.081865, 0.082579", \
            "0.076037, 0.076594, 0.077450, 0.078587, 0.079868, 0.081046, 0.081956", \
            "0.076262, 0.076624, 0.077246, 0.078185, 0.079386, 0.080641, 0.081722", \
            "0.078035, 0.078071, 0.078354, 0.078978, 0.079950, 0.081141, 0.082315" \
          );
        }
      }
    }
  }
  cell (ipv_dbuf_2) {
    area : 24.192;
    cell_leakage_power : 368.573;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    leakage_power () {
      value : 368.573;
      when : "!A&AB";
    }
    leakage_power () {
      value : 368.573;
      when : "A&!AB";
    }
    pin (A) {
      direction : input;
      capacitance : 0.003089;
      rise_capacitance : 0.003083;
      fall_capacitance : 0.003095;
      max_transition : 0.312;
      complementary_pin : "AB";
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (AB) {
      direction : input;
      capacitance : 0.003134;
      rise_capacitance : 0.003129;
      fall_capacitance : 0.003138;
      max_transition : 0.312;
      complementary_pin : "A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (Q) {
      direction : output;
      function : "A";
      max_capacitance : 0.1;
      complementary_pin : "QB";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ( \
            "0.010100, 0.017900, 0.031700, 0.056200, 0.099500, 0.176000, 0.312000" \
          );
          index_2 ( \
            "0.003140, 0.005590, 0.009970, 0.017800, 0.031600, 0.056400, 0.100000" \
          );
          values ( \
            "0.043671, 0.048790, 0.057052, 0.070328, 0.091385, 0.126560, 0.186982", \
            "0.047346, 0.052416, 0.060627, 0.073858, 0.094876, 0.130043, 0.190466", \
            "0.054190, 0.059197, 0.067344, 0.080529, 0.101529, 0.136709, 0.197151", \
            "0.066955, 0.071888, 0.079954, 0.093076, 0.114052, 0.149262, 0.209744", \
            "0.089579, 0.094478, 0.102441, 0.115440, 0.136341, 0.171554, 0.232075", \
            "0.126080, 0.131490, 0.139791, 0.152774, 0.173468, 0.208567, 0.269065", \
            "0.183467, 0.189729, 0.198880, 0.212397, 0.233200, 0.268178, 0.328527" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ( \
            "0.010100, 0.017900, 0.031700, 0.056200, 0.099500, 0.176000, 0.312000" \
          );
          index_2 ( \
            "0.003140, 0.005590, 0.009970, 0.017800, 0.031600, 0.056400, 0.100000" \
          );
          values ( \
            "0.020132, 0.025355, 0.034350, 0.049603, 0.075610, 0.122951, 0.208254", \
            "0.020017, 0.025229, 0.034199, 0.049420, 0.075462, 0.122865, 0.208228", \
            "0.019906, 0.025096, 0.034046, 0.049254, 0.075321, 0.122780, 0.208200", \
            "0.019926, 0.025062, 0.033955, 0.049117, 0.075201, 0.122705, 0.208178", \
            "0.020977, 0.025665, 0.034150, 0.049066, 0.075089, 0.122636, 0.208160", \
            "0.024999, 0.029034, 0.036381, 0.050095, 0.075302, 0.122591, 0.208139", \
            "0.031192, 0.034754, 0.041101, 0.053187, 0.076845, 0.123092, 0.208238" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ( \
            "0.010100, 0.017900, 0.031700, 0.056200, 0.099500, 0.176000, 0.312000" \
          );
          index_2 ( \
            "0.003140, 0.005590, 0.009970, 0.017800, 0.031600, 0.056400, 0.100000" \
          );
          values ( \
            "0.130367, 0.135373, 0.142968, 0.154397, 0.171845, 0.200505, 0.248872", \
            "0.133179, 0.138183, 0.145777, 0.157204, 0.174653, 0.203318, 0.251693", \
            "0.139182, 0.144186, 0.151775, 0.163194, 0.180643, 0.209312, 0.257693", \
            "0.151146, 0.156150, 0.163737, 0.175150, 0.192595, 0.221272, 0.269660", \
            "0.173062, 0.178026, 0.185572, 0.196947, 0.214371, 0.243042, 0.291437", \
            "0.210412, 0.215163, 0.222489, 0.233677, 0.250974, 0.279582, 0.327952", \
            "0.271028, 0.275482, 0.282431, 0.293233, 0.310231, 0.338651, 0.386922" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ( \
            "0.010100, 0.017900, 0.031700, 0.056200, 0.099500, 0.176000, 0.312000" \
          );
          index_2 ( \
            "0.003140, 0.005590, 0.009970, 0.017800, 0.031600, 0.056400, 0.100000" \
          );
          values ( \
            "0.024178, 0.027858, 0.034138, 0.044852, 0.063555, 0.098025, 0.160711", \
            "0.024162, 0.027908, 0.034133, 0.044853, 0.063570, 0.098028, 0.160713", \
            "0.024164, 0.027910, 0.034140, 0.044867, 0.063572, 0.098031, 0.160713", \
            "0.024180, 0.027865, 0.034146, 0.044862, 0.063558, 0.098024, 0.160710", \
            "0.024166, 0.027914, 0.034147, 0.044876, 0.063576, 0.098029, 0.160711", \
            "0.024184, 0.027887, 0.034158, 0.044877, 0.063588, 0.098030, 0.160710", \
            "0.024441, 0.028112, 0.034367, 0.045067, 0.063688, 0.098080, 0.160724" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_7x7) {
          index_1 ( \
            "0.010100, 0.017900, 0.031700, 0.056200, 0.099500, 0.176000, 0.312000" \
          );
          index_2 ( \
            "0.003140, 0.005590, 0.009970, 0.017800, 0.031600, 0.056400, 0.100000" \
          );
          values ( \
            "0.018826, 0.018890, 0.018990, 0.019124, 0.019258, 0.019346, 0.019376", \
            "0.018643, 0.018704, 0.018803, 0.018940, 0.019079, 0.019172, 0.019205", \
            "0.018602, 0.018656, 0.018751, 0.018891, 0.019039, 0.019143, 0.019185", \
            "0.018927, 0.018971, 0.019057, 0.019194, 0.019350, 0.019470, 0.019529", \
            "0.019933, 0.019960, 0.020029, 0.020152, 0.020304, 0.020437, 0.020516", \
            "0.021881, 0.021869, 0.021898, 0.021985, 0.022112, 0.022241, 0.022335", \
            "0.025046, 0.024989, 0.024962, 0.024991, 0.025071, 0.025176, 0.025271" \
          );
        }
        fall_power (power_7x7) {
          index_1 ( \
            "0.010100, 0.017900, 0.031700, 0.056200, 0.099500, 0.176000, 0.312000" \
          );
          index_2 ( \
            "0.003140, 0.005590, 0.009970, 0.017800, 0.031600, 0.056400, 0.100000" \
          );
          values ( \
            "0.018661, 0.018726, 0.018826, 0.018962, 0.019096, 0.019184, 0.019215", \
            "0.018475, 0.018536, 0.018635, 0.018774, 0.018913, 0.019006, 0.019040", \
            "0.018430, 0.018485, 0.018580, 0.018721, 0.018870, 0.018974, 0.019016", \
            "0.018753, 0.018797, 0.018884, 0.019022, 0.019178, 0.019298, 0.019356", \
            "0.019757, 0.019785, 0.019854, 0.019978, 0.020131, 0.020264, 0.020342", \
            "0.021704, 0.021693, 0.021722, 0.021811, 0.021939, 0.022068, 0.022161", \
            "0.024867, 0.024812, 0.024785, 0.024815, 0.024896, 0.025002, 0.025096" \
          );
        }
      }
    }
    pin (QB) {
      direction : output;
      function : "AB";
      max_capacitance : 0.1;
      complementary_pin : "Q";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "AB";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ( \
            "0.010100, 0.017900, 0.031700, 0.056200, 0.099500, 0.176000, 0.312000" \
          );
          index_2 ( \
            "0.003140, 0.005590, 0.009970, 0.017800, 0.031600, 0.056400, 0.100000" \
          );
          values ( \
            "0.043937, 0.049070, 0.057345, 0.070630, 0.091677, 0.126846, 0.187261", \
            "0.047607, 0.052690, 0.060914, 0.074149, 0.095160, 0.130320, 0.190737", \
            "0.054443, 0.059464, 0.067622, 0.080811, 0.101801, 0.136975, 0.197410", \
            "0.067205, 0.072150, 0.080227, 0.093351, 0.114320, 0.149523, 0.209998", \
            "0.089849, 0.094760, 0.102734, 0.115736, 0.136627, 0.171833, 0.232348", \
            "0.126419, 0.131839, 0.140146, 0.153128, 0.173815, 0.208909, 0.269400", \
            "0.183879, 0.190160, 0.199316, 0.212835, 0.233625, 0.268597, 0.328942" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ( \
            "0.010100, 0.017900, 0.031700, 0.056200, 0.099500, 0.176000, 0.312000" \
          );
          index_2 ( \
            "0.003140, 0.005590, 0.009970, 0.017800, 0.031600, 0.056400, 0.100000" \
          );
          values ( \
            "0.020185, 0.025396, 0.034404, 0.049609, 0.075593, 0.122925, 0.208242", \
            "0.020076, 0.025275, 0.034229, 0.049430, 0.075448, 0.122841, 0.208213", \
            "0.019953, 0.025134, 0.034070, 0.049260, 0.075305, 0.122756, 0.208189", \
            "0.019971, 0.025100, 0.033982, 0.049126, 0.075188, 0.122683, 0.208164", \
            "0.021021, 0.025706, 0.034173, 0.049064, 0.075073, 0.122610, 0.208148", \
            "0.025046, 0.029049, 0.036398, 0.050085, 0.075279, 0.122568, 0.208125", \
            "0.031211, 0.034769, 0.041100, 0.053188, 0.076816, 0.123069, 0.208223" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ( \
            "0.010100, 0.017900, 0.031700, 0.056200, 0.099500, 0.176000, 0.312000" \
          );
          index_2 ( \
            "0.003140, 0.005590, 0.009970, 0.017800, 0.031600, 0.056400, 0.100000" \
          );
          values ( \
            "0.130703, 0.135738, 0.143373, 0.154852, 0.172350, 0.201051, 0.249441", \
            "0.133519, 0.138554, 0.146189, 0.157669, 0.175167, 0.203875, 0.252272", \
            "0.139530, 0.144565, 0.152196, 0.163668, 0.181166, 0.209878, 0.258283", \
            "0.151504, 0.156537, 0.164165, 0.175627, 0.193122, 0.221841, 0.270251", \
            "0.173398, 0.178391, 0.185978, 0.197404, 0.214876, 0.243590, 0.292007", \
            "0.210706, 0.215482, 0.222843, 0.234079, 0.251421, 0.280070, 0.328462", \
            "0.271257, 0.275734, 0.282716, 0.293562, 0.310606, 0.339062, 0.387352" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ( \
            "0.010100, 0.017900, 0.031700, 0.056200, 0.099500, 0.176000, 0.312000" \
          );
          index_2 ( \
            "0.003140, 0.005590, 0.009970, 0.017800, 0.031600, 0.056400, 0.100000" \
          );
          values ( \
            "0.024289, 0.028011, 0.034266, 0.045000, 0.063694, 0.098128, 0.160768", \
            "0.024269, 0.028024, 0.034265, 0.044980, 0.063690, 0.098120, 0.160764", \
            "0.024277, 0.028036, 0.034268, 0.044995, 0.063699, 0.098125, 0.160765", \
            "0.024288, 0.028018, 0.034272, 0.045010, 0.063698, 0.098128, 0.160766", \
            "0.024277, 0.028038, 0.034274, 0.045005, 0.063703, 0.098124, 0.160763", \
            "0.024300, 0.027999, 0.034302, 0.045009, 0.063708, 0.098122, 0.160762", \
            "0.024551, 0.028236, 0.034507, 0.045198, 0.063824, 0.098181, 0.160780" \
          );
        }
      }
      internal_power () {
        related_pin : "AB";
        rise_power (power_7x7) {
          index_1 ( \
            "0.010100, 0.017900, 0.031700, 0.056200, 0.099500, 0.176000, 0.312000" \
          );
          index_2 ( \
            "0.003140, 0.005590, 0.009970, 0.017800, 0.031600, 0.056400, 0.100000" \
          );
          values ( \
            "0.018661, 0.018726, 0.018826, 0.018962, 0.019096, 0.019184, 0.019215", \
            "0.018475, 0.018536, 0.018635, 0.018774, 0.018913, 0.019006, 0.019040", \
            "0.018430, 0.018485, 0.018580, 0.018721, 0.018870, 0.018974, 0.019016", \
            "0.018753, 0.018797, 0.018884, 0.019022, 0.019178, 0.019298, 0.019356", \
            "0.019757, 0.019785, 0.019854, 0.019978, 0.020131, 0.020264, 0.020342", \
            "0.021704, 0.021693, 0.021722, 0.021811, 0.021939, 0.022068, 0.022161", \
            "0.024867, 0.024812, 0.024785, 0.024815, 0.024896, 0.025002, 0.025096" \
          );
        }
        fall_power (power_7x7) {
          index_1 ( \
            "0.010100, 0.017900, 0.031700, 0.056200, 0.099500, 0.176000, 0.312000" \
          );
          index_2 ( \
            "0.003140, 0.005590, 0.009970, 0.017800, 0.031600, 0.056400, 0.100000" \
          );
          values ( \
            "0.018826, 0.018890, 0.018990, 0.019124, 0.019258, 0.019346, 0.019376", \
            "0.018643, 0.018704, 0.018803, 0.018940, 0.019079, 0.019172, 0.019205", \
            "0.018602, 0.018656, 0.018751, 0.018891, 0.019039, 0.019143, 0.019185", \
            "0.018927, 0.018971, 0.019057, 0.019194, 0.019350, 0.019470, 0.019529", \
            "0.019933, 0.019960, 0.020029, 0.020152, 0.020304, 0.020437, 0.020516", \
            "0.021881, 0.021869, 0.021898, 0.021985, 0.022112, 0.022241, 0.022335", \
            "0.025046, 0.024989, 0.024962, 0.024991, 0.025071, 0.025176, 0.025271" \
          );
        }
      }
    }
  }
  cell (ipv_inv_8) {
    area : 24.192;
    cell_leakage_power : 484.816;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    leakage_power () {
      value : 321.28;
      when : "!A";
    }
    leakage_power () {
      value : 648.352;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.023761;
      rise_capacitance : 0.023748;
      fall_capacitance : 0.023775;
      max_transition : 0.576;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.756;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ( \
            "0.006460, 0.013600, 0.028800, 0.061000, 0.129000, 0.272000, 0.576000" \
          );
          index_2 ( \
            "0.023600, 0.042100, 0.075100, 0.134000, 0.238000, 0.425000, 0.756000" \
          );
          values ( \
            "0.018953, 0.025524, 0.037044, 0.057422, 0.093271, 0.157643, 0.271536", \
            "0.021781, 0.028411, 0.040012, 0.060465, 0.096375, 0.160786, 0.274704", \
            "0.028143, 0.034734, 0.046362, 0.066889, 0.102880, 0.167357, 0.281318", \
            "0.040156, 0.048377, 0.060138, 0.080655, 0.116700, 0.181253, 0.295281", \
            "0.056412, 0.069208, 0.086758, 0.110154, 0.146153, 0.210717, 0.324795", \
            "0.077301, 0.096756, 0.123879, 0.160218, 0.207287, 0.273097, 0.387122", \
            "0.103654, 0.132105, 0.172687, 0.228409, 0.301530, 0.396894, 0.520170" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ( \
            "0.006460, 0.013600, 0.028800, 0.061000, 0.129000, 0.272000, 0.576000" \
          );
          index_2 ( \
            "0.023600, 0.042100, 0.075100, 0.134000, 0.238000, 0.425000, 0.756000" \
          );
          values ( \
            "0.018023, 0.027247, 0.043718, 0.073131, 0.125075, 0.218478, 0.383826", \
            "0.018024, 0.027245, 0.043716, 0.073129, 0.125076, 0.218479, 0.383826", \
            "0.019050, 0.027396, 0.043714, 0.073126, 0.125075, 0.218478, 0.383826", \
            "0.026504, 0.032604, 0.045921, 0.073244, 0.125075, 0.218478, 0.383825", \
            "0.041764, 0.049576, 0.060587, 0.081898, 0.127127, 0.218478, 0.383825", \
            "0.065441, 0.077630, 0.094267, 0.116731, 0.151493, 0.227731, 0.383914", \
            "0.102628, 0.121409, 0.147503, 0.182185, 0.227067, 0.289396, 0.415425" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ( \
            "0.006460, 0.013600, 0.028800, 0.061000, 0.129000, 0.272000, 0.576000" \
          );
          index_2 ( \
            "0.023600, 0.042100, 0.075100, 0.134000, 0.238000, 0.425000, 0.756000" \
          );
          values ( \
            "0.015758, 0.020765, 0.029565, 0.045157, 0.072615, 0.121939, 0.209220", \
            "0.018812, 0.023882, 0.032742, 0.048388, 0.075883, 0.125231, 0.212525", \
            "0.025485, 0.030557, 0.039463, 0.055175, 0.082723, 0.132112, 0.219431", \
            "0.037041, 0.044162, 0.053894, 0.069612, 0.097208, 0.146644, 0.234001", \
            "0.053088, 0.064340, 0.079659, 0.099943, 0.127982, 0.177412, 0.264789", \
            "0.074456, 0.091909, 0.115960, 0.147865, 0.188819, 0.242503, 0.329756", \
            "0.102330, 0.128524, 0.165359, 0.215182, 0.279730, 0.363039, 0.468362" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ( \
            "0.006460, 0.013600, 0.028800, 0.061000, 0.129000, 0.272000, 0.576000" \
          );
          index_2 ( \
            "0.023600, 0.042100, 0.075100, 0.134000, 0.238000, 0.425000, 0.756000" \
          );
          values ( \
            "0.012866, 0.019425, 0.031132, 0.052080, 0.089065, 0.155566, 0.273303", \
            "0.012870, 0.019417, 0.031144, 0.052076, 0.089066, 0.155567, 0.273304", \
            "0.014270, 0.019875, 0.031145, 0.052082, 0.089063, 0.155564, 0.273304", \
            "0.021732, 0.025766, 0.034301, 0.052705, 0.089066, 0.155567, 0.273304", \
            "0.035591, 0.041571, 0.049922, 0.063236, 0.092969, 0.155592, 0.273304", \
            "0.058150, 0.067743, 0.080608, 0.097683, 0.120899, 0.169627, 0.275034", \
            "0.094856, 0.110246, 0.131045, 0.158107, 0.192493, 0.237946, 0.316224" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_7x7) {
          index_1 ( \
            "0.006460, 0.013600, 0.028800, 0.061000, 0.129000, 0.272000, 0.576000" \
          );
          index_2 ( \
            "0.023600, 0.042100, 0.075100, 0.134000, 0.238000, 0.425000, 0.756000" \
          );
          values ( \
            "0.029416, 0.029861, 0.030208, 0.030446, 0.030594, 0.030683, 0.030732", \
            "0.028674, 0.029278, 0.029832, 0.030262, 0.030551, 0.030736, 0.030843", \
            "0.027895, 0.028463, 0.029123, 0.029750, 0.030238, 0.030579, 0.030791", \
            "0.027607, 0.027898, 0.028385, 0.029016, 0.029654, 0.030184, 0.030558", \
            "0.028399, 0.028317, 0.028353, 0.028607, 0.029078, 0.029648, 0.030161", \
            "0.031514, 0.030883, 0.030252, 0.029746, 0.029497, 0.029576, 0.029897", \
            "0.040101, 0.038579, 0.036828, 0.034998, 0.033306, 0.031952, 0.031129" \
          );
        }
        fall_power (power_7x7) {
          index_1 ( \
            "0.006460, 0.013600, 0.028800, 0.061000, 0.129000, 0.272000, 0.576000" \
          );
          index_2 ( \
            "0.023600, 0.042100, 0.075100, 0.134000, 0.238000, 0.425000, 0.756000" \
          );
          values ( \
            "-0.003872, -0.003470, -0.003175, -0.002982, -0.002865, -0.002794, -0.002754", \
            "-0.004646, -0.004079, -0.003604, -0.003262, -0.003042, -0.002904, -0.002825", \
            "-0.005564, -0.004931, -0.004284, -0.003738, -0.003347, -0.003089, -0.002933", \
            "-0.006122, -0.005691, -0.005086, -0.004424, -0.003848, -0.003417, -0.003135", \
            "-0.005584, -0.005567, -0.005369, -0.004949, -0.004396, -0.003854, -0.003437", \
            "-0.002660, -0.003245, -0.003782, -0.004128, -0.004174, -0.003950, -0.003616", \
            "0.005766, 0.004222, 0.002477, 0.000720, -0.000806, -0.001912, -0.002513" \
          );
        }
      }
    }
  }
  cell (ipv_tap) {
    area : 2.4192;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
  }
}
