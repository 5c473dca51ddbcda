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
      capacitance : 0.018011;
      rise_capacitance : 0.017999;
      fall_capacitance : 0.018024;
      max_transition : 0.232;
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
            "0.008070, 0.014100, 0.024700, 0.043300, 0.075700, 0.133000, 0.232000" \
          );
          index_2 ( \
            "0.018100, 0.032200, 0.057400, 0.102000, 0.182000, 0.324000, 0.578000" \
          );
          values ( \
            "0.043860, 0.047082, 0.052292, 0.060787, 0.075236, 0.100242, 0.144529", \
            "0.046515, 0.049729, 0.054932, 0.063421, 0.077874, 0.102890, 0.147182", \
            "0.051175, 0.054377, 0.059564, 0.068033, 0.082486, 0.107517, 0.151826", \
            "0.059429, 0.062612, 0.067772, 0.076220, 0.090662, 0.115710, 0.160056", \
            "0.073524, 0.076685, 0.081812, 0.090220, 0.104634, 0.129687, 0.174066", \
            "0.094339, 0.097756, 0.103110, 0.111619, 0.125963, 0.150898, 0.195222", \
            "0.120887, 0.124823, 0.130761, 0.139712, 0.154225, 0.179103, 0.223270" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ( \
            "0.008070, 0.014100, 0.024700, 0.043300, 0.075700, 0.133000, 0.232000" \
          );
          index_2 ( \
            "0.018100, 0.032200, 0.057400, 0.102000, 0.182000, 0.324000, 0.578000" \
          );
          values ( \
            "0.016146, 0.019305, 0.025071, 0.035668, 0.055289, 0.090788, 0.154716", \
            "0.016133, 0.019316, 0.025083, 0.035662, 0.055296, 0.090787, 0.154715", \
            "0.016153, 0.019326, 0.025094, 0.035674, 0.055301, 0.090786, 0.154715", \
            "0.016208, 0.019346, 0.025104, 0.035702, 0.055300, 0.090789, 0.154715", \
            "0.016668, 0.019690, 0.025338, 0.035822, 0.055340, 0.090798, 0.154716", \
            "0.019692, 0.022414, 0.027435, 0.037134, 0.055962, 0.090950, 0.154722", \
            "0.024835, 0.027316, 0.031805, 0.040519, 0.058157, 0.092064, 0.155173" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ( \
            "0.008070, 0.014100, 0.024700, 0.043300, 0.075700, 0.133000, 0.232000" \
          );
          index_2 ( \
            "0.018100, 0.032200, 0.057400, 0.102000, 0.182000, 0.324000, 0.578000" \
          );
          values ( \
            "0.050966, 0.054167, 0.059115, 0.066662, 0.078608, 0.098182, 0.131951", \
            "0.053428, 0.056623, 0.061570, 0.069117, 0.081066, 0.100645, 0.134415", \
            "0.057826, 0.061010, 0.065946, 0.073490, 0.085445, 0.105031, 0.138808", \
            "0.065713, 0.068881, 0.073802, 0.081338, 0.093302, 0.112907, 0.146704", \
            "0.079454, 0.082603, 0.087510, 0.095045, 0.107026, 0.126661, 0.160491", \
            "0.100610, 0.103981, 0.109124, 0.116865, 0.128935, 0.148580, 0.182399", \
            "0.127272, 0.131109, 0.136852, 0.145242, 0.157933, 0.177990, 0.211926" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ( \
            "0.008070, 0.014100, 0.024700, 0.043300, 0.075700, 0.133000, 0.232000" \
          );
          index_2 ( \
            "0.018100, 0.032200, 0.057400, 0.102000, 0.182000, 0.324000, 0.578000" \
          );
          values ( \
            "0.016936, 0.019353, 0.023583, 0.030926, 0.044210, 0.068245, 0.112226", \
            "0.016931, 0.019362, 0.023570, 0.030940, 0.044211, 0.068252, 0.112227", \
            "0.016932, 0.019380, 0.023583, 0.030954, 0.044207, 0.068255, 0.112225", \
            "0.016963, 0.019406, 0.023620, 0.030980, 0.044232, 0.068258, 0.112228", \
            "0.017209, 0.019633, 0.023790, 0.031109, 0.044298, 0.068290, 0.112235", \
            "0.020066, 0.022225, 0.025963, 0.032686, 0.045238, 0.068692, 0.112344", \
            "0.025424, 0.027446, 0.030937, 0.037144, 0.048867, 0.071169, 0.113573" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_7x7) {
          index_1 ( \
            "0.008070, 0.014100, 0.024700, 0.043300, 0.075700, 0.133000, 0.232000" \
          );
          index_2 ( \
            "0.018100, 0.032200, 0.057400, 0.102000, 0.182000, 0.324000, 0.578000" \
          );
          values ( \
            "0.050983, 0.051831, 0.053026, 0.054403, 0.055675, 0.056605, 0.057187", \
            "0.050653, 0.051476, 0.052632, 0.053987, 0.055278, 0.056247, 0.056855", \
            "0.050173, 0.050936, 0.052001, 0.053279, 0.054570, 0.055612, 0.056303", \
            "0.049459, 0.050116, 0.051048, 0.052220, 0.053507, 0.054670, 0.055537", \
            "0.048711, 0.049202, 0.049951, 0.050970, 0.052199, 0.053447, 0.054511", \
            "0.048895, 0.049164, 0.049664, 0.050481, 0.051564, 0.052790, 0.053973", \
            "0.050365, 0.050436, 0.050692, 0.051217, 0.052046, 0.053119, 0.054313" \
          );
        }
        fall_power (power_7x7) {
          index_1 ( \
            "0.008070, 0.014100, 0.024700, 0.043300, 0.075700, 0.133000, 0.232000" \
          );
          index_2 ( \
            "0.018100, 0.032200, 0.057400, 0.102000, 0.182000, 0.324000, 0.578000" \
          );
          values ( \
            "0.077436, 0.078314, 0.079516, 0.080828, 0.081982, 0.082813, 0.083351", \
            "0.077050, 0.077916, 0.079106, 0.080422, 0.081594, 0.082443, 0.082990", \
            "0.076551, 0.077366, 0.078499, 0.079791, 0.080990, 0.081889, 0.082480", \
            "0.075895, 0.076607, 0.077625, 0.078858, 0.080102, 0.081118, 0.081829", \
            "0.075320, 0.075874, 0.076726, 0.077857, 0.079134, 0.080306, 0.081212", \
            "0.075580, 0.075925, 0.076543, 0.077472, 0.078666, 0.079915, 0.080994", \
            "0.077393, 0.077413, 0.077682, 0.078293, 0.079255, 0.080437, 0.081608" \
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
      capacitance : 0.003088;
      rise_capacitance : 0.003083;
      fall_capacitance : 0.003093;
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
            "0.043665, 0.048784, 0.057046, 0.070322, 0.091378, 0.126553, 0.186975", \
            "0.047340, 0.052410, 0.060622, 0.073852, 0.094870, 0.130036, 0.190459", \
            "0.054184, 0.059192, 0.067339, 0.080523, 0.101522, 0.136702, 0.197144", \
            "0.066950, 0.071883, 0.079948, 0.093070, 0.114046, 0.149256, 0.209738", \
            "0.089573, 0.094473, 0.102435, 0.115434, 0.136335, 0.171547, 0.232068", \
            "0.126073, 0.131483, 0.139785, 0.152767, 0.173461, 0.208559, 0.269057", \
            "0.183457, 0.189721, 0.198872, 0.212388, 0.233191, 0.268169, 0.328518" \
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
            "0.020130, 0.025352, 0.034347, 0.049600, 0.075607, 0.122948, 0.208252", \
            "0.020015, 0.025226, 0.034196, 0.049417, 0.075460, 0.122862, 0.208226", \
            "0.019903, 0.025093, 0.034043, 0.049251, 0.075318, 0.122777, 0.208198", \
            "0.019923, 0.025059, 0.033952, 0.049114, 0.075199, 0.122703, 0.208176", \
            "0.020974, 0.025662, 0.034147, 0.049063, 0.075086, 0.122633, 0.208158", \
            "0.024999, 0.029033, 0.036378, 0.050092, 0.075299, 0.122588, 0.208137", \
            "0.031190, 0.034751, 0.041095, 0.053187, 0.076842, 0.123090, 0.208236" \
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
            "0.130353, 0.135358, 0.142953, 0.154381, 0.171828, 0.200488, 0.248855", \
            "0.133161, 0.138166, 0.145759, 0.157186, 0.174635, 0.203299, 0.251674", \
            "0.139165, 0.144168, 0.151758, 0.163176, 0.180624, 0.209293, 0.257674", \
            "0.151128, 0.156133, 0.163720, 0.175133, 0.192577, 0.221253, 0.269641", \
            "0.173044, 0.178009, 0.185554, 0.196929, 0.214352, 0.243023, 0.291417", \
            "0.210394, 0.215145, 0.222471, 0.233659, 0.250955, 0.279562, 0.327933", \
            "0.271008, 0.275463, 0.282411, 0.293213, 0.310211, 0.338630, 0.386901" \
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
            "0.024175, 0.027854, 0.034135, 0.044849, 0.063551, 0.098022, 0.160708", \
            "0.024158, 0.027905, 0.034130, 0.044849, 0.063567, 0.098025, 0.160710", \
            "0.024160, 0.027906, 0.034137, 0.044863, 0.063569, 0.098028, 0.160711", \
            "0.024176, 0.027861, 0.034142, 0.044858, 0.063554, 0.098021, 0.160707", \
            "0.024162, 0.027910, 0.034143, 0.044873, 0.063572, 0.098026, 0.160708", \
            "0.024181, 0.027884, 0.034154, 0.044873, 0.063584, 0.098027, 0.160707", \
            "0.024436, 0.028109, 0.034364, 0.045064, 0.063684, 0.098076, 0.160721" \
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
            "0.018823, 0.018888, 0.018987, 0.019121, 0.019255, 0.019343, 0.019374", \
            "0.018640, 0.018701, 0.018800, 0.018937, 0.019076, 0.019169, 0.019203", \
            "0.018599, 0.018653, 0.018748, 0.018888, 0.019036, 0.019140, 0.019182", \
            "0.018924, 0.018968, 0.019054, 0.019192, 0.019347, 0.019467, 0.019526", \
            "0.019930, 0.019958, 0.020026, 0.020150, 0.020302, 0.020434, 0.020512", \
            "0.021878, 0.021866, 0.021895, 0.021982, 0.022110, 0.022239, 0.022332", \
            "0.025043, 0.024986, 0.024959, 0.024988, 0.025068, 0.025174, 0.025269" \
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
            "0.018658, 0.018724, 0.018824, 0.018959, 0.019094, 0.019182, 0.019212", \
            "0.018472, 0.018533, 0.018633, 0.018771, 0.018911, 0.019004, 0.019037", \
            "0.018428, 0.018482, 0.018578, 0.018718, 0.018867, 0.018971, 0.019013", \
            "0.018750, 0.018794, 0.018881, 0.019019, 0.019175, 0.019296, 0.019354", \
            "0.019754, 0.019782, 0.019851, 0.019975, 0.020128, 0.020260, 0.020338", \
            "0.021702, 0.021690, 0.021720, 0.021808, 0.021936, 0.022065, 0.022158", \
            "0.024865, 0.024809, 0.024783, 0.024813, 0.024893, 0.024999, 0.025093" \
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
            "0.043932, 0.049065, 0.057340, 0.070624, 0.091672, 0.126840, 0.187255", \
            "0.047602, 0.052686, 0.060908, 0.074144, 0.095154, 0.130314, 0.190730", \
            "0.054438, 0.059459, 0.067617, 0.080806, 0.101796, 0.136969, 0.197404", \
            "0.067200, 0.072146, 0.080222, 0.093346, 0.114314, 0.149517, 0.209992", \
            "0.089843, 0.094755, 0.102728, 0.115731, 0.136621, 0.171827, 0.232342", \
            "0.126413, 0.131833, 0.140141, 0.153122, 0.173808, 0.208902, 0.269393", \
            "0.183872, 0.190153, 0.199309, 0.212828, 0.233617, 0.268589, 0.328934" \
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
            "0.020183, 0.025394, 0.034402, 0.049606, 0.075590, 0.122922, 0.208240", \
            "0.020074, 0.025273, 0.034226, 0.049427, 0.075446, 0.122838, 0.208211", \
            "0.019950, 0.025131, 0.034068, 0.049257, 0.075302, 0.122753, 0.208187", \
            "0.019968, 0.025098, 0.033979, 0.049123, 0.075185, 0.122680, 0.208162", \
            "0.021007, 0.025691, 0.034170, 0.049061, 0.075070, 0.122608, 0.208146", \
            "0.025046, 0.029047, 0.036394, 0.050081, 0.075276, 0.122566, 0.208122", \
            "0.031207, 0.034768, 0.041099, 0.053187, 0.076812, 0.123066, 0.208221" \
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
            "0.130686, 0.135721, 0.143356, 0.154834, 0.172332, 0.201033, 0.249423", \
            "0.133502, 0.138537, 0.146173, 0.157652, 0.175150, 0.203858, 0.252254", \
            "0.139514, 0.144548, 0.152180, 0.163651, 0.181149, 0.209861, 0.258265", \
            "0.151487, 0.156521, 0.164148, 0.175610, 0.193105, 0.221824, 0.270234", \
            "0.173382, 0.178375, 0.185961, 0.197388, 0.214859, 0.243573, 0.291990", \
            "0.210690, 0.215465, 0.222826, 0.234061, 0.251403, 0.280052, 0.328443", \
            "0.271238, 0.275715, 0.282697, 0.293543, 0.310587, 0.339042, 0.387332" \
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
            "0.024286, 0.028008, 0.034262, 0.044997, 0.063691, 0.098125, 0.160765", \
            "0.024266, 0.028020, 0.034262, 0.044977, 0.063687, 0.098116, 0.160761", \
            "0.024274, 0.028032, 0.034265, 0.044991, 0.063696, 0.098122, 0.160763", \
            "0.024285, 0.028014, 0.034268, 0.045007, 0.063694, 0.098124, 0.160763", \
            "0.024273, 0.028035, 0.034271, 0.045002, 0.063700, 0.098121, 0.160760", \
            "0.024296, 0.027996, 0.034299, 0.045006, 0.063704, 0.098119, 0.160759", \
            "0.024547, 0.028232, 0.034503, 0.045195, 0.063820, 0.098178, 0.160777" \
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
            "0.018658, 0.018724, 0.018824, 0.018959, 0.019094, 0.019182, 0.019212", \
            "0.018472, 0.018533, 0.018633, 0.018771, 0.018911, 0.019004, 0.019037", \
            "0.018428, 0.018482, 0.018578, 0.018718, 0.018867, 0.018971, 0.019013", \
            "0.018750, 0.018794, 0.018881, 0.019019, 0.019175, 0.019296, 0.019354", \
            "0.019754, 0.019782, 0.019851, 0.019975, 0.020128, 0.020260, 0.020338", \
            "0.021702, 0.021690, 0.021720, 0.021808, 0.021936, 0.022065, 0.022158", \
            "0.024865, 0.024809, 0.024783, 0.024813, 0.024893, 0.024999, 0.025093" \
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
            "0.018823, 0.018888, 0.018987, 0.019121, 0.019255, 0.019343, 0.019374", \
            "0.018640, 0.018701, 0.018800, 0.018937, 0.019076, 0.019169, 0.019203", \
            "0.018599, 0.018653, 0.018748, 0.018888, 0.019036, 0.019140, 0.019182", \
            "0.018924, 0.018968, 0.019054, 0.019192, 0.019347, 0.019467, 0.019526", \
            "0.019930, 0.019958, 0.020026, 0.020150, 0.020302, 0.020434, 0.020512", \
            "0.021878, 0.021866, 0.021895, 0.021982, 0.022110, 0.022239, 0.022332", \
            "0.025043, 0.024986, 0.024959, 0.024988, 0.025068, 0.025174, 0.025269" \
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
      capacitance : 0.023329;
      rise_capacitance : 0.023315;
      fall_capacitance : 0.023342;
      max_transition : 0.571;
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
            "0.006360, 0.013500, 0.028500, 0.060300, 0.128000, 0.270000, 0.571000" \
          );
          index_2 ( \
            "0.023200, 0.041400, 0.073700, 0.131000, 0.234000, 0.417000, 0.743000" \
          );
          values ( \
            "0.018788, 0.025310, 0.036678, 0.056664, 0.092459, 0.155966, 0.269049", \
            "0.021601, 0.028179, 0.039627, 0.059689, 0.095545, 0.159092, 0.272200", \
            "0.027850, 0.034386, 0.045860, 0.065994, 0.101930, 0.165542, 0.278694", \
            "0.039640, 0.047791, 0.059400, 0.079521, 0.115511, 0.179197, 0.292416", \
            "0.055644, 0.068339, 0.085697, 0.108756, 0.144697, 0.208391, 0.321660", \
            "0.076068, 0.095329, 0.122100, 0.157863, 0.205047, 0.270052, 0.383263", \
            "0.101644, 0.129734, 0.169664, 0.224333, 0.297436, 0.391718, 0.514396" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ( \
            "0.006360, 0.013500, 0.028500, 0.060300, 0.128000, 0.270000, 0.571000" \
          );
          index_2 ( \
            "0.023200, 0.041400, 0.073700, 0.131000, 0.234000, 0.417000, 0.743000" \
          );
          values ( \
            "0.017923, 0.027076, 0.043356, 0.072250, 0.124194, 0.216487, 0.380915", \
            "0.017922, 0.027073, 0.043352, 0.072247, 0.124195, 0.216487, 0.380914", \
            "0.018948, 0.027225, 0.043353, 0.072249, 0.124196, 0.216487, 0.380914", \
            "0.026344, 0.032403, 0.045567, 0.072378, 0.124196, 0.216487, 0.380913", \
            "0.041515, 0.049330, 0.060258, 0.081144, 0.126298, 0.216487, 0.380914", \
            "0.064964, 0.077114, 0.093639, 0.115881, 0.150698, 0.225927, 0.381031", \
            "0.101702, 0.120338, 0.146171, 0.180430, 0.225595, 0.287423, 0.412686" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ( \
            "0.006360, 0.013500, 0.028500, 0.060300, 0.128000, 0.270000, 0.571000" \
          );
          index_2 ( \
            "0.023200, 0.041400, 0.073700, 0.131000, 0.234000, 0.417000, 0.743000" \
          );
          values ( \
            "0.015533, 0.020460, 0.029074, 0.044241, 0.071437, 0.119706, 0.205668", \
            "0.018587, 0.023576, 0.032250, 0.047473, 0.074704, 0.122997, 0.208972", \
            "0.025173, 0.030165, 0.038882, 0.054170, 0.081454, 0.129787, 0.215787", \
            "0.036561, 0.043584, 0.053134, 0.068426, 0.095759, 0.144138, 0.230177", \
            "0.052482, 0.063603, 0.078685, 0.098557, 0.126399, 0.174772, 0.260829", \
            "0.073628, 0.090866, 0.114532, 0.145803, 0.186642, 0.239415, 0.325346", \
            "0.101207, 0.127033, 0.163209, 0.211962, 0.276260, 0.358232, 0.462527" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ( \
            "0.006360, 0.013500, 0.028500, 0.060300, 0.128000, 0.270000, 0.571000" \
          );
          index_2 ( \
            "0.023200, 0.041400, 0.073700, 0.131000, 0.234000, 0.417000, 0.743000" \
          );
          values ( \
            "0.012670, 0.019122, 0.030583, 0.050962, 0.087588, 0.152669, 0.268627", \
            "0.012674, 0.019115, 0.030590, 0.050960, 0.087590, 0.152669, 0.268626", \
            "0.014066, 0.019572, 0.030594, 0.050958, 0.087588, 0.152670, 0.268627", \
            "0.021438, 0.025412, 0.033749, 0.051616, 0.087588, 0.152669, 0.268626", \
            "0.035194, 0.041124, 0.049345, 0.062238, 0.091562, 0.152713, 0.268627", \
            "0.057545, 0.067020, 0.079697, 0.096427, 0.119498, 0.166950, 0.270473", \
            "0.093816, 0.108999, 0.129444, 0.155958, 0.190234, 0.234936, 0.311740" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_7x7) {
          index_1 ( \
            "0.006360, 0.013500, 0.028500, 0.060300, 0.128000, 0.270000, 0.571000" \
          );
          index_2 ( \
            "0.023200, 0.041400, 0.073700, 0.131000, 0.234000, 0.417000, 0.743000" \
          );
          values ( \
            "0.028955, 0.029394, 0.029736, 0.029970, 0.030119, 0.030208, 0.030256", \
            "0.028210, 0.028807, 0.029355, 0.029780, 0.030072, 0.030255, 0.030362", \
            "0.027445, 0.028004, 0.028653, 0.029268, 0.029759, 0.030096, 0.030308", \
            "0.027170, 0.027453, 0.027929, 0.028546, 0.029181, 0.029704, 0.030076", \
            "0.027980, 0.027891, 0.027917, 0.028155, 0.028616, 0.029174, 0.029681", \
            "0.031125, 0.030489, 0.029854, 0.029335, 0.029066, 0.029128, 0.029432", \
            "0.039739, 0.038218, 0.036471, 0.034646, 0.032924, 0.031555, 0.030705" \
          );
        }
        fall_power (power_7x7) {
          index_1 ( \
            "0.006360, 0.013500, 0.028500, 0.060300, 0.128000, 0.270000, 0.571000" \
          );
          index_2 ( \
            "0.023200, 0.041400, 0.073700, 0.131000, 0.234000, 0.417000, 0.743000" \
          );
          values ( \
            "-0.003702, -0.003306, -0.003016, -0.002827, -0.002710, -0.002641, -0.002601", \
            "-0.004474, -0.003913, -0.003445, -0.003108, -0.002887, -0.002751, -0.002672", \
            "-0.005378, -0.004753, -0.004115, -0.003578, -0.003187, -0.002933, -0.002779", \
            "-0.005929, -0.005502, -0.004906, -0.004256, -0.003681, -0.003257, -0.002978", \
            "-0.005384, -0.005371, -0.005180, -0.004771, -0.004221, -0.003690, -0.003276", \
            "-0.002451, -0.003039, -0.003578, -0.003929, -0.003985, -0.003772, -0.003446", \
            "0.005974, 0.004427, 0.002685, 0.000936, -0.000610, -0.001718, -0.002329" \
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
