/* Written by python -m char.liberty from build/char/slow_1p08V_125C; do not edit.
   Inputs: ipv_buf_16.json ipv_dbuf_2.json ipv_inv_8.json ipv_tap.json */
library (ipvane_slow_1p08V_125C) {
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  default_max_transition : 1.28;
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0);
  default_operating_conditions : slow_1p08V_125C;
  operating_conditions (slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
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
    cell_leakage_power : 6921.72;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    leakage_power () {
      value : 8442.88;
      when : "!A";
    }
    leakage_power () {
      value : 5400.56;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.017315;
      rise_capacitance : 0.017301;
      fall_capacitance : 0.017328;
      max_transition : 1.28;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (X) {
      direction : output;
      function : "A";
      max_capacitance : 0.555;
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
            "0.017300, 0.030900, 0.055000, 0.098100, 0.175000, 0.311000, 0.555000" \
          );
          values ( \
            "0.069346, 0.074208, 0.082025, 0.094912, 0.116739, 0.154407, 0.221326", \
            "0.074953, 0.079801, 0.087611, 0.100487, 0.122322, 0.160005, 0.226939", \
            "0.087603, 0.092426, 0.100189, 0.113028, 0.134853, 0.172569, 0.239545", \
            "0.116095, 0.120865, 0.128571, 0.141340, 0.163129, 0.200872, 0.267931", \
            "0.168772, 0.174157, 0.182418, 0.195484, 0.217233, 0.254670, 0.321533", \
            "0.244934, 0.251995, 0.262305, 0.277279, 0.299959, 0.337346, 0.403788", \
            "0.348378, 0.357970, 0.372049, 0.391817, 0.418973, 0.458229, 0.524000" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ( \
            "0.010000, 0.022400, 0.050400, 0.113000, 0.254000, 0.570000, 1.280000" \
          );
          index_2 ( \
            "0.017300, 0.030900, 0.055000, 0.098100, 0.175000, 0.311000, 0.555000" \
          );
          values ( \
            "0.025062, 0.029727, 0.038257, 0.054097, 0.083326, 0.135973, 0.231121", \
            "0.025056, 0.029732, 0.038252, 0.054107, 0.083322, 0.135986, 0.231123", \
            "0.025092, 0.029757, 0.038292, 0.054122, 0.083335, 0.135975, 0.231120", \
            "0.025490, 0.030084, 0.038515, 0.054253, 0.083380, 0.135994, 0.231122", \
            "0.032839, 0.036613, 0.043713, 0.057734, 0.085109, 0.136575, 0.231185", \
            "0.049073, 0.052613, 0.058606, 0.070017, 0.093581, 0.141343, 0.233544", \
            "0.076680, 0.080951, 0.087489, 0.097867, 0.116583, 0.156338, 0.241327" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ( \
            "0.010000, 0.022400, 0.050400, 0.113000, 0.254000, 0.570000, 1.280000" \
          );
          index_2 ( \
            "0.017300, 0.030900, 0.055000, 0.098100, 0.175000, 0.311000, 0.555000" \
          );
          values ( \
            "0.078423, 0.083330, 0.090913, 0.102687, 0.121401, 0.152243, 0.205926", \
            "0.083793, 0.088697, 0.096274, 0.108052, 0.126774, 0.157622, 0.211311", \
            "0.096132, 0.101008, 0.108557, 0.120324, 0.139058, 0.169932, 0.223643", \
            "0.124199, 0.129035, 0.136550, 0.148302, 0.167063, 0.197995, 0.251775", \
            "0.177963, 0.183317, 0.191420, 0.203725, 0.222854, 0.253798, 0.307487", \
            "0.255151, 0.261934, 0.271888, 0.286265, 0.307214, 0.339338, 0.393308", \
            "0.358056, 0.366981, 0.380137, 0.398691, 0.424137, 0.459677, 0.514825" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ( \
            "0.010000, 0.022400, 0.050400, 0.113000, 0.254000, 0.570000, 1.280000" \
          );
          index_2 ( \
            "0.017300, 0.030900, 0.055000, 0.098100, 0.175000, 0.311000, 0.555000" \
          );
          values ( \
            "0.026430, 0.030223, 0.036739, 0.048407, 0.069418, 0.107434, 0.177134", \
            "0.026432, 0.030197, 0.036785, 0.048410, 0.069414, 0.107441, 0.177128", \
            "0.026442, 0.030261, 0.036790, 0.048442, 0.069429, 0.107440, 0.177135", \
            "0.026718, 0.030505, 0.037001, 0.048594, 0.069523, 0.107476, 0.177141", \
            "0.033637, 0.036810, 0.042462, 0.052780, 0.072150, 0.108730, 0.177460", \
            "0.050145, 0.053147, 0.058117, 0.066963, 0.083820, 0.116991, 0.182446", \
            "0.078217, 0.081619, 0.086879, 0.095113, 0.109234, 0.136827, 0.195120" \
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
            "0.017300, 0.030900, 0.055000, 0.098100, 0.175000, 0.311000, 0.555000" \
          );
          values ( \
            "0.040849, 0.041512, 0.042424, 0.043474, 0.044428, 0.045118, 0.045549", \
            "0.040536, 0.041175, 0.042051, 0.043081, 0.044055, 0.044783, 0.045238", \
            "0.039929, 0.040489, 0.041253, 0.042184, 0.043149, 0.043969, 0.044543", \
            "0.038972, 0.039393, 0.040002, 0.040806, 0.041745, 0.042680, 0.043476", \
            "0.039017, 0.039260, 0.039630, 0.040198, 0.040990, 0.041903, 0.042819", \
            "0.041485, 0.041442, 0.041518, 0.041782, 0.042276, 0.042978, 0.043844", \
            "0.049812, 0.049193, 0.048686, 0.048395, 0.048385, 0.048676, 0.049246" \
          );
        }
        fall_power (power_7x7) {
          index_1 ( \
            "0.010000, 0.022400, 0.050400, 0.113000, 0.254000, 0.570000, 1.280000" \
          );
          index_2 ( \
            "0.017300, 0.030900, 0.055000, 0.098100, 0.175000, 0.311000, 0.555000" \
          );
          values ( \
            "0.061666, 0.062347, 0.063259, 0.064256, 0.065120, 0.065737, 0.066137", \
            "0.061217, 0.061891, 0.062798, 0.063806, 0.064694, 0.065330, 0.065736", \
            "0.060602, 0.061207, 0.062033, 0.063001, 0.063922, 0.064635, 0.065114", \
            "0.059761, 0.060217, 0.060889, 0.061767, 0.062737, 0.063620, 0.064302", \
            "0.059877, 0.060092, 0.060501, 0.061169, 0.062043, 0.062996, 0.063873", \
            "0.062529, 0.062389, 0.062397, 0.062651, 0.063196, 0.063983, 0.064878", \
            "0.071148, 0.070321, 0.069578, 0.069108, 0.069023, 0.069334, 0.069958" \
          );
        }
      }
    }
  }
  cell (ipv_dbuf_2) {
    area : 24.192;
    cell_leakage_power : 1788.9;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    leakage_power () {
      value : 1788.9;
      when : "!A&AB";
    }
    leakage_power () {
      value : 1788.9;
      when : "A&!AB";
    }
    pin (A) {
      direction : input;
      capacitance : 0.002972;
      rise_capacitance : 0.002966;
      fall_capacitance : 0.002978;
      max_transition : 1.28;
      complementary_pin : "AB";
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (AB) {
      direction : input;
      capacitance : 0.003017;
      rise_capacitance : 0.003011;
      fall_capacitance : 0.003023;
      max_transition : 1.28;
      complementary_pin : "A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (Q) {
      direction : output;
      function : "A|!AB";
      max_capacitance : 0.0966;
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
            "0.003020, 0.005380, 0.009580, 0.017100, 0.030400, 0.054200, 0.096600" \
          );
          values ( \
            "0.070799, 0.078899, 0.091729, 0.112053, 0.144002, 0.196975, 0.289091", \
            "0.076561, 0.084563, 0.097289, 0.117514, 0.149380, 0.202331, 0.294444", \
            "0.090650, 0.098506, 0.111081, 0.131190, 0.162998, 0.215973, 0.308116", \
            "0.125037, 0.132734, 0.145131, 0.165095, 0.196854, 0.249892, 0.342127", \
            "0.202155, 0.210208, 0.222572, 0.242200, 0.273681, 0.326628, 0.418893", \
            "0.352710, 0.362731, 0.377031, 0.397775, 0.429334, 0.481984, 0.573948", \
            "0.647575, 0.660255, 0.677440, 0.700250, 0.732383, 0.784870, 0.876582" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ( \
            "0.010000, 0.022400, 0.050400, 0.113000, 0.254000, 0.570000, 1.280000" \
          );
          index_2 ( \
            "0.003020, 0.005380, 0.009580, 0.017100, 0.030400, 0.054200, 0.096600" \
          );
          values ( \
            "0.032875, 0.040656, 0.053846, 0.075976, 0.114164, 0.183894, 0.311831", \
            "0.032582, 0.040325, 0.053452, 0.075573, 0.113854, 0.183721, 0.311781", \
            "0.032268, 0.039964, 0.052988, 0.075162, 0.113522, 0.183543, 0.311720", \
            "0.032169, 0.039789, 0.052794, 0.074863, 0.113274, 0.183387, 0.311678", \
            "0.037383, 0.043466, 0.054680, 0.075340, 0.113147, 0.183270, 0.311639", \
            "0.051771, 0.056570, 0.065058, 0.081991, 0.116221, 0.184152, 0.311803", \
            "0.071870, 0.075594, 0.081324, 0.093423, 0.122531, 0.186901, 0.313043" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ( \
            "0.010000, 0.022400, 0.050400, 0.113000, 0.254000, 0.570000, 1.280000" \
          );
          index_2 ( \
            "0.003020, 0.005380, 0.009580, 0.017100, 0.030400, 0.054200, 0.096600" \
          );
          values ( \
            "0.209386, 0.217046, 0.228725, 0.246502, 0.273980, 0.319394, 0.397702", \
            "0.213521, 0.221183, 0.232871, 0.250660, 0.278146, 0.323576, 0.401898", \
            "0.225775, 0.233449, 0.245134, 0.262913, 0.290397, 0.335836, 0.414174", \
            "0.258530, 0.266210, 0.277902, 0.295670, 0.323149, 0.368604, 0.446964", \
            "0.335137, 0.342617, 0.354109, 0.371698, 0.399055, 0.444460, 0.522821", \
            "0.492947, 0.499775, 0.510469, 0.527255, 0.553990, 0.598999, 0.677161", \
            "0.797961, 0.804002, 0.813652, 0.829307, 0.855099, 0.899545, 0.977569" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ( \
            "0.010000, 0.022400, 0.050400, 0.113000, 0.254000, 0.570000, 1.280000" \
          );
          index_2 ( \
            "0.003020, 0.005380, 0.009580, 0.017100, 0.030400, 0.054200, 0.096600" \
          );
          values ( \
            "0.038081, 0.043883, 0.053631, 0.070502, 0.100402, 0.155424, 0.256946", \
            "0.038053, 0.043846, 0.053582, 0.070543, 0.100394, 0.155429, 0.256948", \
            "0.038096, 0.043873, 0.053618, 0.070542, 0.100400, 0.155416, 0.256947", \
            "0.038070, 0.043884, 0.053646, 0.070514, 0.100405, 0.155428, 0.256939", \
            "0.038060, 0.043889, 0.053658, 0.070540, 0.100421, 0.155423, 0.256941", \
            "0.038392, 0.044190, 0.053964, 0.070819, 0.100575, 0.155498, 0.256961", \
            "0.038701, 0.044569, 0.054375, 0.071379, 0.101190, 0.156182, 0.257860" \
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
            "0.003020, 0.005380, 0.009580, 0.017100, 0.030400, 0.054200, 0.096600" \
          );
          values ( \
            "0.007795, 0.007817, 0.007850, 0.007897, 0.007946, 0.007981, 0.007992", \
            "0.007681, 0.007702, 0.007736, 0.007785, 0.007837, 0.007872, 0.007884", \
            "0.007633, 0.007651, 0.007683, 0.007734, 0.007790, 0.007830, 0.007847", \
            "0.007915, 0.007929, 0.007957, 0.008006, 0.008065, 0.008115, 0.008141", \
            "0.008945, 0.008949, 0.008965, 0.009002, 0.009054, 0.009106, 0.009142", \
            "0.011109, 0.011086, 0.011072, 0.011080, 0.011108, 0.011148, 0.011185", \
            "0.015200, 0.015147, 0.015098, 0.015067, 0.015061, 0.015073, 0.015096" \
          );
        }
        fall_power (power_7x7) {
          index_1 ( \
            "0.010000, 0.022400, 0.050400, 0.113000, 0.254000, 0.570000, 1.280000" \
          );
          index_2 ( \
            "0.003020, 0.005380, 0.009580, 0.017100, 0.030400, 0.054200, 0.096600" \
          );
          values ( \
            "0.007735, 0.007757, 0.007790, 0.007838, 0.007888, 0.007922, 0.007933", \
            "0.007618, 0.007639, 0.007674, 0.007723, 0.007775, 0.007811, 0.007823", \
            "0.007568, 0.007586, 0.007619, 0.007669, 0.007725, 0.007766, 0.007782", \
            "0.007848, 0.007862, 0.007890, 0.007939, 0.007999, 0.008048, 0.008074", \
            "0.008878, 0.008881, 0.008898, 0.008936, 0.008988, 0.009039, 0.009075", \
            "0.011042, 0.011019, 0.011006, 0.011014, 0.011042, 0.011082, 0.011119", \
            "0.015132, 0.015079, 0.015030, 0.015000, 0.014994, 0.015007, 0.015030" \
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
            "0.003020, 0.005380, 0.009580, 0.017100, 0.030400, 0.054200, 0.096600" \
          );
          values ( \
            "0.070799, 0.078899, 0.091729, 0.112053, 0.144002, 0.196975, 0.289091", \
            "0.076561, 0.084563, 0.097289, 0.117514, 0.149380, 0.202331, 0.294444", \
            "0.090650, 0.098506, 0.111081, 0.131190, 0.162998, 0.215973, 0.308116", \
            "0.125037, 0.132734, 0.145131, 0.165095, 0.196854, 0.249892, 0.342127", \
            "0.202155, 0.210208, 0.222572, 0.242200, 0.273681, 0.326628, 0.418893", \
            "0.352710, 0.362731, 0.377031, 0.397775, 0.429334, 0.481984, 0.573948", \
            "0.647575, 0.660255, 0.677440, 0.700250, 0.732383, 0.784870, 0.876582" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ( \
            "0.010000, 0.022400, 0.050400, 0.113000, 0.254000, 0.570000, 1.280000" \
          );
          index_2 ( \
            "0.003020, 0.005380, 0.009580, 0.017100, 0.030400, 0.054200, 0.096600" \
          );
          values ( \
            "0.032875, 0.040656, 0.053846, 0.075976, 0.114164, 0.183894, 0.311831", \
            "0.032582, 0.040325, 0.053452, 0.075573, 0.113854, 0.183721, 0.311781", \
            "0.032268, 0.039964, 0.052988, 0.075162, 0.113522, 0.183543, 0.311720", \
            "0.032169, 0.039789, 0.052794, 0.074863, 0.113274, 0.183387, 0.311678", \
            "0.037383, 0.043466, 0.054680, 0.075340, 0.113147, 0.183270, 0.311639", \
            "0.051771, 0.056570, 0.065058, 0.081991, 0.116221, 0.184152, 0.311803", \
            "0.071870, 0.075594, 0.081324, 0.093423, 0.122531, 0.186901, 0.313043" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ( \
            "0.010000, 0.022400, 0.050400, 0.113000, 0.254000, 0.570000, 1.280000" \
          );
          index_2 ( \
            "0.003020, 0.005380, 0.009580, 0.017100, 0.030400, 0.054200, 0.096600" \
          );
          values ( \
            "0.209386, 0.217046, 0.228725, 0.246502, 0.273980, 0.319394, 0.397702", \
            "0.213521, 0.221183, 0.232871, 0.250660, 0.278146, 0.323576, 0.401898", \
            "0.225775, 0.233449, 0.245134, 0.262913, 0.290397, 0.335836, 0.414174", \
            "0.258530, 0.266210, 0.277902, 0.295670, 0.323149, 0.368604, 0.446964", \
            "0.335137, 0.342617, 0.354109, 0.371698, 0.399055, 0.444460, 0.522821", \
            "0.492947, 0.499775, 0.510469, 0.527255, 0.553990, 0.598999, 0.677161", \
            "0.797961, 0.804002, 0.813652, 0.829307, 0.855099, 0.899545, 0.977569" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ( \
            "0.010000, 0.022400, 0.050400, 0.113000, 0.254000, 0.570000, 1.280000" \
          );
          index_2 ( \
            "0.003020, 0.005380, 0.009580, 0.017100, 0.030400, 0.054200, 0.096600" \
          );
          values ( \
            "0.038081, 0.043883, 0.053631, 0.070502, 0.100402, 0.155424, 0.256946", \
            "0.038053, 0.043846, 0.053582, 0.070543, 0.100394, 0.155429, 0.256948", \
            "0.038096, 0.043873, 0.053618, 0.070542, 0.100400, 0.155416, 0.256947", \
            "0.038070, 0.043884, 0.053646, 0.070514, 0.100405, 0.155428, 0.256939", \
            "0.038060, 0.043889, 0.053658, 0.070540, 0.100421, 0.155423, 0.256941", \
            "0.038392, 0.044190, 0.053964, 0.070819, 0.100575, 0.155498, 0.256961", \
            "0.038701, 0.044569, 0.054375, 0.071379, 0.101190, 0.156182, 0.257860" \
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
            "0.003020, 0.005380, 0.009580, 0.017100, 0.030400, 0.054200, 0.096600" \
          );
          values ( \
            "0.007795, 0.007817, 0.007850, 0.007897, 0.007946, 0.007981, 0.007992", \
            "0.007681, 0.007702, 0.007736, 0.007785, 0.007837, 0.007872, 0.007884", \
            "0.007633, 0.007651, 0.007683, 0.007734, 0.007790, 0.007830, 0.007847", \
            "0.007915, 0.007929, 0.007957, 0.008006, 0.008065, 0.008115, 0.008141", \
            "0.008945, 0.008949, 0.008965, 0.009002, 0.009054, 0.009106, 0.009142", \
            "0.011109, 0.011086, 0.011072, 0.011080, 0.011108, 0.011148, 0.011185", \
            "0.015200, 0.015147, 0.015098, 0.015067, 0.015061, 0.015073, 0.015096" \
          );
        }
        fall_power (power_7x7) {
          index_1 ( \
            "0.010000, 0.022400, 0.050400, 0.113000, 0.254000, 0.570000, 1.280000" \
          );
          index_2 ( \
            "0.003020, 0.005380, 0.009580, 0.017100, 0.030400, 0.054200, 0.096600" \
          );
          values ( \
            "0.007735, 0.007757, 0.007790, 0.007838, 0.007888, 0.007922, 0.007933", \
            "0.007618, 0.007639, 0.007674, 0.007723, 0.007775, 0.007811, 0.007823", \
            "0.007568, 0.007586, 0.007619, 0.007669, 0.007725, 0.007766, 0.007782", \
            "0.007848, 0.007862, 0.007890, 0.007939, 0.007999, 0.008048, 0.008074", \
            "0.008878, 0.008881, 0.008898, 0.008936, 0.008988, 0.009039, 0.009075", \
            "0.011042, 0.011019, 0.011006, 0.011014, 0.011042, 0.011082, 0.011119", \
            "0.015132, 0.015079, 0.015030, 0.015000, 0.014994, 0.015007, 0.015030" \
          );
        }
      }
    }
    pin (QB) {
      direction : output;
      function : "AB|!A";
      max_capacitance : 0.0966;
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
            "0.003020, 0.005380, 0.009580, 0.017100, 0.030400, 0.054200, 0.096600" \
          );
          values ( \
            "0.071308, 0.079436, 0.092293, 0.112630, 0.144567, 0.197531, 0.289633", \
            "0.077055, 0.085083, 0.097833, 0.118068, 0.149922, 0.202864, 0.294963", \
            "0.091123, 0.099003, 0.111600, 0.131715, 0.163507, 0.216471, 0.308604", \
            "0.125494, 0.133210, 0.145627, 0.165597, 0.197340, 0.250370, 0.342590", \
            "0.202700, 0.210767, 0.223145, 0.242780, 0.274247, 0.327188, 0.419441", \
            "0.353493, 0.363507, 0.377832, 0.398571, 0.430111, 0.482754, 0.574706", \
            "0.648571, 0.661272, 0.678466, 0.701258, 0.733383, 0.785860, 0.877563" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ( \
            "0.010000, 0.022400, 0.050400, 0.113000, 0.254000, 0.570000, 1.280000" \
          );
          index_2 ( \
            "0.003020, 0.005380, 0.009580, 0.017100, 0.030400, 0.054200, 0.096600" \
          );
          values ( \
            "0.032964, 0.040738, 0.053920, 0.076003, 0.114149, 0.183862, 0.311808", \
            "0.032675, 0.040410, 0.053530, 0.075599, 0.113843, 0.183687, 0.311761", \
            "0.032388, 0.040074, 0.053087, 0.075163, 0.113495, 0.183505, 0.311697", \
            "0.032326, 0.039863, 0.052842, 0.074884, 0.113254, 0.183356, 0.311657", \
            "0.037427, 0.043504, 0.054675, 0.075338, 0.113124, 0.183237, 0.311617", \
            "0.051802, 0.056598, 0.065106, 0.081937, 0.116185, 0.184112, 0.311781", \
            "0.071874, 0.075584, 0.081322, 0.093339, 0.122475, 0.186834, 0.313008" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ( \
            "0.010000, 0.022400, 0.050400, 0.113000, 0.254000, 0.570000, 1.280000" \
          );
          index_2 ( \
            "0.003020, 0.005380, 0.009580, 0.017100, 0.030400, 0.054200, 0.096600" \
          );
          values ( \
            "0.209816, 0.217522, 0.229266, 0.247124, 0.274681, 0.320152, 0.398488", \
            "0.213989, 0.221697, 0.233447, 0.251315, 0.278880, 0.324363, 0.402713", \
            "0.226266, 0.233988, 0.245743, 0.263599, 0.291163, 0.336658, 0.415024", \
            "0.259044, 0.266770, 0.278526, 0.296375, 0.323934, 0.369443, 0.447830", \
            "0.335591, 0.343111, 0.354660, 0.372326, 0.399759, 0.445217, 0.523603", \
            "0.493232, 0.500094, 0.510840, 0.527695, 0.554494, 0.599552, 0.677737", \
            "0.798063, 0.804140, 0.813843, 0.829560, 0.855406, 0.899895, 0.977936" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ( \
            "0.010000, 0.022400, 0.050400, 0.113000, 0.254000, 0.570000, 1.280000" \
          );
          index_2 ( \
            "0.003020, 0.005380, 0.009580, 0.017100, 0.030400, 0.054200, 0.096600" \
          );
          values ( \
            "0.038251, 0.044080, 0.053844, 0.070718, 0.100593, 0.155572, 0.257011", \
            "0.038265, 0.044035, 0.053785, 0.070757, 0.100597, 0.155557, 0.257018", \
            "0.038279, 0.044092, 0.053849, 0.070733, 0.100601, 0.155564, 0.257014", \
            "0.038231, 0.044070, 0.053850, 0.070741, 0.100593, 0.155570, 0.257011", \
            "0.038241, 0.044077, 0.053867, 0.070756, 0.100614, 0.155570, 0.257005", \
            "0.038590, 0.044383, 0.054175, 0.071019, 0.100772, 0.155631, 0.257032", \
            "0.038883, 0.044760, 0.054584, 0.071591, 0.101382, 0.156321, 0.257929" \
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
            "0.003020, 0.005380, 0.009580, 0.017100, 0.030400, 0.054200, 0.096600" \
          );
          values ( \
            "0.007735, 0.007757, 0.007790, 0.007838, 0.007888, 0.007922, 0.007933", \
            "0.007618, 0.007639, 0.007674, 0.007723, 0.007775, 0.007811, 0.007823", \
            "0.007568, 0.007586, 0.007619, 0.007669, 0.007725, 0.007766, 0.007782", \
            "0.007848, 0.007862, 0.007890, 0.007939, 0.007999, 0.008048, 0.008074", \
            "0.008878, 0.008881, 0.008898, 0.008936, 0.008988, 0.009039, 0.009075", \
            "0.011042, 0.011019, 0.011006, 0.011014, 0.011042, 0.011082, 0.011119", \
            "0.015132, 0.015079, 0.015030, 0.015000, 0.014994, 0.015007, 0.015030" \
          );
        }
        fall_power (power_7x7) {
          index_1 ( \
            "0.010000, 0.022400, 0.050400, 0.113000, 0.254000, 0.570000, 1.280000" \
          );
          index_2 ( \
            "0.003020, 0.005380, 0.009580, 0.017100, 0.030400, 0.054200, 0.096600" \
          );
          values ( \
            "0.007795, 0.007817, 0.007850, 0.007897, 0.007946, 0.007981, 0.007992", \
            "0.007681, 0.007702, 0.007736, 0.007785, 0.007837, 0.007872, 0.007884", \
            "0.007633, 0.007651, 0.007683, 0.007734, 0.007790, 0.007830, 0.007847", \
            "0.007915, 0.007929, 0.007957, 0.008006, 0.008065, 0.008115, 0.008141", \
            "0.008945, 0.008949, 0.008965, 0.009002, 0.009054, 0.009106, 0.009142", \
            "0.011109, 0.011086, 0.011072, 0.011080, 0.011108, 0.011148, 0.011185", \
            "0.015200, 0.015147, 0.015098, 0.015067, 0.015061, 0.015073, 0.015096" \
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
            "0.003020, 0.005380, 0.009580, 0.017100, 0.030400, 0.054200, 0.096600" \
          );
          values ( \
            "0.071308, 0.079436, 0.092293, 0.112630, 0.144567, 0.197531, 0.289633", \
            "0.077055, 0.085083, 0.097833, 0.118068, 0.149922, 0.202864, 0.294963", \
            "0.091123, 0.099003, 0.111600, 0.131715, 0.163507, 0.216471, 0.308604", \
            "0.125494, 0.133210, 0.145627, 0.165597, 0.197340, 0.250370, 0.342590", \
            "0.202700, 0.210767, 0.223145, 0.242780, 0.274247, 0.327188, 0.419441", \
            "0.353493, 0.363507, 0.377832, 0.398571, 0.430111, 0.482754, 0.574706", \
            "0.648571, 0.661272, 0.678466, 0.701258, 0.733383, 0.785860, 0.877563" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ( \
            "0.010000, 0.022400, 0.050400, 0.113000, 0.254000, 0.570000, 1.280000" \
          );
          index_2 ( \
            "0.003020, 0.005380, 0.009580, 0.017100, 0.030400, 0.054200, 0.096600" \
          );
          values ( \
            "0.032964, 0.040738, 0.053920, 0.076003, 0.114149, 0.183862, 0.311808", \
            "0.032675, 0.040410, 0.053530, 0.075599, 0.113843, 0.183687, 0.311761", \
            "0.032388, 0.040074, 0.053087, 0.075163, 0.113495, 0.183505, 0.311697", \
            "0.032326, 0.039863, 0.052842, 0.074884, 0.113254, 0.183356, 0.311657", \
            "0.037427, 0.043504, 0.054675, 0.075338, 0.113124, 0.183237, 0.311617", \
            "0.051802, 0.056598, 0.065106, 0.081937, 0.116185, 0.184112, 0.311781", \
            "0.071874, 0.075584, 0.081322, 0.093339, 0.122475, 0.186834, 0.313008" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ( \
            "0.010000, 0.022400, 0.050400, 0.113000, 0.254000, 0.570000, 1.280000" \
          );
          index_2 ( \
            "0.003020, 0.005380, 0.009580, 0.017100, 0.030400, 0.054200, 0.096600" \
          );
          values ( \
            "0.209816, 0.217522, 0.229266, 0.247124, 0.274681, 0.320152, 0.398488", \
            "0.213989, 0.221697, 0.233447, 0.251315, 0.278880, 0.324363, 0.402713", \
            "0.226266, 0.233988, 0.245743, 0.263599, 0.291163, 0.336658, 0.415024", \
            "0.259044, 0.266770, 0.278526, 0.296375, 0.323934, 0.369443, 0.447830", \
            "0.335591, 0.343111, 0.354660, 0.372326, 0.399759, 0.445217, 0.523603", \
            "0.493232, 0.500094, 0.510840, 0.527695, 0.554494, 0.599552, 0.677737", \
            "0.798063, 0.804140, 0.813843, 0.829560, 0.855406, 0.899895, 0.977936" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ( \
            "0.010000, 0.022400, 0.050400, 0.113000, 0.254000, 0.570000, 1.280000" \
          );
          index_2 ( \
            "0.003020, 0.005380, 0.009580, 0.017100, 0.030400, 0.054200, 0.096600" \
          );
          values ( \
            "0.038251, 0.044080, 0.053844, 0.070718, 0.100593, 0.155572, 0.257011", \
            "0.038265, 0.044035, 0.053785, 0.070757, 0.100597, 0.155557, 0.257018", \
            "0.038279, 0.044092, 0.053849, 0.070733, 0.100601, 0.155564, 0.257014", \
            "0.038231, 0.044070, 0.053850, 0.070741, 0.100593, 0.155570, 0.257011", \
            "0.038241, 0.044077, 0.053867, 0.070756, 0.100614, 0.155570, 0.257005", \
            "0.038590, 0.044383, 0.054175, 0.071019, 0.100772, 0.155631, 0.257032", \
            "0.038883, 0.044760, 0.054584, 0.071591, 0.101382, 0.156321, 0.257929" \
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
            "0.003020, 0.005380, 0.009580, 0.017100, 0.030400, 0.054200, 0.096600" \
          );
          values ( \
            "0.007735, 0.007757, 0.007790, 0.007838, 0.007888, 0.007922, 0.007933", \
            "0.007618, 0.007639, 0.007674, 0.007723, 0.007775, 0.007811, 0.007823", \
            "0.007568, 0.007586, 0.007619, 0.007669, 0.007725, 0.007766, 0.007782", \
            "0.007848, 0.007862, 0.007890, 0.007939, 0.007999, 0.008048, 0.008074", \
            "0.008878, 0.008881, 0.008898, 0.008936, 0.008988, 0.009039, 0.009075", \
            "0.011042, 0.011019, 0.011006, 0.011014, 0.011042, 0.011082, 0.011119", \
            "0.015132, 0.015079, 0.015030, 0.015000, 0.014994, 0.015007, 0.015030" \
          );
        }
        fall_power (power_7x7) {
          index_1 ( \
            "0.010000, 0.022400, 0.050400, 0.113000, 0.254000, 0.570000, 1.280000" \
          );
          index_2 ( \
            "0.003020, 0.005380, 0.009580, 0.017100, 0.030400, 0.054200, 0.096600" \
          );
          values ( \
            "0.007795, 0.007817, 0.007850, 0.007897, 0.007946, 0.007981, 0.007992", \
            "0.007681, 0.007702, 0.007736, 0.007785, 0.007837, 0.007872, 0.007884", \
            "0.007633, 0.007651, 0.007683, 0.007734, 0.007790, 0.007830, 0.007847", \
            "0.007915, 0.007929, 0.007957, 0.008006, 0.008065, 0.008115, 0.008141", \
            "0.008945, 0.008949, 0.008965, 0.009002, 0.009054, 0.009106, 0.009142", \
            "0.011109, 0.011086, 0.011072, 0.011080, 0.011108, 0.011148, 0.011185", \
            "0.015200, 0.015147, 0.015098, 0.015067, 0.015061, 0.015073, 0.015096" \
          );
        }
      }
    }
  }
  cell (ipv_inv_8) {
    area : 21.7728;
    cell_leakage_power : 2499.545;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    leakage_power () {
      value : 1232.13;
      when : "!A";
    }
    leakage_power () {
      value : 3766.96;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.022389;
      rise_capacitance : 0.022379;
      fall_capacitance : 0.022399;
      max_transition : 1.28;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.714;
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
            "0.022300, 0.039800, 0.070900, 0.126000, 0.225000, 0.401000, 0.714000" \
          );
          values ( \
            "0.029174, 0.039018, 0.056220, 0.086442, 0.140558, 0.236640, 0.407443", \
            "0.034393, 0.044324, 0.061652, 0.091997, 0.146209, 0.242354, 0.413196", \
            "0.046738, 0.056594, 0.073954, 0.104413, 0.158758, 0.255010, 0.425926", \
            "0.070087, 0.083607, 0.102099, 0.132503, 0.186907, 0.283276, 0.454300", \
            "0.102910, 0.125294, 0.155651, 0.195457, 0.250905, 0.347229, 0.518301", \
            "0.146061, 0.182036, 0.231730, 0.297359, 0.382718, 0.491486, 0.662393", \
            "0.200304, 0.255195, 0.333070, 0.438846, 0.578976, 0.757497, 0.982450" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ( \
            "0.010000, 0.022400, 0.050400, 0.113000, 0.254000, 0.570000, 1.280000" \
          );
          index_2 ( \
            "0.022300, 0.039800, 0.070900, 0.126000, 0.225000, 0.401000, 0.714000" \
          );
          values ( \
            "0.027183, 0.040839, 0.065122, 0.108172, 0.185514, 0.323020, 0.567592", \
            "0.027203, 0.040850, 0.065122, 0.108172, 0.185515, 0.323020, 0.567593", \
            "0.029371, 0.041389, 0.065135, 0.108165, 0.185518, 0.323018, 0.567593", \
            "0.044456, 0.052744, 0.070949, 0.109211, 0.185517, 0.323020, 0.567593", \
            "0.074782, 0.087288, 0.104623, 0.132165, 0.194211, 0.323167, 0.567593", \
            "0.125149, 0.146210, 0.174348, 0.211130, 0.260994, 0.359514, 0.574146", \
            "0.208162, 0.242794, 0.290216, 0.351794, 0.430598, 0.531686, 0.689676" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ( \
            "0.010000, 0.022400, 0.050400, 0.113000, 0.254000, 0.570000, 1.280000" \
          );
          index_2 ( \
            "0.022300, 0.039800, 0.070900, 0.126000, 0.225000, 0.401000, 0.714000" \
          );
          values ( \
            "0.024973, 0.032841, 0.046618, 0.070856, 0.114291, 0.191433, 0.328577", \
            "0.030424, 0.038391, 0.052274, 0.076604, 0.120103, 0.197286, 0.334455", \
            "0.043090, 0.051031, 0.064979, 0.089406, 0.133002, 0.210256, 0.347470", \
            "0.065258, 0.077398, 0.093840, 0.118230, 0.161866, 0.239191, 0.376469", \
            "0.097170, 0.117383, 0.144715, 0.180421, 0.227458, 0.304638, 0.441885", \
            "0.140383, 0.173277, 0.218405, 0.277691, 0.354465, 0.451639, 0.589269", \
            "0.196200, 0.247412, 0.319336, 0.416028, 0.543094, 0.704055, 0.905931" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ( \
            "0.010000, 0.022400, 0.050400, 0.113000, 0.254000, 0.570000, 1.280000" \
          );
          index_2 ( \
            "0.022300, 0.039800, 0.070900, 0.126000, 0.225000, 0.401000, 0.714000" \
          );
          values ( \
            "0.020407, 0.030615, 0.048790, 0.081062, 0.139034, 0.242104, 0.425431", \
            "0.020408, 0.030613, 0.048796, 0.081062, 0.139031, 0.242105, 0.425429", \
            "0.023257, 0.031705, 0.048798, 0.081061, 0.139033, 0.242104, 0.425430", \
            "0.038173, 0.044425, 0.056450, 0.083326, 0.139036, 0.242105, 0.425431", \
            "0.066724, 0.076850, 0.090623, 0.109804, 0.151769, 0.243682, 0.425431", \
            "0.115808, 0.133310, 0.156312, 0.185894, 0.224899, 0.289207, 0.438948", \
            "0.199045, 0.229106, 0.269160, 0.320006, 0.383928, 0.464349, 0.573172" \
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
            "0.022300, 0.039800, 0.070900, 0.126000, 0.225000, 0.401000, 0.714000" \
          );
          values ( \
            "0.022888, 0.023205, 0.023451, 0.023620, 0.023726, 0.023789, 0.023826", \
            "0.022312, 0.022761, 0.023176, 0.023498, 0.023721, 0.023860, 0.023944", \
            "0.021676, 0.022093, 0.022587, 0.023065, 0.023455, 0.023725, 0.023899", \
            "0.021458, 0.021649, 0.021990, 0.022449, 0.022947, 0.023372, 0.023685", \
            "0.022154, 0.022063, 0.022049, 0.022176, 0.022485, 0.022904, 0.023317", \
            "0.025098, 0.024532, 0.023947, 0.023436, 0.023091, 0.023000, 0.023152", \
            "0.033723, 0.032303, 0.030664, 0.028937, 0.027258, 0.025822, 0.024791" \
          );
        }
        fall_power (power_7x7) {
          index_1 ( \
            "0.010000, 0.022400, 0.050400, 0.113000, 0.254000, 0.570000, 1.280000" \
          );
          index_2 ( \
            "0.022300, 0.039800, 0.070900, 0.126000, 0.225000, 0.401000, 0.714000" \
          );
          values ( \
            "-0.002423, -0.002126, -0.001907, -0.001762, -0.001672, -0.001618, -0.001586", \
            "-0.003071, -0.002638, -0.002267, -0.001996, -0.001817, -0.001706, -0.001641", \
            "-0.003826, -0.003356, -0.002856, -0.002419, -0.002092, -0.001875, -0.001741", \
            "-0.004206, -0.003931, -0.003510, -0.003013, -0.002543, -0.002179, -0.001931", \
            "-0.003526, -0.003594, -0.003551, -0.003338, -0.002971, -0.002560, -0.002209", \
            "-0.000397, -0.000968, -0.001560, -0.002063, -0.002360, -0.002396, -0.002249", \
            "0.008657, 0.007278, 0.005631, 0.003851, 0.002103, 0.000627, -0.000415" \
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
