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
    area : 60.48;
    cell_leakage_power : 6895.1;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    leakage_power () {
      value : 8475.7;
      when : "!A";
    }
    leakage_power () {
      value : 5314.5;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.017279;
      rise_capacitance : 0.017271;
      fall_capacitance : 0.017287;
      max_transition : 0.344;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (X) {
      direction : output;
      function : "A";
      max_capacitance : 0.554;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ( \
            "0.012500, 0.021700, 0.037700, 0.065500, 0.114000, 0.198000, 0.344000" \
          );
          index_2 ( \
            "0.017300, 0.030800, 0.055000, 0.097900, 0.174000, 0.311000, 0.554000" \
          );
          values ( \
            "0.070896, 0.075718, 0.083541, 0.096314, 0.117808, 0.155535, 0.221781", \
            "0.075048, 0.079861, 0.087678, 0.100443, 0.121942, 0.159680, 0.225933", \
            "0.082258, 0.087056, 0.094848, 0.107590, 0.129086, 0.166842, 0.233119", \
            "0.094923, 0.099683, 0.107448, 0.120156, 0.141637, 0.179422, 0.245745", \
            "0.116978, 0.121707, 0.129427, 0.142087, 0.163540, 0.201338, 0.267716", \
            "0.150801, 0.155835, 0.163790, 0.176499, 0.197797, 0.235454, 0.301786", \
            "0.195229, 0.201061, 0.209907, 0.223326, 0.244902, 0.282443, 0.348423" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ( \
            "0.012500, 0.021700, 0.037700, 0.065500, 0.114000, 0.198000, 0.344000" \
          );
          index_2 ( \
            "0.017300, 0.030800, 0.055000, 0.097900, 0.174000, 0.311000, 0.554000" \
          );
          values ( \
            "0.025047, 0.029704, 0.038222, 0.053879, 0.082585, 0.135291, 0.229450", \
            "0.025040, 0.029715, 0.038221, 0.053880, 0.082589, 0.135290, 0.229453", \
            "0.025033, 0.029727, 0.038238, 0.053892, 0.082593, 0.135291, 0.229452", \
            "0.025158, 0.029725, 0.038243, 0.053893, 0.082599, 0.135282, 0.229453", \
            "0.025530, 0.030058, 0.038466, 0.054014, 0.082642, 0.135289, 0.229454", \
            "0.029569, 0.033490, 0.041026, 0.055533, 0.083264, 0.135426, 0.229456", \
            "0.037758, 0.041261, 0.047877, 0.060819, 0.086660, 0.137013, 0.230007" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ( \
            "0.012500, 0.021700, 0.037700, 0.065500, 0.114000, 0.198000, 0.344000" \
          );
          index_2 ( \
            "0.017300, 0.030800, 0.055000, 0.097900, 0.174000, 0.311000, 0.554000" \
          );
          values ( \
            "0.080241, 0.085158, 0.092843, 0.104680, 0.123394, 0.154774, 0.208761", \
            "0.084233, 0.089145, 0.096826, 0.108665, 0.127385, 0.158771, 0.212761", \
            "0.091245, 0.096143, 0.103808, 0.115641, 0.134368, 0.165767, 0.219768", \
            "0.103642, 0.108514, 0.116155, 0.127973, 0.146711, 0.178139, 0.232172", \
            "0.125402, 0.130247, 0.137864, 0.149674, 0.168432, 0.199904, 0.253989", \
            "0.159850, 0.164929, 0.172756, 0.184687, 0.203487, 0.234960, 0.289054", \
            "0.205246, 0.211034, 0.219773, 0.232701, 0.252315, 0.284230, 0.338194" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ( \
            "0.012500, 0.021700, 0.037700, 0.065500, 0.114000, 0.198000, 0.344000" \
          );
          index_2 ( \
            "0.017300, 0.030800, 0.055000, 0.097900, 0.174000, 0.311000, 0.554000" \
          );
          values ( \
            "0.026690, 0.030508, 0.037120, 0.048862, 0.069877, 0.108590, 0.178723", \
            "0.026677, 0.030494, 0.037155, 0.048874, 0.069878, 0.108584, 0.178727", \
            "0.026690, 0.030504, 0.037178, 0.048892, 0.069885, 0.108585, 0.178727", \
            "0.026746, 0.030558, 0.037229, 0.048914, 0.069910, 0.108598, 0.178727", \
            "0.026978, 0.030775, 0.037413, 0.049048, 0.069984, 0.108625, 0.178734", \
            "0.030517, 0.033834, 0.039782, 0.050670, 0.070852, 0.108973, 0.178817", \
            "0.038804, 0.041901, 0.047345, 0.057267, 0.075937, 0.112008, 0.180108" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_7x7) {
          index_1 ( \
            "0.012500, 0.021700, 0.037700, 0.065500, 0.114000, 0.198000, 0.344000" \
          );
          index_2 ( \
            "0.017300, 0.030800, 0.055000, 0.097900, 0.174000, 0.311000, 0.554000" \
          );
          values ( \
            "0.040830, 0.041486, 0.042400, 0.043446, 0.044400, 0.045104, 0.045537", \
            "0.040589, 0.041228, 0.042113, 0.043143, 0.044110, 0.044843, 0.045296", \
            "0.040226, 0.040822, 0.041643, 0.042615, 0.043580, 0.044366, 0.044880", \
            "0.039686, 0.040208, 0.040934, 0.041827, 0.042784, 0.043654, 0.044294", \
            "0.039006, 0.039426, 0.040040, 0.040842, 0.041774, 0.042721, 0.043514", \
            "0.038810, 0.039104, 0.039592, 0.040268, 0.041113, 0.042059, 0.042950", \
            "0.039531, 0.039685, 0.039988, 0.040486, 0.041169, 0.042040, 0.042961" \
          );
        }
        fall_power (power_7x7) {
          index_1 ( \
            "0.012500, 0.021700, 0.037700, 0.065500, 0.114000, 0.198000, 0.344000" \
          );
          index_2 ( \
            "0.017300, 0.030800, 0.055000, 0.097900, 0.174000, 0.311000, 0.554000" \
          );
          values ( \
            "0.062108, 0.062786, 0.063706, 0.064709, 0.065582, 0.066216, 0.066621", \
            "0.061841, 0.062510, 0.063424, 0.064432, 0.065321, 0.065970, 0.066381", \
            "0.061460, 0.062095, 0.062967, 0.063956, 0.064866, 0.065555, 0.065999", \
            "0.060950, 0.061513, 0.062301, 0.063243, 0.064182, 0.064957, 0.065492", \
            "0.060369, 0.060822, 0.061496, 0.062371, 0.063338, 0.064235, 0.064924", \
            "0.060236, 0.060554, 0.061075, 0.061822, 0.062745, 0.063713, 0.064545", \
            "0.061020, 0.061141, 0.061442, 0.061978, 0.062751, 0.063689, 0.064602" \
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
      rise_capacitance : 0.002967;
      fall_capacitance : 0.002976;
      max_transition : 0.468;
      complementary_pin : "AB";
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (AB) {
      direction : input;
      capacitance : 0.003016;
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
            "0.073739, 0.081784, 0.094560, 0.114826, 0.146725, 0.199685, 0.291797", \
            "0.079612, 0.087572, 0.100257, 0.120447, 0.152294, 0.205247, 0.297359", \
            "0.090555, 0.098412, 0.110989, 0.131098, 0.162907, 0.215883, 0.308026", \
            "0.110909, 0.118655, 0.131112, 0.151131, 0.182913, 0.235933, 0.328136", \
            "0.147508, 0.155154, 0.167461, 0.187328, 0.219031, 0.272072, 0.364339", \
            "0.209379, 0.217533, 0.230001, 0.249623, 0.281068, 0.333994, 0.426253", \
            "0.306352, 0.315808, 0.329529, 0.349895, 0.381334, 0.433974, 0.526050" \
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
            "0.032703, 0.040459, 0.053564, 0.075751, 0.113982, 0.183808, 0.311802", \
            "0.032429, 0.040156, 0.053292, 0.075458, 0.113756, 0.183679, 0.311767", \
            "0.032276, 0.039972, 0.052998, 0.075167, 0.113527, 0.183547, 0.311723", \
            "0.032085, 0.039783, 0.052852, 0.074939, 0.113349, 0.183430, 0.311695", \
            "0.032854, 0.040147, 0.052812, 0.074809, 0.113196, 0.183348, 0.311661", \
            "0.038108, 0.044074, 0.055087, 0.075572, 0.113185, 0.183266, 0.311640", \
            "0.047623, 0.052696, 0.061987, 0.079808, 0.115041, 0.183682, 0.311652" \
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
            "0.211407, 0.219072, 0.230761, 0.248547, 0.276033, 0.321458, 0.399774", \
            "0.216019, 0.223689, 0.235376, 0.253161, 0.280648, 0.326081, 0.404408", \
            "0.225708, 0.233382, 0.245069, 0.262847, 0.290333, 0.335772, 0.414110", \
            "0.244908, 0.252590, 0.264286, 0.282059, 0.309543, 0.354993, 0.433346", \
            "0.280447, 0.288104, 0.299774, 0.317522, 0.344989, 0.390445, 0.468813", \
            "0.342610, 0.350055, 0.361510, 0.379066, 0.406402, 0.451794, 0.530152", \
            "0.444339, 0.451316, 0.462204, 0.479209, 0.506136, 0.551287, 0.629531" \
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
            "0.038048, 0.043870, 0.053637, 0.070509, 0.100404, 0.155437, 0.256945", \
            "0.038101, 0.043880, 0.053623, 0.070542, 0.100405, 0.155422, 0.256952", \
            "0.038102, 0.043882, 0.053626, 0.070546, 0.100407, 0.155421, 0.256952", \
            "0.038079, 0.043891, 0.053651, 0.070517, 0.100413, 0.155433, 0.256945", \
            "0.038053, 0.043852, 0.053640, 0.070544, 0.100403, 0.155435, 0.256944", \
            "0.038072, 0.043898, 0.053664, 0.070558, 0.100428, 0.155425, 0.256946", \
            "0.038105, 0.043948, 0.053731, 0.070647, 0.100470, 0.155450, 0.256951" \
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
            "0.015452, 0.015495, 0.015564, 0.015660, 0.015761, 0.015831, 0.015854", \
            "0.015302, 0.015343, 0.015411, 0.015510, 0.015615, 0.015688, 0.015714", \
            "0.015268, 0.015304, 0.015369, 0.015469, 0.015581, 0.015662, 0.015695", \
            "0.015537, 0.015568, 0.015628, 0.015728, 0.015845, 0.015939, 0.015984", \
            "0.016386, 0.016408, 0.016458, 0.016551, 0.016667, 0.016771, 0.016831", \
            "0.018101, 0.018104, 0.018135, 0.018206, 0.018308, 0.018411, 0.018484", \
            "0.020900, 0.020867, 0.020856, 0.020885, 0.020955, 0.021042, 0.021119" \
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
            "0.015329, 0.015372, 0.015441, 0.015538, 0.015640, 0.015710, 0.015733", \
            "0.015175, 0.015216, 0.015284, 0.015384, 0.015490, 0.015563, 0.015589", \
            "0.015137, 0.015174, 0.015239, 0.015340, 0.015452, 0.015534, 0.015566", \
            "0.015404, 0.015435, 0.015495, 0.015596, 0.015713, 0.015807, 0.015851", \
            "0.016251, 0.016272, 0.016324, 0.016416, 0.016533, 0.016637, 0.016697", \
            "0.017966, 0.017970, 0.018001, 0.018073, 0.018175, 0.018277, 0.018350", \
            "0.020766, 0.020734, 0.020724, 0.020752, 0.020823, 0.020911, 0.020987" \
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
            "0.074241, 0.082314, 0.095113, 0.115391, 0.147273, 0.200224, 0.292326", \
            "0.080103, 0.088088, 0.100795, 0.120993, 0.152823, 0.205767, 0.297869", \
            "0.091026, 0.098908, 0.111505, 0.131622, 0.163415, 0.216380, 0.308513", \
            "0.111363, 0.119131, 0.131609, 0.151633, 0.183401, 0.236412, 0.328601", \
            "0.147969, 0.155640, 0.167967, 0.187841, 0.219525, 0.272559, 0.364816", \
            "0.209947, 0.218111, 0.230584, 0.250212, 0.281644, 0.334564, 0.426810", \
            "0.307074, 0.316524, 0.330266, 0.350629, 0.382053, 0.434685, 0.526750" \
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
            "0.032860, 0.040598, 0.053650, 0.075762, 0.113961, 0.183767, 0.311777", \
            "0.032591, 0.040300, 0.053334, 0.075471, 0.113733, 0.183641, 0.311743", \
            "0.032392, 0.040080, 0.053096, 0.075167, 0.113500, 0.183510, 0.311701", \
            "0.032174, 0.039866, 0.052910, 0.074966, 0.113332, 0.183400, 0.311675", \
            "0.032949, 0.040245, 0.052867, 0.074815, 0.113175, 0.183310, 0.311639", \
            "0.038126, 0.044142, 0.055101, 0.075550, 0.113158, 0.183234, 0.311619", \
            "0.047680, 0.052746, 0.061980, 0.079765, 0.115009, 0.183646, 0.311632" \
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
            "0.211857, 0.219568, 0.231321, 0.249187, 0.276752, 0.322231, 0.400575", \
            "0.216488, 0.224205, 0.235960, 0.253823, 0.281390, 0.326878, 0.405234", \
            "0.226198, 0.233919, 0.245675, 0.263532, 0.291096, 0.336592, 0.414958", \
            "0.245418, 0.253147, 0.264906, 0.282761, 0.310324, 0.355830, 0.434209", \
            "0.280955, 0.288655, 0.300387, 0.318215, 0.345759, 0.391268, 0.469664", \
            "0.343055, 0.350539, 0.362050, 0.379682, 0.407093, 0.452538, 0.530921", \
            "0.444668, 0.451681, 0.462622, 0.479697, 0.506692, 0.551892, 0.630159" \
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
            "0.038248, 0.044048, 0.053834, 0.070746, 0.100589, 0.155578, 0.257021", \
            "0.038283, 0.044096, 0.053852, 0.070732, 0.100605, 0.155571, 0.257019", \
            "0.038283, 0.044098, 0.053855, 0.070736, 0.100607, 0.155570, 0.257018", \
            "0.038240, 0.044078, 0.053856, 0.070742, 0.100599, 0.155576, 0.257016", \
            "0.038253, 0.044054, 0.053826, 0.070774, 0.100604, 0.155571, 0.257018", \
            "0.038241, 0.044090, 0.053876, 0.070762, 0.100623, 0.155573, 0.257012", \
            "0.038304, 0.044137, 0.053947, 0.070847, 0.100665, 0.155582, 0.257020" \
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
            "0.015329, 0.015372, 0.015441, 0.015538, 0.015640, 0.015710, 0.015733", \
            "0.015175, 0.015216, 0.015284, 0.015384, 0.015490, 0.015563, 0.015589", \
            "0.015137, 0.015174, 0.015239, 0.015340, 0.015452, 0.015534, 0.015566", \
            "0.015404, 0.015435, 0.015495, 0.015596, 0.015713, 0.015807, 0.015851", \
            "0.016251, 0.016272, 0.016324, 0.016416, 0.016533, 0.016637, 0.016697", \
            "0.017966, 0.017970, 0.018001, 0.018073, 0.018175, 0.018277, 0.018350", \
            "0.020766, 0.020734, 0.020724, 0.020752, 0.020823, 0.020911, 0.020987" \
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
            "0.015452, 0.015495, 0.015564, 0.015660, 0.015761, 0.015831, 0.015854", \
            "0.015302, 0.015343, 0.015411, 0.015510, 0.015615, 0.015688, 0.015714", \
            "0.015268, 0.015304, 0.015369, 0.015469, 0.015581, 0.015662, 0.015695", \
            "0.015537, 0.015568, 0.015628, 0.015728, 0.015845, 0.015939, 0.015984", \
            "0.016386, 0.016408, 0.016458, 0.016551, 0.016667, 0.016771, 0.016831", \
            "0.018101, 0.018104, 0.018135, 0.018206, 0.018308, 0.018411, 0.018484", \
            "0.020900, 0.020867, 0.020856, 0.020885, 0.020955, 0.021042, 0.021119" \
          );
        }
      }
    }
  }
  cell (ipv_inv_8) {
    area : 24.192;
    cell_leakage_power : 2517.27;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    leakage_power () {
      value : 1231.18;
      when : "!A";
    }
    leakage_power () {
      value : 3803.36;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.02282;
      rise_capacitance : 0.02281;
      fall_capacitance : 0.022829;
      max_transition : 0.858;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.728;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ( \
            "0.010400, 0.021600, 0.045200, 0.094300, 0.197000, 0.411000, 0.858000" \
          );
          index_2 ( \
            "0.022800, 0.040500, 0.072200, 0.129000, 0.229000, 0.409000, 0.728000" \
          );
          values ( \
            "0.029512, 0.039346, 0.056665, 0.087453, 0.141466, 0.238561, 0.410564", \
            "0.034246, 0.044168, 0.061610, 0.092507, 0.146603, 0.243756, 0.415793", \
            "0.044660, 0.054531, 0.072031, 0.103040, 0.157255, 0.254499, 0.426601", \
            "0.064599, 0.076604, 0.094138, 0.125141, 0.179442, 0.276802, 0.448997", \
            "0.092510, 0.111553, 0.137520, 0.171970, 0.226198, 0.323581, 0.495859", \
            "0.129107, 0.158929, 0.199971, 0.254259, 0.323370, 0.421636, 0.593833", \
            "0.175129, 0.220018, 0.283298, 0.368566, 0.477710, 0.617743, 0.799326" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ( \
            "0.010400, 0.021600, 0.045200, 0.094300, 0.197000, 0.411000, 0.858000" \
          );
          index_2 ( \
            "0.022800, 0.040500, 0.072200, 0.129000, 0.229000, 0.409000, 0.728000" \
          );
          values ( \
            "0.027398, 0.041024, 0.065479, 0.109313, 0.186514, 0.325467, 0.571761", \
            "0.027380, 0.041028, 0.065477, 0.109313, 0.186511, 0.325466, 0.571759", \
            "0.028677, 0.041126, 0.065468, 0.109316, 0.186514, 0.325466, 0.571761", \
            "0.039415, 0.048449, 0.068325, 0.109372, 0.186512, 0.325465, 0.571761", \
            "0.063530, 0.074201, 0.089466, 0.121175, 0.188845, 0.325465, 0.571761", \
            "0.102096, 0.118928, 0.141724, 0.172513, 0.222819, 0.336865, 0.571761", \
            "0.162528, 0.189695, 0.226459, 0.274221, 0.335181, 0.422596, 0.611272" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ( \
            "0.010400, 0.021600, 0.045200, 0.094300, 0.197000, 0.411000, 0.858000" \
          );
          index_2 ( \
            "0.022800, 0.040500, 0.072200, 0.129000, 0.229000, 0.409000, 0.728000" \
          );
          values ( \
            "0.025496, 0.033458, 0.047506, 0.072493, 0.116367, 0.195263, 0.335037", \
            "0.030424, 0.038472, 0.052612, 0.077686, 0.121618, 0.200550, 0.340346", \
            "0.041047, 0.049095, 0.063310, 0.088476, 0.132494, 0.211490, 0.351327", \
            "0.060047, 0.070881, 0.085865, 0.111031, 0.155113, 0.234184, 0.374077", \
            "0.086771, 0.104027, 0.127517, 0.158547, 0.202729, 0.281763, 0.421679", \
            "0.122599, 0.149783, 0.187062, 0.236240, 0.298683, 0.381588, 0.521239", \
            "0.168563, 0.210076, 0.268118, 0.345807, 0.444831, 0.571496, 0.730568" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ( \
            "0.010400, 0.021600, 0.045200, 0.094300, 0.197000, 0.411000, 0.858000" \
          );
          index_2 ( \
            "0.022800, 0.040500, 0.072200, 0.129000, 0.229000, 0.409000, 0.728000" \
          );
          values ( \
            "0.020788, 0.031121, 0.049650, 0.082908, 0.141468, 0.246878, 0.433719", \
            "0.020786, 0.031103, 0.049656, 0.082904, 0.141460, 0.246881, 0.433720", \
            "0.022653, 0.031643, 0.049655, 0.082908, 0.141468, 0.246878, 0.433718", \
            "0.033989, 0.040064, 0.053845, 0.083516, 0.141468, 0.246878, 0.433718", \
            "0.056330, 0.064987, 0.077077, 0.098122, 0.146092, 0.246881, 0.433720", \
            "0.093411, 0.107367, 0.126016, 0.150753, 0.185487, 0.264458, 0.434862", \
            "0.153357, 0.176519, 0.207234, 0.246534, 0.295881, 0.360981, 0.488004" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_7x7) {
          index_1 ( \
            "0.010400, 0.021600, 0.045200, 0.094300, 0.197000, 0.411000, 0.858000" \
          );
          index_2 ( \
            "0.022800, 0.040500, 0.072200, 0.129000, 0.229000, 0.409000, 0.728000" \
          );
          values ( \
            "0.023255, 0.023578, 0.023833, 0.024008, 0.024117, 0.024182, 0.024220", \
            "0.022726, 0.023172, 0.023582, 0.023899, 0.024113, 0.024247, 0.024327", \
            "0.022124, 0.022562, 0.023064, 0.023535, 0.023898, 0.024148, 0.024306", \
            "0.021800, 0.022066, 0.022474, 0.022978, 0.023466, 0.023864, 0.024143", \
            "0.022118, 0.022142, 0.022259, 0.022543, 0.022964, 0.023432, 0.023834", \
            "0.023782, 0.023449, 0.023148, 0.022957, 0.022957, 0.023173, 0.023520", \
            "0.028598, 0.027681, 0.026660, 0.025644, 0.024776, 0.024165, 0.023902" \
          );
        }
        fall_power (power_7x7) {
          index_1 ( \
            "0.010400, 0.021600, 0.045200, 0.094300, 0.197000, 0.411000, 0.858000" \
          );
          index_2 ( \
            "0.022800, 0.040500, 0.072200, 0.129000, 0.229000, 0.409000, 0.728000" \
          );
          values ( \
            "-0.002572, -0.002269, -0.002042, -0.001890, -0.001798, -0.001742, -0.001710", \
            "-0.003162, -0.002734, -0.002368, -0.002101, -0.001929, -0.001821, -0.001758", \
            "-0.003865, -0.003386, -0.002890, -0.002468, -0.002166, -0.001965, -0.001844", \
            "-0.004334, -0.003989, -0.003515, -0.002998, -0.002552, -0.002219, -0.002000", \
            "-0.004082, -0.004020, -0.003822, -0.003460, -0.003008, -0.002575, -0.002242", \
            "-0.002310, -0.002642, -0.002931, -0.003078, -0.003011, -0.002760, -0.002449", \
            "0.002811, 0.001896, 0.000851, -0.000200, -0.001084, -0.001674, -0.001927" \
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
