/* ipv_test_clocked: a clocked cell in the form of the library's clocked cells,
   for the specify generator tests. Each table's middle point differs from its
   other points. A's setup is larger on its rise, AB's on its fall, and AB's
   setups are negative. */
library (ipvane_test_clocked) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
  }
  lu_table_template (width_3) {
    variable_1 : constrained_pin_transition;
  }
  cell (ipv_test_clocked) {
    area : 10.0;
    pin (A) {
      direction : input;
      capacitance : 0.002;
      complementary_pin : "AB";
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.010000, 0.113000, 1.280000");
          index_2 ("0.010000, 0.113000, 1.280000");
          values ("0.052000, 0.047000, 0.031000", "0.078000, 0.071000, 0.055000", \
                  "0.121000, 0.113000, 0.096000");
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.010000, 0.113000, 1.280000");
          index_2 ("0.010000, 0.113000, 1.280000");
          values ("0.041000, 0.036000, 0.022000", "0.058000, 0.052000, 0.039000", \
                  "0.097000, 0.091000, 0.076000");
        }
      }
    }
    pin (AB) {
      direction : input;
      capacitance : 0.002;
      complementary_pin : "A";
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.010000, 0.113000, 1.280000");
          index_2 ("0.010000, 0.113000, 1.280000");
          values ("-0.021000, -0.027000, -0.046000", "-0.029000, -0.034000, -0.051000", \
                  "-0.002000, -0.008000, -0.025000");
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.010000, 0.113000, 1.280000");
          index_2 ("0.010000, 0.113000, 1.280000");
          values ("-0.003000, -0.009000, -0.026000", "-0.006000, -0.012000, -0.030000", \
                  "0.018000, 0.011000, -0.007000");
        }
      }
    }
    pin (PC) {
      direction : input;
      clock : true;
      capacitance : 0.004;
      timing () {
        related_pin : "PC";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          index_1 ("0.010000, 0.113000, 1.280000");
          values ("0.152000, 0.171000, 0.298000");
        }
        fall_constraint (width_3) {
          index_1 ("0.010000, 0.113000, 1.280000");
          values ("0.104000, 0.123000, 0.247000");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "PC&A";
      max_capacitance : 0.1;
      timing () {
        related_pin : "PC";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.010000, 0.113000, 1.280000");
          index_2 ("0.003000, 0.018000, 0.100000");
          values ("0.061000, 0.074000, 0.142000", "0.072000, 0.085000, 0.153000", \
                  "0.164000, 0.177000, 0.245000");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.010000, 0.113000, 1.280000");
          index_2 ("0.003000, 0.018000, 0.100000");
          values ("0.020000, 0.049000, 0.208000", "0.022000, 0.050000, 0.208000", \
                  "0.052000, 0.066000, 0.210000");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.010000, 0.113000, 1.280000");
          index_2 ("0.003000, 0.018000, 0.100000");
          values ("0.043000, 0.053000, 0.101000", "0.052000, 0.062000, 0.110000", \
                  "0.131000, 0.141000, 0.189000");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.010000, 0.113000, 1.280000");
          index_2 ("0.003000, 0.018000, 0.100000");
          values ("0.024000, 0.045000, 0.161000", "0.024000, 0.045000, 0.161000", \
                  "0.025000, 0.046000, 0.161000");
        }
      }
    }
    pin (QB) {
      direction : output;
      function : "PC&AB";
      max_capacitance : 0.1;
      timing () {
        related_pin : "PC";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.010000, 0.113000, 1.280000");
          index_2 ("0.003000, 0.018000, 0.100000");
          values ("0.064000, 0.077000, 0.145000", "0.075000, 0.088000, 0.156000", \
                  "0.167000, 0.180000, 0.248000");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.010000, 0.113000, 1.280000");
          index_2 ("0.003000, 0.018000, 0.100000");
          values ("0.020000, 0.049000, 0.208000", "0.022000, 0.050000, 0.208000", \
                  "0.052000, 0.066000, 0.210000");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.010000, 0.113000, 1.280000");
          index_2 ("0.003000, 0.018000, 0.100000");
          values ("0.045000, 0.055000, 0.103000", "0.054000, 0.064000, 0.112000", \
                  "0.133000, 0.143000, 0.191000");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.010000, 0.113000, 1.280000");
          index_2 ("0.003000, 0.018000, 0.100000");
          values ("0.024000, 0.045000, 0.161000", "0.024000, 0.045000, 0.161000", \
                  "0.025000, 0.046000, 0.161000");
        }
      }
    }
  }
}
