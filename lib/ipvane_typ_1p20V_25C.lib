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
  default_max_transition : 1.28;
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
    area : 53.2224;
    cell_leakage_power : 1319.72;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    leakage_power () {
      value : 1494.6;
      when : "!A";
    }
    leakage_power () {
      value : 1144.84;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.018014;
      rise_capacitance : 0.018007;
      fall_capacitance : 0.01802;
      max_transition : 1.28;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (X) {
      direction : output;
      function : "A";
      max_capacitance : 0.578;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ( \
            "0.010000, 0.022400, 0.050400, 0.113000, 0.254000, 0.570000, 1.280000" \
          );
          index_2 ( \
            "0.018100, 0.032200, 0.057400, 0.102000, 0.182000, 0.324000, 0.578000" \
          );
          values ( \
            "0.044717, 0.047931, 0.053145, 0.061633, 0.076084, 0.101097, 0.145384", \
            "0.050161, 0.053360, 0.058559, 0.067032, 0.081481, 0.106510, 0.150815", \
            "0.062588, 0.065761, 0.070910, 0.079344, 0.093786, 0.118843, 0.163198", \
            "0.087732, 0.091047, 0.096295, 0.104713, 0.119050, 0.144042, 0.188402", \
            "0.125826, 0.129871, 0.135945, 0.145019, 0.159581, 0.184436, 0.228612", \
            "0.178384, 0.183677, 0.191505, 0.202536, 0.218487, 0.243491, 0.287182", \
            "0.249359, 0.256071, 0.266332, 0.280954, 0.301107, 0.328960, 0.372777" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ( \
            "0.010000, 0.022400, 0.050400, 0.113000, 0.254000, 0.570000, 1.280000" \
          );
          index_2 ( \
            "0.018100, 0.032200, 0.057400, 0.102000, 0.182000, 0.324000, 0.578000" \
          );
          values ( \
            "0.016169, 0.019312, 0.025078, 0.035668, 0.055298, 0.090783, 0.154714", \
            "0.016186, 0.019307, 0.025088, 0.035680, 0.055301, 0.090782, 0.154712", \
            "0.016201, 0.019385, 0.025142, 0.035705, 0.055312, 0.090788, 0.154715", \
            "0.018579, 0.021355, 0.026572, 0.036524, 0.055624, 0.090847, 0.154715", \
            "0.025889, 0.028379, 0.032797, 0.041326, 0.058673, 0.092374, 0.155319", \
            "0.038551, 0.041272, 0.045592, 0.052813, 0.067136, 0.097324, 0.157802", \
            "0.058797, 0.062030, 0.067256, 0.075105, 0.087608, 0.112100, 0.165875" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ( \
            "0.010000, 0.022400, 0.050400, 0.113000, 0.254000, 0.570000, 1.280000" \
          );
          index_2 ( \
            "0.018100, 0.032200, 0.057400, 0.102000, 0.182000, 0.324000, 0.578000" \
          );
          values ( \
            "0.051755, 0.054952, 0.059902, 0.067449, 0.079397, 0.098972, 0.132740", \
            "0.056862, 0.060050, 0.064988, 0.072534, 0.084487, 0.104070, 0.137846", \
            "0.068748, 0.071912, 0.076827, 0.084363, 0.096331, 0.115942, 0.149748", \
            "0.093896, 0.097159, 0.102148, 0.109739, 0.121747, 0.141392, 0.175230", \
            "0.132185, 0.136115, 0.141982, 0.150516, 0.163330, 0.183457, 0.217470", \
            "0.183588, 0.188553, 0.195951, 0.206363, 0.221052, 0.242462, 0.276807", \
            "0.250884, 0.257088, 0.266565, 0.280078, 0.298670, 0.323807, 0.360328" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ( \
            "0.010000, 0.022400, 0.050400, 0.113000, 0.254000, 0.570000, 1.280000" \
          );
          index_2 ( \
            "0.018100, 0.032200, 0.057400, 0.102000, 0.182000, 0.324000, 0.578000" \
          );
          values ( \
            "0.016928, 0.019366, 0.023563, 0.030941, 0.044205, 0.068253, 0.112226", \
            "0.016932, 0.019362, 0.023586, 0.030943, 0.044202, 0.068251, 0.112223", \
            "0.016975, 0.019421, 0.023646, 0.030990, 0.044228, 0.068261, 0.112224", \
            "0.018901, 0.021053, 0.024944, 0.031849, 0.044713, 0.068452, 0.112283", \
            "0.026500, 0.028542, 0.031989, 0.038083, 0.049638, 0.071770, 0.113946", \
            "0.039493, 0.041643, 0.045082, 0.050606, 0.060478, 0.079871, 0.119184", \
            "0.060221, 0.062678, 0.066667, 0.072693, 0.082000, 0.098361, 0.132190" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_7x7) {
          index_1 ( \
            "0.010000, 0.022400, 0.050400, 0.113000, 0.254000, 0.570000, 1.280000" \
          );
          index_2 ( \
            "0.018100, 0.032200, 0.057400, 0.102000, 0.182000, 0.324000, 0.578000" \
          );
          values ( \
            "0.050872, 0.051713, 0.052897, 0.054271, 0.055552, 0.056494, 0.057082", \
            "0.050283, 0.051060, 0.052145, 0.053441, 0.054733, 0.055758, 0.056429", \
            "0.049250, 0.049869, 0.050758, 0.051894, 0.053172, 0.054365, 0.055289", \
            "0.048642, 0.049020, 0.049638, 0.050516, 0.051647, 0.052890, 0.054048", \
            "0.050804, 0.050829, 0.051032, 0.051500, 0.052283, 0.053318, 0.054503", \
            "0.058838, 0.058237, 0.057790, 0.057611, 0.057791, 0.058355, 0.059249", \
            "0.081279, 0.079292, 0.077414, 0.076018, 0.075149, 0.074832, 0.075045" \
          );
        }
        fall_power (power_7x7) {
          index_1 ( \
            "0.010000, 0.022400, 0.050400, 0.113000, 0.254000, 0.570000, 1.280000" \
          );
          index_2 ( \
            "0.018100, 0.032200, 0.057400, 0.102000, 0.182000, 0.324000, 0.578000" \
          );
          values ( \
            "0.077304, 0.078181, 0.079382, 0.080697, 0.081857, 0.082693, 0.083232", \
            "0.076616, 0.077445, 0.078593, 0.079893, 0.081087, 0.081974, 0.082553", \
            "0.075699, 0.076373, 0.077353, 0.078566, 0.079825, 0.080884, 0.081644", \
            "0.075400, 0.075804, 0.076492, 0.077490, 0.078723, 0.079962, 0.080998", \
            "0.077892, 0.077848, 0.078050, 0.078597, 0.079511, 0.080662, 0.081839", \
            "0.086751, 0.085847, 0.085168, 0.084928, 0.085177, 0.085884, 0.086876", \
            "0.110349, 0.107980, 0.105527, 0.103671, 0.102648, 0.102397, 0.102764" \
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
      rise_capacitance : 0.003084;
      fall_capacitance : 0.003094;
      max_transition : 1.28;
      complementary_pin : "AB";
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (AB) {
      direction : input;
      capacitance : 0.003134;
      rise_capacitance : 0.003131;
      fall_capacitance : 0.003138;
      max_transition : 1.28;
      complementary_pin : "A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (Q) {
      direction : output;
      function : "A|!AB";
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
            "0.010000, 0.022400, 0.050400, 0.113000, 0.254000, 0.570000, 1.280000" \
          );
          index_2 ( \
            "0.003140, 0.005590, 0.009970, 0.017800, 0.031600, 0.056400, 0.100000" \
          );
          values ( \
            "0.043618, 0.048738, 0.057000, 0.070277, 0.091334, 0.126510, 0.186931", \
            "0.049527, 0.054575, 0.062761, 0.075978, 0.096987, 0.132156, 0.192584", \
            "0.063895, 0.068840, 0.076925, 0.090062, 0.111042, 0.146247, 0.206721", \
            "0.096386, 0.101334, 0.109289, 0.122244, 0.143110, 0.178310, 0.238835", \
            "0.159777, 0.165712, 0.174506, 0.187803, 0.208550, 0.243529, 0.303946", \
            "0.280563, 0.287979, 0.298385, 0.312773, 0.333776, 0.368641, 0.428886", \
            "0.516753, 0.525667, 0.537926, 0.553827, 0.575269, 0.609843, 0.669686" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ( \
            "0.010000, 0.022400, 0.050400, 0.113000, 0.254000, 0.570000, 1.280000" \
          );
          index_2 ( \
            "0.003140, 0.005590, 0.009970, 0.017800, 0.031600, 0.056400, 0.100000" \
          );
          values ( \
            "0.020130, 0.025353, 0.034350, 0.049602, 0.075609, 0.122949, 0.208253", \
            "0.019917, 0.025121, 0.034135, 0.049347, 0.075393, 0.122825, 0.208218", \
            "0.019891, 0.025058, 0.033967, 0.049124, 0.075211, 0.122710, 0.208183", \
            "0.021633, 0.026140, 0.034401, 0.049099, 0.075075, 0.122619, 0.208153", \
            "0.028735, 0.032442, 0.039187, 0.051906, 0.076141, 0.122828, 0.208140", \
            "0.039644, 0.042858, 0.048071, 0.058098, 0.079485, 0.124199, 0.208733", \
            "0.052464, 0.055435, 0.059440, 0.066629, 0.084403, 0.126238, 0.209544" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ( \
            "0.010000, 0.022400, 0.050400, 0.113000, 0.254000, 0.570000, 1.280000" \
          );
          index_2 ( \
            "0.003140, 0.005590, 0.009970, 0.017800, 0.031600, 0.056400, 0.100000" \
          );
          values ( \
            "0.130318, 0.135323, 0.142918, 0.154347, 0.171794, 0.200453, 0.248820", \
            "0.135012, 0.140016, 0.147608, 0.159033, 0.176480, 0.205148, 0.253525", \
            "0.148218, 0.153224, 0.160813, 0.172229, 0.189674, 0.218350, 0.266736", \
            "0.179796, 0.184733, 0.192253, 0.203606, 0.221014, 0.249680, 0.298073", \
            "0.246046, 0.250599, 0.257671, 0.268615, 0.285732, 0.314234, 0.362553", \
            "0.372145, 0.376225, 0.382687, 0.392987, 0.409609, 0.437863, 0.486204", \
            "0.614905, 0.618425, 0.624060, 0.633421, 0.649258, 0.676908, 0.724793" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ( \
            "0.010000, 0.022400, 0.050400, 0.113000, 0.254000, 0.570000, 1.280000" \
          );
          index_2 ( \
            "0.003140, 0.005590, 0.009970, 0.017800, 0.031600, 0.056400, 0.100000" \
          );
          values ( \
            "0.024174, 0.027859, 0.034134, 0.044850, 0.063551, 0.098023, 0.160709", \
            "0.024165, 0.027882, 0.034134, 0.044841, 0.063555, 0.098018, 0.160707", \
            "0.024164, 0.027885, 0.034136, 0.044846, 0.063558, 0.098017, 0.160706", \
            "0.024155, 0.027907, 0.034139, 0.044864, 0.063574, 0.098024, 0.160707", \
            "0.024194, 0.027932, 0.034206, 0.044910, 0.063608, 0.098038, 0.160709", \
            "0.024565, 0.028315, 0.034630, 0.045406, 0.064108, 0.098605, 0.161201", \
            "0.024803, 0.028577, 0.034890, 0.045625, 0.064181, 0.098506, 0.161154" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_7x7) {
          index_1 ( \
            "0.010000, 0.022400, 0.050400, 0.113000, 0.254000, 0.570000, 1.280000" \
          );
          index_2 ( \
            "0.003140, 0.005590, 0.009970, 0.017800, 0.031600, 0.056400, 0.100000" \
          );
          values ( \
            "0.009413, 0.009445, 0.009495, 0.009562, 0.009629, 0.009673, 0.009688", \
            "0.009299, 0.009328, 0.009377, 0.009446, 0.009517, 0.009565, 0.009583", \
            "0.009410, 0.009434, 0.009478, 0.009547, 0.009624, 0.009683, 0.009711", \
            "0.010137, 0.010148, 0.010180, 0.010239, 0.010313, 0.010380, 0.010421", \
            "0.011866, 0.011847, 0.011845, 0.011868, 0.011918, 0.011976, 0.012024", \
            "0.015216, 0.015159, 0.015110, 0.015088, 0.015095, 0.015124, 0.015161", \
            "0.021619, 0.021521, 0.021422, 0.021343, 0.021294, 0.021273, 0.021272" \
          );
        }
        fall_power (power_7x7) {
          index_1 ( \
            "0.010000, 0.022400, 0.050400, 0.113000, 0.254000, 0.570000, 1.280000" \
          );
          index_2 ( \
            "0.003140, 0.005590, 0.009970, 0.017800, 0.031600, 0.056400, 0.100000" \
          );
          values ( \
            "0.009331, 0.009363, 0.009414, 0.009481, 0.009548, 0.009592, 0.009608", \
            "0.009214, 0.009243, 0.009292, 0.009362, 0.009434, 0.009482, 0.009500", \
            "0.009324, 0.009347, 0.009391, 0.009461, 0.009539, 0.009597, 0.009624", \
            "0.010049, 0.010061, 0.010092, 0.010152, 0.010226, 0.010293, 0.010334", \
            "0.011778, 0.011759, 0.011757, 0.011781, 0.011831, 0.011889, 0.011937", \
            "0.015125, 0.015069, 0.015020, 0.014998, 0.015007, 0.015036, 0.015072", \
            "0.021521, 0.021424, 0.021326, 0.021248, 0.021201, 0.021179, 0.021179" \
          );
        }
      }
      timing () {
        related_pin : "AB";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ( \
            "0.010000, 0.022400, 0.050400, 0.113000, 0.254000, 0.570000, 1.280000" \
          );
          index_2 ( \
            "0.003140, 0.005590, 0.009970, 0.017800, 0.031600, 0.056400, 0.100000" \
          );
          values ( \
            "0.043618, 0.048738, 0.057000, 0.070277, 0.091334, 0.126510, 0.186931", \
            "0.049527, 0.054575, 0.062761, 0.075978, 0.096987, 0.132156, 0.192584", \
            "0.063895, 0.068840, 0.076925, 0.090062, 0.111042, 0.146247, 0.206721", \
            "0.096386, 0.101334, 0.109289, 0.122244, 0.143110, 0.178310, 0.238835", \
            "0.159777, 0.165712, 0.174506, 0.187803, 0.208550, 0.243529, 0.303946", \
            "0.280563, 0.287979, 0.298385, 0.312773, 0.333776, 0.368641, 0.428886", \
            "0.516753, 0.525667, 0.537926, 0.553827, 0.575269, 0.609843, 0.669686" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ( \
            "0.010000, 0.022400, 0.050400, 0.113000, 0.254000, 0.570000, 1.280000" \
          );
          index_2 ( \
            "0.003140, 0.005590, 0.009970, 0.017800, 0.031600, 0.056400, 0.100000" \
          );
          values ( \
            "0.020130, 0.025353, 0.034350, 0.049602, 0.075609, 0.122949, 0.208253", \
            "0.019917, 0.025121, 0.034135, 0.049347, 0.075393, 0.122825, 0.208218", \
            "0.019891, 0.025058, 0.033967, 0.049124, 0.075211, 0.122710, 0.208183", \
            "0.021633, 0.026140, 0.034401, 0.049099, 0.075075, 0.122619, 0.208153", \
            "0.028735, 0.032442, 0.039187, 0.051906, 0.076141, 0.122828, 0.208140", \
            "0.039644, 0.042858, 0.048071, 0.058098, 0.079485, 0.124199, 0.208733", \
            "0.052464, 0.055435, 0.059440, 0.066629, 0.084403, 0.126238, 0.209544" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ( \
            "0.010000, 0.022400, 0.050400, 0.113000, 0.254000, 0.570000, 1.280000" \
          );
          index_2 ( \
            "0.003140, 0.005590, 0.009970, 0.017800, 0.031600, 0.056400, 0.100000" \
          );
          values ( \
            "0.130318, 0.135323, 0.142918, 0.154347, 0.171794, 0.200453, 0.248820", \
            "0.135012, 0.140016, 0.147608, 0.159033, 0.176480, 0.205148, 0.253525", \
            "0.148218, 0.153224, 0.160813, 0.172229, 0.189674, 0.218350, 0.266736", \
            "0.179796, 0.184733, 0.192253, 0.203606, 0.221014, 0.249680, 0.298073", \
            "0.246046, 0.250599, 0.257671, 0.268615, 0.285732, 0.314234, 0.362553", \
            "0.372145, 0.376225, 0.382687, 0.392987, 0.409609, 0.437863, 0.486204", \
            "0.614905, 0.618425, 0.624060, 0.633421, 0.649258, 0.676908, 0.724793" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ( \
            "0.010000, 0.022400, 0.050400, 0.113000, 0.254000, 0.570000, 1.280000" \
          );
          index_2 ( \
            "0.003140, 0.005590, 0.009970, 0.017800, 0.031600, 0.056400, 0.100000" \
          );
          values ( \
            "0.024174, 0.027859, 0.034134, 0.044850, 0.063551, 0.098023, 0.160709", \
            "0.024165, 0.027882, 0.034134, 0.044841, 0.063555, 0.098018, 0.160707", \
            "0.024164, 0.027885, 0.034136, 0.044846, 0.063558, 0.098017, 0.160706", \
            "0.024155, 0.027907, 0.034139, 0.044864, 0.063574, 0.098024, 0.160707", \
            "0.024194, 0.027932, 0.034206, 0.044910, 0.063608, 0.098038, 0.160709", \
            "0.024565, 0.028315, 0.034630, 0.045406, 0.064108, 0.098605, 0.161201", \
            "0.024803, 0.028577, 0.034890, 0.045625, 0.064181, 0.098506, 0.161154" \
          );
        }
      }
      internal_power () {
        related_pin : "AB";
        rise_power (power_7x7) {
          index_1 ( \
            "0.010000, 0.022400, 0.050400, 0.113000, 0.254000, 0.570000, 1.280000" \
          );
          index_2 ( \
            "0.003140, 0.005590, 0.009970, 0.017800, 0.031600, 0.056400, 0.100000" \
          );
          values ( \
            "0.009413, 0.009445, 0.009495, 0.009562, 0.009629, 0.009673, 0.009688", \
            "0.009299, 0.009328, 0.009377, 0.009446, 0.009517, 0.009565, 0.009583", \
            "0.009410, 0.009434, 0.009478, 0.009547, 0.009624, 0.009683, 0.009711", \
            "0.010137, 0.010148, 0.010180, 0.010239, 0.010313, 0.010380, 0.010421", \
            "0.011866, 0.011847, 0.011845, 0.011868, 0.011918, 0.011976, 0.012024", \
            "0.015216, 0.015159, 0.015110, 0.015088, 0.015095, 0.015124, 0.015161", \
            "0.021619, 0.021521, 0.021422, 0.021343, 0.021294, 0.021273, 0.021272" \
          );
        }
        fall_power (power_7x7) {
          index_1 ( \
            "0.010000, 0.022400, 0.050400, 0.113000, 0.254000, 0.570000, 1.280000" \
          );
          index_2 ( \
            "0.003140, 0.005590, 0.009970, 0.017800, 0.031600, 0.056400, 0.100000" \
          );
          values ( \
            "0.009331, 0.009363, 0.009414, 0.009481, 0.009548, 0.009592, 0.009608", \
            "0.009214, 0.009243, 0.009292, 0.009362, 0.009434, 0.009482, 0.009500", \
            "0.009324, 0.009347, 0.009391, 0.009461, 0.009539, 0.009597, 0.009624", \
            "0.010049, 0.010061, 0.010092, 0.010152, 0.010226, 0.010293, 0.010334", \
            "0.011778, 0.011759, 0.011757, 0.011781, 0.011831, 0.011889, 0.011937", \
            "0.015125, 0.015069, 0.015020, 0.014998, 0.015007, 0.015036, 0.015072", \
            "0.021521, 0.021424, 0.021326, 0.021248, 0.021201, 0.021179, 0.021179" \
          );
        }
      }
    }
    pin (QB) {
      direction : output;
      function : "AB|!A";
      max_capacitance : 0.1;
      complementary_pin : "Q";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ( \
            "0.010000, 0.022400, 0.050400, 0.113000, 0.254000, 0.570000, 1.280000" \
          );
          index_2 ( \
            "0.003140, 0.005590, 0.009970, 0.017800, 0.031600, 0.056400, 0.100000" \
          );
          values ( \
            "0.043886, 0.049020, 0.057295, 0.070580, 0.091628, 0.126797, 0.187212", \
            "0.049784, 0.054846, 0.063046, 0.076267, 0.097266, 0.132428, 0.192850", \
            "0.064146, 0.069104, 0.077199, 0.090339, 0.111308, 0.146507, 0.206974", \
            "0.096668, 0.101625, 0.109590, 0.122550, 0.143406, 0.178600, 0.239119", \
            "0.160170, 0.166111, 0.174915, 0.188211, 0.208948, 0.243922, 0.304333", \
            "0.281073, 0.288497, 0.298912, 0.313296, 0.334287, 0.369147, 0.429387", \
            "0.517327, 0.526240, 0.538497, 0.554402, 0.575841, 0.610416, 0.670256" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ( \
            "0.010000, 0.022400, 0.050400, 0.113000, 0.254000, 0.570000, 1.280000" \
          );
          index_2 ( \
            "0.003140, 0.005590, 0.009970, 0.017800, 0.031600, 0.056400, 0.100000" \
          );
          values ( \
            "0.020182, 0.025393, 0.034406, 0.049608, 0.075592, 0.122923, 0.208241", \
            "0.019964, 0.025197, 0.034180, 0.049352, 0.075375, 0.122800, 0.208205", \
            "0.019958, 0.025114, 0.034004, 0.049133, 0.075202, 0.122690, 0.208170", \
            "0.021647, 0.026151, 0.034413, 0.049110, 0.075065, 0.122600, 0.208140", \
            "0.028744, 0.032476, 0.039203, 0.051885, 0.076117, 0.122800, 0.208127", \
            "0.039638, 0.042879, 0.048085, 0.058072, 0.079444, 0.124163, 0.208717", \
            "0.052437, 0.055416, 0.059396, 0.066563, 0.084366, 0.126208, 0.209526" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ( \
            "0.010000, 0.022400, 0.050400, 0.113000, 0.254000, 0.570000, 1.280000" \
          );
          index_2 ( \
            "0.003140, 0.005590, 0.009970, 0.017800, 0.031600, 0.056400, 0.100000" \
          );
          values ( \
            "0.130654, 0.135688, 0.143324, 0.154801, 0.172299, 0.201000, 0.249390", \
            "0.135359, 0.140393, 0.148027, 0.159503, 0.177001, 0.205711, 0.254110", \
            "0.148575, 0.153611, 0.161241, 0.172708, 0.190203, 0.218921, 0.267330", \
            "0.180127, 0.185091, 0.192651, 0.204055, 0.221511, 0.250219, 0.298634", \
            "0.246295, 0.250876, 0.257983, 0.268971, 0.286133, 0.314675, 0.363013", \
            "0.372306, 0.376411, 0.382905, 0.393248, 0.409910, 0.438200, 0.486557", \
            "0.615042, 0.618582, 0.624246, 0.633645, 0.649512, 0.677189, 0.725086" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ( \
            "0.010000, 0.022400, 0.050400, 0.113000, 0.254000, 0.570000, 1.280000" \
          );
          index_2 ( \
            "0.003140, 0.005590, 0.009970, 0.017800, 0.031600, 0.056400, 0.100000" \
          );
          values ( \
            "0.024284, 0.028010, 0.034260, 0.044997, 0.063692, 0.098125, 0.160765", \
            "0.024294, 0.027983, 0.034276, 0.044989, 0.063684, 0.098121, 0.160762", \
            "0.024295, 0.027986, 0.034280, 0.044993, 0.063685, 0.098120, 0.160761", \
            "0.024281, 0.028019, 0.034275, 0.044991, 0.063695, 0.098115, 0.160758", \
            "0.024309, 0.028071, 0.034340, 0.045049, 0.063728, 0.098130, 0.160762", \
            "0.024670, 0.028438, 0.034756, 0.045551, 0.064232, 0.098703, 0.161255", \
            "0.024916, 0.028690, 0.035002, 0.045750, 0.064313, 0.098602, 0.161209" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_7x7) {
          index_1 ( \
            "0.010000, 0.022400, 0.050400, 0.113000, 0.254000, 0.570000, 1.280000" \
          );
          index_2 ( \
            "0.003140, 0.005590, 0.009970, 0.017800, 0.031600, 0.056400, 0.100000" \
          );
          values ( \
            "0.009331, 0.009363, 0.009414, 0.009481, 0.009548, 0.009592, 0.009608", \
            "0.009214, 0.009243, 0.009292, 0.009362, 0.009434, 0.009482, 0.009500", \
            "0.009324, 0.009347, 0.009391, 0.009461, 0.009539, 0.009597, 0.009624", \
            "0.010049, 0.010061, 0.010092, 0.010152, 0.010226, 0.010293, 0.010334", \
            "0.011778, 0.011759, 0.011757, 0.011781, 0.011831, 0.011889, 0.011937", \
            "0.015125, 0.015069, 0.015020, 0.014998, 0.015007, 0.015036, 0.015072", \
            "0.021521, 0.021424, 0.021326, 0.021248, 0.021201, 0.021179, 0.021179" \
          );
        }
        fall_power (power_7x7) {
          index_1 ( \
            "0.010000, 0.022400, 0.050400, 0.113000, 0.254000, 0.570000, 1.280000" \
          );
          index_2 ( \
            "0.003140, 0.005590, 0.009970, 0.017800, 0.031600, 0.056400, 0.100000" \
          );
          values ( \
            "0.009413, 0.009445, 0.009495, 0.009562, 0.009629, 0.009673, 0.009688", \
            "0.009299, 0.009328, 0.009377, 0.009446, 0.009517, 0.009565, 0.009583", \
            "0.009410, 0.009434, 0.009478, 0.009547, 0.009624, 0.009683, 0.009711", \
            "0.010137, 0.010148, 0.010180, 0.010239, 0.010313, 0.010380, 0.010421", \
            "0.011866, 0.011847, 0.011845, 0.011868, 0.011918, 0.011976, 0.012024", \
            "0.015216, 0.015159, 0.015110, 0.015088, 0.015095, 0.015124, 0.015161", \
            "0.021619, 0.021521, 0.021422, 0.021343, 0.021294, 0.021273, 0.021272" \
          );
        }
      }
      timing () {
        related_pin : "AB";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ( \
            "0.010000, 0.022400, 0.050400, 0.113000, 0.254000, 0.570000, 1.280000" \
          );
          index_2 ( \
            "0.003140, 0.005590, 0.009970, 0.017800, 0.031600, 0.056400, 0.100000" \
          );
          values ( \
            "0.043886, 0.049020, 0.057295, 0.070580, 0.091628, 0.126797, 0.187212", \
            "0.049784, 0.054846, 0.063046, 0.076267, 0.097266, 0.132428, 0.192850", \
            "0.064146, 0.069104, 0.077199, 0.090339, 0.111308, 0.146507, 0.206974", \
            "0.096668, 0.101625, 0.109590, 0.122550, 0.143406, 0.178600, 0.239119", \
            "0.160170, 0.166111, 0.174915, 0.188211, 0.208948, 0.243922, 0.304333", \
            "0.281073, 0.288497, 0.298912, 0.313296, 0.334287, 0.369147, 0.429387", \
            "0.517327, 0.526240, 0.538497, 0.554402, 0.575841, 0.610416, 0.670256" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ( \
            "0.010000, 0.022400, 0.050400, 0.113000, 0.254000, 0.570000, 1.280000" \
          );
          index_2 ( \
            "0.003140, 0.005590, 0.009970, 0.017800, 0.031600, 0.056400, 0.100000" \
          );
          values ( \
            "0.020182, 0.025393, 0.034406, 0.049608, 0.075592, 0.122923, 0.208241", \
            "0.019964, 0.025197, 0.034180, 0.049352, 0.075375, 0.122800, 0.208205", \
            "0.019958, 0.025114, 0.034004, 0.049133, 0.075202, 0.122690, 0.208170", \
            "0.021647, 0.026151, 0.034413, 0.049110, 0.075065, 0.122600, 0.208140", \
            "0.028744, 0.032476, 0.039203, 0.051885, 0.076117, 0.122800, 0.208127", \
            "0.039638, 0.042879, 0.048085, 0.058072, 0.079444, 0.124163, 0.208717", \
            "0.052437, 0.055416, 0.059396, 0.066563, 0.084366, 0.126208, 0.209526" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ( \
            "0.010000, 0.022400, 0.050400, 0.113000, 0.254000, 0.570000, 1.280000" \
          );
          index_2 ( \
            "0.003140, 0.005590, 0.009970, 0.017800, 0.031600, 0.056400, 0.100000" \
          );
          values ( \
            "0.130654, 0.135688, 0.143324, 0.154801, 0.172299, 0.201000, 0.249390", \
            "0.135359, 0.140393, 0.148027, 0.159503, 0.177001, 0.205711, 0.254110", \
            "0.148575, 0.153611, 0.161241, 0.172708, 0.190203, 0.218921, 0.267330", \
            "0.180127, 0.185091, 0.192651, 0.204055, 0.221511, 0.250219, 0.298634", \
            "0.246295, 0.250876, 0.257983, 0.268971, 0.286133, 0.314675, 0.363013", \
            "0.372306, 0.376411, 0.382905, 0.393248, 0.409910, 0.438200, 0.486557", \
            "0.615042, 0.618582, 0.624246, 0.633645, 0.649512, 0.677189, 0.725086" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ( \
            "0.010000, 0.022400, 0.050400, 0.113000, 0.254000, 0.570000, 1.280000" \
          );
          index_2 ( \
            "0.003140, 0.005590, 0.009970, 0.017800, 0.031600, 0.056400, 0.100000" \
          );
          values ( \
            "0.024284, 0.028010, 0.034260, 0.044997, 0.063692, 0.098125, 0.160765", \
            "0.024294, 0.027983, 0.034276, 0.044989, 0.063684, 0.098121, 0.160762", \
            "0.024295, 0.027986, 0.034280, 0.044993, 0.063685, 0.098120, 0.160761", \
            "0.024281, 0.028019, 0.034275, 0.044991, 0.063695, 0.098115, 0.160758", \
            "0.024309, 0.028071, 0.034340, 0.045049, 0.063728, 0.098130, 0.160762", \
            "0.024670, 0.028438, 0.034756, 0.045551, 0.064232, 0.098703, 0.161255", \
            "0.024916, 0.028690, 0.035002, 0.045750, 0.064313, 0.098602, 0.161209" \
          );
        }
      }
      internal_power () {
        related_pin : "AB";
        rise_power (power_7x7) {
          index_1 ( \
            "0.010000, 0.022400, 0.050400, 0.113000, 0.254000, 0.570000, 1.280000" \
          );
          index_2 ( \
            "0.003140, 0.005590, 0.009970, 0.017800, 0.031600, 0.056400, 0.100000" \
          );
          values ( \
            "0.009331, 0.009363, 0.009414, 0.009481, 0.009548, 0.009592, 0.009608", \
            "0.009214, 0.009243, 0.009292, 0.009362, 0.009434, 0.009482, 0.009500", \
            "0.009324, 0.009347, 0.009391, 0.009461, 0.009539, 0.009597, 0.009624", \
            "0.010049, 0.010061, 0.010092, 0.010152, 0.010226, 0.010293, 0.010334", \
            "0.011778, 0.011759, 0.011757, 0.011781, 0.011831, 0.011889, 0.011937", \
            "0.015125, 0.015069, 0.015020, 0.014998, 0.015007, 0.015036, 0.015072", \
            "0.021521, 0.021424, 0.021326, 0.021248, 0.021201, 0.021179, 0.021179" \
          );
        }
        fall_power (power_7x7) {
          index_1 ( \
            "0.010000, 0.022400, 0.050400, 0.113000, 0.254000, 0.570000, 1.280000" \
          );
          index_2 ( \
            "0.003140, 0.005590, 0.009970, 0.017800, 0.031600, 0.056400, 0.100000" \
          );
          values ( \
            "0.009413, 0.009445, 0.009495, 0.009562, 0.009629, 0.009673, 0.009688", \
            "0.009299, 0.009328, 0.009377, 0.009446, 0.009517, 0.009565, 0.009583", \
            "0.009410, 0.009434, 0.009478, 0.009547, 0.009624, 0.009683, 0.009711", \
            "0.010137, 0.010148, 0.010180, 0.010239, 0.010313, 0.010380, 0.010421", \
            "0.011866, 0.011847, 0.011845, 0.011868, 0.011918, 0.011976, 0.012024", \
            "0.015216, 0.015159, 0.015110, 0.015088, 0.015095, 0.015124, 0.015161", \
            "0.021619, 0.021521, 0.021422, 0.021343, 0.021294, 0.021273, 0.021272" \
          );
        }
      }
    }
  }
  cell (ipv_inv_8) {
    area : 21.7728;
    cell_leakage_power : 474.4335;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    leakage_power () {
      value : 324.614;
      when : "!A";
    }
    leakage_power () {
      value : 624.253;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.023332;
      rise_capacitance : 0.023324;
      fall_capacitance : 0.023339;
      max_transition : 1.28;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.743;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ( \
            "0.010000, 0.022400, 0.050400, 0.113000, 0.254000, 0.570000, 1.280000" \
          );
          index_2 ( \
            "0.023200, 0.041400, 0.073700, 0.131000, 0.234000, 0.417000, 0.743000" \
          );
          values ( \
            "0.020204, 0.026766, 0.038184, 0.058214, 0.094042, 0.157569, 0.270666", \
            "0.025277, 0.031833, 0.043306, 0.063427, 0.099335, 0.162923, 0.276059", \
            "0.036466, 0.043737, 0.055150, 0.075288, 0.111273, 0.174944, 0.288145", \
            "0.052688, 0.064489, 0.080617, 0.102257, 0.138204, 0.201907, 0.315172", \
            "0.074212, 0.092858, 0.118722, 0.153229, 0.198756, 0.263089, 0.376307", \
            "0.101578, 0.129645, 0.169540, 0.224155, 0.297185, 0.391370, 0.513960", \
            "0.134756, 0.175691, 0.234767, 0.317462, 0.431341, 0.581695, 0.775790" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ( \
            "0.010000, 0.022400, 0.050400, 0.113000, 0.254000, 0.570000, 1.280000" \
          );
          index_2 ( \
            "0.023200, 0.041400, 0.073700, 0.131000, 0.234000, 0.417000, 0.743000" \
          );
          values ( \
            "0.017923, 0.027075, 0.043354, 0.072249, 0.124195, 0.216487, 0.380914", \
            "0.018141, 0.027084, 0.043361, 0.072252, 0.124193, 0.216486, 0.380915", \
            "0.023620, 0.030326, 0.044331, 0.072254, 0.124194, 0.216486, 0.380915", \
            "0.038511, 0.045811, 0.056410, 0.078417, 0.125112, 0.216486, 0.380914", \
            "0.062642, 0.074352, 0.090297, 0.111830, 0.147153, 0.223879, 0.380914", \
            "0.101593, 0.120212, 0.146016, 0.180242, 0.225364, 0.287175, 0.412519", \
            "0.167844, 0.196122, 0.236133, 0.290779, 0.363593, 0.456856, 0.578170" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ( \
            "0.010000, 0.022400, 0.050400, 0.113000, 0.254000, 0.570000, 1.280000" \
          );
          index_2 ( \
            "0.023200, 0.041400, 0.073700, 0.131000, 0.234000, 0.417000, 0.743000" \
          );
          values ( \
            "0.017082, 0.022051, 0.030701, 0.045898, 0.073113, 0.121395, 0.207364", \
            "0.022467, 0.027466, 0.036182, 0.051446, 0.078714, 0.127031, 0.213023", \
            "0.033477, 0.039777, 0.048673, 0.063975, 0.091301, 0.139669, 0.225698", \
            "0.049496, 0.059804, 0.073781, 0.092223, 0.119590, 0.167973, 0.254031", \
            "0.071676, 0.088327, 0.111151, 0.141284, 0.180642, 0.232111, 0.318063", \
            "0.101137, 0.126937, 0.163080, 0.211782, 0.276014, 0.357898, 0.462085", \
            "0.139041, 0.177662, 0.232704, 0.308538, 0.411110, 0.544301, 0.713967" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ( \
            "0.010000, 0.022400, 0.050400, 0.113000, 0.254000, 0.570000, 1.280000" \
          );
          index_2 ( \
            "0.023200, 0.041400, 0.073700, 0.131000, 0.234000, 0.417000, 0.743000" \
          );
          values ( \
            "0.012672, 0.019120, 0.030584, 0.050961, 0.087590, 0.152668, 0.268626", \
            "0.013171, 0.019129, 0.030581, 0.050962, 0.087590, 0.152668, 0.268626", \
            "0.019094, 0.023143, 0.032255, 0.051063, 0.087590, 0.152670, 0.268626", \
            "0.032413, 0.037921, 0.045628, 0.059156, 0.089882, 0.152670, 0.268626", \
            "0.055292, 0.064402, 0.076597, 0.092767, 0.115611, 0.164441, 0.269670", \
            "0.093714, 0.108874, 0.129299, 0.155782, 0.190020, 0.234684, 0.311546", \
            "0.160344, 0.184652, 0.218029, 0.262104, 0.319113, 0.390551, 0.481516" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_7x7) {
          index_1 ( \
            "0.010000, 0.022400, 0.050400, 0.113000, 0.254000, 0.570000, 1.280000" \
          );
          index_2 ( \
            "0.023200, 0.041400, 0.073700, 0.131000, 0.234000, 0.417000, 0.743000" \
          );
          values ( \
            "0.028525, 0.029076, 0.029544, 0.029886, 0.030113, 0.030251, 0.030330", \
            "0.027666, 0.028264, 0.028904, 0.029466, 0.029890, 0.030171, 0.030342", \
            "0.027159, 0.027528, 0.028073, 0.028719, 0.029334, 0.029818, 0.030147", \
            "0.027735, 0.027715, 0.027825, 0.028155, 0.028678, 0.029255, 0.029752", \
            "0.030723, 0.030142, 0.029573, 0.029134, 0.028948, 0.029080, 0.029427", \
            "0.039708, 0.038190, 0.036446, 0.034626, 0.032907, 0.031543, 0.030698", \
            "0.063339, 0.060302, 0.056482, 0.052103, 0.047416, 0.042825, 0.038734" \
          );
        }
        fall_power (power_7x7) {
          index_1 ( \
            "0.010000, 0.022400, 0.050400, 0.113000, 0.254000, 0.570000, 1.280000" \
          );
          index_2 ( \
            "0.023200, 0.041400, 0.073700, 0.131000, 0.234000, 0.417000, 0.743000" \
          );
          values ( \
            "-0.004129, -0.003633, -0.003245, -0.002977, -0.002806, -0.002703, -0.002643", \
            "-0.005094, -0.004467, -0.003872, -0.003400, -0.003070, -0.002861, -0.002736", \
            "-0.005869, -0.005365, -0.004728, -0.004084, -0.003547, -0.003166, -0.002920", \
            "-0.005593, -0.005499, -0.005218, -0.004734, -0.004150, -0.003620, -0.003223", \
            "-0.002836, -0.003364, -0.003830, -0.004099, -0.004076, -0.003807, -0.003454", \
            "0.005944, 0.004399, 0.002661, 0.000917, -0.000625, -0.001728, -0.002335", \
            "0.029395, 0.026263, 0.022317, 0.017821, 0.013126, 0.008704, 0.004951" \
          );
        }
      }
    }
  }
  cell (ipv_tap) {
    area : 4.8384;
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
