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
    cell_leakage_power : 6921.715;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    leakage_power () {
      value : 8442.87;
      when : "!A";
    }
    leakage_power () {
      value : 5400.56;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.017304;
      rise_capacitance : 0.017296;
      fall_capacitance : 0.017312;
      max_transition : 0.347;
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
            "0.012500, 0.021700, 0.037800, 0.065700, 0.114000, 0.199000, 0.347000" \
          );
          index_2 ( \
            "0.017300, 0.030900, 0.055000, 0.098100, 0.175000, 0.311000, 0.555000" \
          );
          values ( \
            "0.070487, 0.075349, 0.083163, 0.096045, 0.117876, 0.155551, 0.222474", \
            "0.074635, 0.079487, 0.087295, 0.100171, 0.122007, 0.159690, 0.226623", \
            "0.081887, 0.086724, 0.094507, 0.107359, 0.129191, 0.166892, 0.233851", \
            "0.094596, 0.099399, 0.107148, 0.119966, 0.141785, 0.179515, 0.246518", \
            "0.116539, 0.121307, 0.129014, 0.141782, 0.163570, 0.201313, 0.268371", \
            "0.150577, 0.155656, 0.163606, 0.176428, 0.198057, 0.235647, 0.302654", \
            "0.195197, 0.201092, 0.209935, 0.223469, 0.245368, 0.282834, 0.349486" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ( \
            "0.012500, 0.021700, 0.037800, 0.065700, 0.114000, 0.199000, 0.347000" \
          );
          index_2 ( \
            "0.017300, 0.030900, 0.055000, 0.098100, 0.175000, 0.311000, 0.555000" \
          );
          values ( \
            "0.024990, 0.029737, 0.038267, 0.054111, 0.083310, 0.135984, 0.231124", \
            "0.025034, 0.029739, 0.038262, 0.054111, 0.083319, 0.135986, 0.231123", \
            "0.025036, 0.029753, 0.038277, 0.054122, 0.083323, 0.135986, 0.231124", \
            "0.025126, 0.029769, 0.038294, 0.054126, 0.083343, 0.135982, 0.231117", \
            "0.025524, 0.030068, 0.038513, 0.054250, 0.083384, 0.135992, 0.231119", \
            "0.029712, 0.033692, 0.041176, 0.055817, 0.084026, 0.136126, 0.231131", \
            "0.037954, 0.041509, 0.048117, 0.061181, 0.087449, 0.137738, 0.231695" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ( \
            "0.012500, 0.021700, 0.037800, 0.065700, 0.114000, 0.199000, 0.347000" \
          );
          index_2 ( \
            "0.017300, 0.030900, 0.055000, 0.098100, 0.175000, 0.311000, 0.555000" \
          );
          values ( \
            "0.079498, 0.084408, 0.091989, 0.103767, 0.122483, 0.153325, 0.207009", \
            "0.083486, 0.088391, 0.095968, 0.107747, 0.126469, 0.157316, 0.211005", \
            "0.090540, 0.095430, 0.102991, 0.114763, 0.133492, 0.164353, 0.218053", \
            "0.102983, 0.107845, 0.115382, 0.127142, 0.145883, 0.176773, 0.230501", \
            "0.124643, 0.129477, 0.136992, 0.148745, 0.167506, 0.198440, 0.252219", \
            "0.159328, 0.164403, 0.172153, 0.184046, 0.202855, 0.233787, 0.287572", \
            "0.204887, 0.210694, 0.219353, 0.232259, 0.251909, 0.283293, 0.336977" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ( \
            "0.012500, 0.021700, 0.037800, 0.065700, 0.114000, 0.199000, 0.347000" \
          );
          index_2 ( \
            "0.017300, 0.030900, 0.055000, 0.098100, 0.175000, 0.311000, 0.555000" \
          );
          values ( \
            "0.026417, 0.030195, 0.036770, 0.048411, 0.069407, 0.107440, 0.177131", \
            "0.026432, 0.030193, 0.036786, 0.048415, 0.069407, 0.107441, 0.177126", \
            "0.026442, 0.030211, 0.036805, 0.048428, 0.069419, 0.107443, 0.177127", \
            "0.026480, 0.030293, 0.036816, 0.048467, 0.069447, 0.107442, 0.177136", \
            "0.026727, 0.030520, 0.037000, 0.048601, 0.069522, 0.107473, 0.177142", \
            "0.030371, 0.033684, 0.039560, 0.050331, 0.070434, 0.107844, 0.177230", \
            "0.038836, 0.041901, 0.047248, 0.057050, 0.075636, 0.111008, 0.178600" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_7x7) {
          index_1 ( \
            "0.012500, 0.021700, 0.037800, 0.065700, 0.114000, 0.199000, 0.347000" \
          );
          index_2 ( \
            "0.017300, 0.030900, 0.055000, 0.098100, 0.175000, 0.311000, 0.555000" \
          );
          values ( \
            "0.040798, 0.041456, 0.042362, 0.043411, 0.044371, 0.045068, 0.045501", \
            "0.040553, 0.041193, 0.042072, 0.043104, 0.044076, 0.044802, 0.045257", \
            "0.040184, 0.040781, 0.041593, 0.042566, 0.043537, 0.044316, 0.044832", \
            "0.039640, 0.040162, 0.040879, 0.041772, 0.042734, 0.043597, 0.044241", \
            "0.038963, 0.039382, 0.039987, 0.040788, 0.041724, 0.042660, 0.043457", \
            "0.038789, 0.039072, 0.039551, 0.040222, 0.041068, 0.042001, 0.042896", \
            "0.039547, 0.039690, 0.039978, 0.040467, 0.041147, 0.042000, 0.042921" \
          );
        }
        fall_power (power_7x7) {
          index_1 ( \
            "0.012500, 0.021700, 0.037800, 0.065700, 0.114000, 0.199000, 0.347000" \
          );
          index_2 ( \
            "0.017300, 0.030900, 0.055000, 0.098100, 0.175000, 0.311000, 0.555000" \
          );
          values ( \
            "0.061506, 0.062190, 0.063105, 0.064108, 0.064977, 0.065597, 0.065996", \
            "0.061235, 0.061910, 0.062818, 0.063826, 0.064713, 0.065347, 0.065753", \
            "0.060849, 0.061488, 0.062354, 0.063343, 0.064252, 0.064926, 0.065366", \
            "0.060335, 0.060898, 0.061680, 0.062623, 0.063563, 0.064325, 0.064857", \
            "0.059755, 0.060209, 0.060878, 0.061755, 0.062724, 0.063609, 0.064294", \
            "0.059637, 0.059953, 0.060466, 0.061211, 0.062136, 0.063090, 0.063920", \
            "0.060469, 0.060578, 0.060865, 0.061392, 0.062162, 0.063084, 0.063995" \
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
      capacitance : 0.002971;
      rise_capacitance : 0.002967;
      fall_capacitance : 0.002976;
      max_transition : 0.468;
      complementary_pin : "AB";
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (AB) {
      direction : input;
      capacitance : 0.003017;
      rise_capacitance : 0.003012;
      fall_capacitance : 0.003021;
      max_transition : 0.468;
      complementary_pin : "A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (Q) {
      direction : output;
      function : "A";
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
            "0.016400, 0.028700, 0.050200, 0.087700, 0.153000, 0.268000, 0.468000" \
          );
          index_2 ( \
            "0.003020, 0.005380, 0.009580, 0.017100, 0.030400, 0.054200, 0.096600" \
          );
          values ( \
            "0.073729, 0.081774, 0.094550, 0.114816, 0.146714, 0.199673, 0.291785", \
            "0.079602, 0.087562, 0.100247, 0.120436, 0.152283, 0.205235, 0.297347", \
            "0.090545, 0.098402, 0.110979, 0.131088, 0.162896, 0.215871, 0.308014", \
            "0.110900, 0.118647, 0.131103, 0.151121, 0.182901, 0.235920, 0.328125", \
            "0.147498, 0.155145, 0.167452, 0.187318, 0.219020, 0.272061, 0.364328", \
            "0.209369, 0.217523, 0.229991, 0.249612, 0.281056, 0.333982, 0.426241", \
            "0.306340, 0.315794, 0.329516, 0.349881, 0.381321, 0.433960, 0.526035" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ( \
            "0.016400, 0.028700, 0.050200, 0.087700, 0.153000, 0.268000, 0.468000" \
          );
          index_2 ( \
            "0.003020, 0.005380, 0.009580, 0.017100, 0.030400, 0.054200, 0.096600" \
          );
          values ( \
            "0.032698, 0.040454, 0.053559, 0.075746, 0.113978, 0.183804, 0.311798", \
            "0.032425, 0.040152, 0.053288, 0.075453, 0.113751, 0.183675, 0.311764", \
            "0.032271, 0.039967, 0.052994, 0.075162, 0.113523, 0.183543, 0.311719", \
            "0.032113, 0.039792, 0.052844, 0.074923, 0.113335, 0.183427, 0.311690", \
            "0.032850, 0.040143, 0.052808, 0.074804, 0.113192, 0.183344, 0.311658", \
            "0.038102, 0.044072, 0.055085, 0.075567, 0.113180, 0.183262, 0.311637", \
            "0.047616, 0.052691, 0.061982, 0.079802, 0.115035, 0.183677, 0.311649" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ( \
            "0.016400, 0.028700, 0.050200, 0.087700, 0.153000, 0.268000, 0.468000" \
          );
          index_2 ( \
            "0.003020, 0.005380, 0.009580, 0.017100, 0.030400, 0.054200, 0.096600" \
          );
          values ( \
            "0.211378, 0.219043, 0.230731, 0.248517, 0.276002, 0.321426, 0.399742", \
            "0.215990, 0.223660, 0.235346, 0.253131, 0.280618, 0.326049, 0.404376", \
            "0.225680, 0.233353, 0.245040, 0.262817, 0.290302, 0.335741, 0.414079", \
            "0.244882, 0.252564, 0.264258, 0.282030, 0.309511, 0.354961, 0.433313", \
            "0.280419, 0.288076, 0.299745, 0.317493, 0.344959, 0.390414, 0.468783", \
            "0.342582, 0.350027, 0.361481, 0.379037, 0.406371, 0.451763, 0.530120", \
            "0.444308, 0.451285, 0.462173, 0.479178, 0.506104, 0.551254, 0.629498" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ( \
            "0.016400, 0.028700, 0.050200, 0.087700, 0.153000, 0.268000, 0.468000" \
          );
          index_2 ( \
            "0.003020, 0.005380, 0.009580, 0.017100, 0.030400, 0.054200, 0.096600" \
          );
          values ( \
            "0.038042, 0.043864, 0.053631, 0.070503, 0.100398, 0.155432, 0.256941", \
            "0.038096, 0.043874, 0.053617, 0.070536, 0.100400, 0.155416, 0.256948", \
            "0.038096, 0.043876, 0.053620, 0.070540, 0.100401, 0.155416, 0.256947", \
            "0.038093, 0.043887, 0.053637, 0.070532, 0.100406, 0.155419, 0.256944", \
            "0.038048, 0.043847, 0.053634, 0.070538, 0.100397, 0.155429, 0.256940", \
            "0.038067, 0.043893, 0.053658, 0.070552, 0.100422, 0.155420, 0.256942", \
            "0.038099, 0.043943, 0.053725, 0.070641, 0.100465, 0.155445, 0.256946" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_7x7) {
          index_1 ( \
            "0.016400, 0.028700, 0.050200, 0.087700, 0.153000, 0.268000, 0.468000" \
          );
          index_2 ( \
            "0.003020, 0.005380, 0.009580, 0.017100, 0.030400, 0.054200, 0.096600" \
          );
          values ( \
            "0.015450, 0.015493, 0.015562, 0.015658, 0.015759, 0.015828, 0.015852", \
            "0.015300, 0.015340, 0.015408, 0.015507, 0.015612, 0.015685, 0.015711", \
            "0.015265, 0.015301, 0.015366, 0.015467, 0.015579, 0.015660, 0.015693", \
            "0.015535, 0.015566, 0.015626, 0.015725, 0.015843, 0.015936, 0.015981", \
            "0.016384, 0.016406, 0.016456, 0.016548, 0.016665, 0.016768, 0.016829", \
            "0.018099, 0.018102, 0.018133, 0.018204, 0.018306, 0.018408, 0.018482", \
            "0.020898, 0.020865, 0.020854, 0.020883, 0.020953, 0.021040, 0.021117" \
          );
        }
        fall_power (power_7x7) {
          index_1 ( \
            "0.016400, 0.028700, 0.050200, 0.087700, 0.153000, 0.268000, 0.468000" \
          );
          index_2 ( \
            "0.003020, 0.005380, 0.009580, 0.017100, 0.030400, 0.054200, 0.096600" \
          );
          values ( \
            "0.015326, 0.015370, 0.015439, 0.015536, 0.015638, 0.015708, 0.015731", \
            "0.015173, 0.015214, 0.015282, 0.015382, 0.015488, 0.015561, 0.015586", \
            "0.015135, 0.015172, 0.015237, 0.015338, 0.015450, 0.015531, 0.015564", \
            "0.015402, 0.015432, 0.015493, 0.015593, 0.015711, 0.015804, 0.015849", \
            "0.016249, 0.016270, 0.016321, 0.016414, 0.016531, 0.016634, 0.016695", \
            "0.017964, 0.017967, 0.017999, 0.018071, 0.018173, 0.018275, 0.018348", \
            "0.020764, 0.020732, 0.020722, 0.020750, 0.020821, 0.020909, 0.020985" \
          );
        }
      }
    }
    pin (QB) {
      direction : output;
      function : "AB";
      max_capacitance : 0.0966;
      complementary_pin : "Q";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "AB";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ( \
            "0.016400, 0.028700, 0.050200, 0.087700, 0.153000, 0.268000, 0.468000" \
          );
          index_2 ( \
            "0.003020, 0.005380, 0.009580, 0.017100, 0.030400, 0.054200, 0.096600" \
          );
          values ( \
            "0.074233, 0.082305, 0.095104, 0.115381, 0.147263, 0.200214, 0.292315", \
            "0.080095, 0.088079, 0.100787, 0.120984, 0.152814, 0.205757, 0.297858", \
            "0.091018, 0.098899, 0.111497, 0.131613, 0.163405, 0.216369, 0.308502", \
            "0.111355, 0.119124, 0.131601, 0.151624, 0.183390, 0.236400, 0.328591", \
            "0.147961, 0.155632, 0.167959, 0.187832, 0.219516, 0.272549, 0.364806", \
            "0.209939, 0.218103, 0.230575, 0.250202, 0.281634, 0.334554, 0.426800", \
            "0.307061, 0.316513, 0.330255, 0.350618, 0.382041, 0.434673, 0.526737" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ( \
            "0.016400, 0.028700, 0.050200, 0.087700, 0.153000, 0.268000, 0.468000" \
          );
          index_2 ( \
            "0.003020, 0.005380, 0.009580, 0.017100, 0.030400, 0.054200, 0.096600" \
          );
          values ( \
            "0.032855, 0.040593, 0.053646, 0.075757, 0.113956, 0.183762, 0.311773", \
            "0.032587, 0.040296, 0.053330, 0.075466, 0.113728, 0.183637, 0.311739", \
            "0.032388, 0.040076, 0.053092, 0.075162, 0.113495, 0.183505, 0.311698", \
            "0.032192, 0.039875, 0.052914, 0.074945, 0.113324, 0.183388, 0.311671", \
            "0.032945, 0.040240, 0.052862, 0.074810, 0.113170, 0.183306, 0.311635", \
            "0.038119, 0.044139, 0.055099, 0.075545, 0.113153, 0.183230, 0.311615", \
            "0.047680, 0.052749, 0.061973, 0.079757, 0.115006, 0.183642, 0.311628" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ( \
            "0.016400, 0.028700, 0.050200, 0.087700, 0.153000, 0.268000, 0.468000" \
          );
          index_2 ( \
            "0.003020, 0.005380, 0.009580, 0.017100, 0.030400, 0.054200, 0.096600" \
          );
          values ( \
            "0.211829, 0.219540, 0.231292, 0.249159, 0.276723, 0.322202, 0.400546", \
            "0.216460, 0.224177, 0.235932, 0.253795, 0.281361, 0.326849, 0.405204", \
            "0.226171, 0.233892, 0.245647, 0.263504, 0.291067, 0.336563, 0.414929", \
            "0.245391, 0.253122, 0.264881, 0.282734, 0.310295, 0.355801, 0.434180", \
            "0.280928, 0.288629, 0.300360, 0.318187, 0.345731, 0.391240, 0.469636", \
            "0.343028, 0.350512, 0.362023, 0.379654, 0.407064, 0.452509, 0.530891", \
            "0.444639, 0.451651, 0.462592, 0.479666, 0.506661, 0.551861, 0.630127" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ( \
            "0.016400, 0.028700, 0.050200, 0.087700, 0.153000, 0.268000, 0.468000" \
          );
          index_2 ( \
            "0.003020, 0.005380, 0.009580, 0.017100, 0.030400, 0.054200, 0.096600" \
          );
          values ( \
            "0.038243, 0.044043, 0.053828, 0.070740, 0.100584, 0.155573, 0.257017", \
            "0.038277, 0.044091, 0.053846, 0.070727, 0.100600, 0.155566, 0.257014", \
            "0.038278, 0.044092, 0.053850, 0.070730, 0.100601, 0.155565, 0.257013", \
            "0.038266, 0.044092, 0.053857, 0.070732, 0.100601, 0.155568, 0.257008", \
            "0.038248, 0.044048, 0.053821, 0.070769, 0.100598, 0.155566, 0.257013", \
            "0.038236, 0.044085, 0.053871, 0.070756, 0.100618, 0.155569, 0.257007", \
            "0.038299, 0.044132, 0.053941, 0.070842, 0.100660, 0.155577, 0.257016" \
          );
        }
      }
      internal_power () {
        related_pin : "AB";
        rise_power (power_7x7) {
          index_1 ( \
            "0.016400, 0.028700, 0.050200, 0.087700, 0.153000, 0.268000, 0.468000" \
          );
          index_2 ( \
            "0.003020, 0.005380, 0.009580, 0.017100, 0.030400, 0.054200, 0.096600" \
          );
          values ( \
            "0.015326, 0.015370, 0.015439, 0.015536, 0.015638, 0.015708, 0.015731", \
            "0.015173, 0.015214, 0.015282, 0.015382, 0.015488, 0.015561, 0.015586", \
            "0.015135, 0.015172, 0.015237, 0.015338, 0.015450, 0.015531, 0.015564", \
            "0.015402, 0.015432, 0.015493, 0.015593, 0.015711, 0.015804, 0.015849", \
            "0.016249, 0.016270, 0.016321, 0.016414, 0.016531, 0.016634, 0.016695", \
            "0.017964, 0.017967, 0.017999, 0.018071, 0.018173, 0.018275, 0.018348", \
            "0.020764, 0.020732, 0.020722, 0.020750, 0.020821, 0.020909, 0.020985" \
          );
        }
        fall_power (power_7x7) {
          index_1 ( \
            "0.016400, 0.028700, 0.050200, 0.087700, 0.153000, 0.268000, 0.468000" \
          );
          index_2 ( \
            "0.003020, 0.005380, 0.009580, 0.017100, 0.030400, 0.054200, 0.096600" \
          );
          values ( \
            "0.015450, 0.015493, 0.015562, 0.015658, 0.015759, 0.015828, 0.015852", \
            "0.015300, 0.015340, 0.015408, 0.015507, 0.015612, 0.015685, 0.015711", \
            "0.015265, 0.015301, 0.015366, 0.015467, 0.015579, 0.015660, 0.015693", \
            "0.015535, 0.015566, 0.015626, 0.015725, 0.015843, 0.015936, 0.015981", \
            "0.016384, 0.016406, 0.016456, 0.016548, 0.016665, 0.016768, 0.016829", \
            "0.018099, 0.018102, 0.018133, 0.018204, 0.018306, 0.018408, 0.018482", \
            "0.020898, 0.020865, 0.020854, 0.020883, 0.020953, 0.021040, 0.021117" \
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
      capacitance : 0.022388;
      rise_capacitance : 0.022379;
      fall_capacitance : 0.022398;
      max_transition : 0.851;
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
            "0.010200, 0.021300, 0.044500, 0.093100, 0.195000, 0.407000, 0.851000" \
          );
          index_2 ( \
            "0.022300, 0.039800, 0.070900, 0.126000, 0.225000, 0.401000, 0.714000" \
          );
          values ( \
            "0.029268, 0.039112, 0.056314, 0.086538, 0.140657, 0.236740, 0.407544", \
            "0.033918, 0.043850, 0.061174, 0.091511, 0.145714, 0.241855, 0.412693", \
            "0.044092, 0.053972, 0.071342, 0.101791, 0.156115, 0.252348, 0.423251", \
            "0.063700, 0.075691, 0.093091, 0.123529, 0.177936, 0.274284, 0.445281", \
            "0.091083, 0.110088, 0.135842, 0.169726, 0.224051, 0.320417, 0.491494", \
            "0.126772, 0.156471, 0.197082, 0.250391, 0.319737, 0.416992, 0.587976", \
            "0.171540, 0.216167, 0.278663, 0.362249, 0.471603, 0.610328, 0.790929" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ( \
            "0.010200, 0.021300, 0.044500, 0.093100, 0.195000, 0.407000, 0.851000" \
          );
          index_2 ( \
            "0.022300, 0.039800, 0.070900, 0.126000, 0.225000, 0.401000, 0.714000" \
          );
          values ( \
            "0.027206, 0.040852, 0.065127, 0.108169, 0.185517, 0.323018, 0.567593", \
            "0.027180, 0.040841, 0.065120, 0.108173, 0.185514, 0.323020, 0.567592", \
            "0.028486, 0.040965, 0.065134, 0.108162, 0.185518, 0.323018, 0.567593", \
            "0.039127, 0.048165, 0.067957, 0.108228, 0.185516, 0.323020, 0.567593", \
            "0.063035, 0.073785, 0.088997, 0.120101, 0.187864, 0.323020, 0.567592", \
            "0.101144, 0.118029, 0.140750, 0.171176, 0.221675, 0.334512, 0.567593", \
            "0.160933, 0.188122, 0.224694, 0.271892, 0.333401, 0.420204, 0.607428" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ( \
            "0.010200, 0.021300, 0.044500, 0.093100, 0.195000, 0.407000, 0.851000" \
          );
          index_2 ( \
            "0.022300, 0.039800, 0.070900, 0.126000, 0.225000, 0.401000, 0.714000" \
          );
          values ( \
            "0.025061, 0.032935, 0.046716, 0.070955, 0.114391, 0.191535, 0.328679", \
            "0.029943, 0.037902, 0.051776, 0.076102, 0.119596, 0.196774, 0.333942", \
            "0.040384, 0.048343, 0.062291, 0.086706, 0.130287, 0.207528, 0.344735", \
            "0.059144, 0.069887, 0.084615, 0.109032, 0.152673, 0.229989, 0.367252", \
            "0.085574, 0.102695, 0.125835, 0.156121, 0.199921, 0.277200, 0.414485", \
            "0.120909, 0.147893, 0.184609, 0.232621, 0.294810, 0.376101, 0.513119", \
            "0.166421, 0.207616, 0.264789, 0.340661, 0.439365, 0.564005, 0.721068" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ( \
            "0.010200, 0.021300, 0.044500, 0.093100, 0.195000, 0.407000, 0.851000" \
          );
          index_2 ( \
            "0.022300, 0.039800, 0.070900, 0.126000, 0.225000, 0.401000, 0.714000" \
          );
          values ( \
            "0.020405, 0.030620, 0.048797, 0.081060, 0.139036, 0.242105, 0.425431", \
            "0.020403, 0.030600, 0.048806, 0.081062, 0.139030, 0.242107, 0.425430", \
            "0.022243, 0.031136, 0.048803, 0.081059, 0.139035, 0.242105, 0.425431", \
            "0.033444, 0.039468, 0.052970, 0.081687, 0.139036, 0.242106, 0.425431", \
            "0.055580, 0.064175, 0.076098, 0.096395, 0.143723, 0.242104, 0.425430", \
            "0.092192, 0.106060, 0.124443, 0.148595, 0.183004, 0.259912, 0.426691", \
            "0.151510, 0.174529, 0.204842, 0.243286, 0.292500, 0.356494, 0.480346" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_7x7) {
          index_1 ( \
            "0.010200, 0.021300, 0.044500, 0.093100, 0.195000, 0.407000, 0.851000" \
          );
          index_2 ( \
            "0.022300, 0.039800, 0.070900, 0.126000, 0.225000, 0.401000, 0.714000" \
          );
          values ( \
            "0.022884, 0.023206, 0.023456, 0.023627, 0.023737, 0.023801, 0.023838", \
            "0.022354, 0.022798, 0.023202, 0.023514, 0.023729, 0.023861, 0.023940", \
            "0.021760, 0.022195, 0.022689, 0.023150, 0.023512, 0.023760, 0.023916", \
            "0.021440, 0.021704, 0.022104, 0.022595, 0.023083, 0.023475, 0.023752", \
            "0.021771, 0.021790, 0.021900, 0.022171, 0.022588, 0.023047, 0.023446", \
            "0.023450, 0.023112, 0.022807, 0.022610, 0.022599, 0.022802, 0.023139", \
            "0.028304, 0.027379, 0.026356, 0.025341, 0.024452, 0.023827, 0.023545" \
          );
        }
        fall_power (power_7x7) {
          index_1 ( \
            "0.010200, 0.021300, 0.044500, 0.093100, 0.195000, 0.407000, 0.851000" \
          );
          index_2 ( \
            "0.022300, 0.039800, 0.070900, 0.126000, 0.225000, 0.401000, 0.714000" \
          );
          values ( \
            "-0.002439, -0.002138, -0.001914, -0.001767, -0.001675, -0.001620, -0.001588", \
            "-0.003025, -0.002599, -0.002238, -0.001977, -0.001805, -0.001699, -0.001637", \
            "-0.003718, -0.003241, -0.002753, -0.002340, -0.002038, -0.001841, -0.001721", \
            "-0.004184, -0.003840, -0.003372, -0.002867, -0.002421, -0.002092, -0.001876", \
            "-0.003926, -0.003867, -0.003673, -0.003320, -0.002871, -0.002445, -0.002116", \
            "-0.002150, -0.002485, -0.002776, -0.002926, -0.002865, -0.002621, -0.002317", \
            "0.002991, 0.002068, 0.001023, -0.000021, -0.000920, -0.001516, -0.001779" \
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
