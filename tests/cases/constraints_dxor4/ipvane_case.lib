/* ipv_dxor4_1 with made-up constraint values, the case of the constraint bench's tests */
library (ipvane_case) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_2x2) {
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
  cell (ipv_dxor4_1) {
    pin (A) {
      direction : input;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.01, 0.113, 1.28");
          index_2 ("0.01, 0.113, 1.28");
          values ("-0.131, -0.111, -0.081", "-0.121, -0.101, -0.071", "-0.111, -0.091, -0.061");
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.01, 0.113, 1.28");
          index_2 ("0.01, 0.113, 1.28");
          values ("-0.082, -0.062, -0.032", "-0.072, -0.052, -0.022", "-0.062, -0.042, -0.012");
        }
      }
    }
    pin (AB) {
      direction : input;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.01, 0.113, 1.28");
          index_2 ("0.01, 0.113, 1.28");
          values ("-0.082, -0.062, -0.032", "-0.072, -0.052, -0.022", "-0.062, -0.042, -0.012");
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.01, 0.113, 1.28");
          index_2 ("0.01, 0.113, 1.28");
          values ("-0.131, -0.111, -0.081", "-0.121, -0.101, -0.071", "-0.111, -0.091, -0.061");
        }
      }
    }
    pin (B) {
      direction : input;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.01, 0.113, 1.28");
          index_2 ("0.01, 0.113, 1.28");
          values ("-0.113, -0.093, -0.063", "-0.103, -0.083, -0.053", "-0.093, -0.073, -0.043");
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.01, 0.113, 1.28");
          index_2 ("0.01, 0.113, 1.28");
          values ("-0.074, -0.054, -0.024", "-0.064, -0.044, -0.014", "-0.054, -0.034, -0.004");
        }
      }
    }
    pin (BB) {
      direction : input;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.01, 0.113, 1.28");
          index_2 ("0.01, 0.113, 1.28");
          values ("-0.074, -0.054, -0.024", "-0.064, -0.044, -0.014", "-0.054, -0.034, -0.004");
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.01, 0.113, 1.28");
          index_2 ("0.01, 0.113, 1.28");
          values ("-0.113, -0.093, -0.063", "-0.103, -0.083, -0.053", "-0.093, -0.073, -0.043");
        }
      }
    }
    pin (C) {
      direction : input;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.01, 0.113, 1.28");
          index_2 ("0.01, 0.113, 1.28");
          values ("-0.095, -0.075, -0.045", "-0.085, -0.065, -0.035", "-0.075, -0.055, -0.025");
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.01, 0.113, 1.28");
          index_2 ("0.01, 0.113, 1.28");
          values ("-0.066, -0.046, -0.016", "-0.056, -0.036, -0.006", "-0.046, -0.026, 0.004");
        }
      }
    }
    pin (CB) {
      direction : input;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.01, 0.113, 1.28");
          index_2 ("0.01, 0.113, 1.28");
          values ("-0.066, -0.046, -0.016", "-0.056, -0.036, -0.006", "-0.046, -0.026, 0.004");
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.01, 0.113, 1.28");
          index_2 ("0.01, 0.113, 1.28");
          values ("-0.095, -0.075, -0.045", "-0.085, -0.065, -0.035", "-0.075, -0.055, -0.025");
        }
      }
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.01, 0.113, 1.28");
          index_2 ("0.01, 0.113, 1.28");
          values ("-0.077, -0.057, -0.027", "-0.067, -0.047, -0.017", "-0.057, -0.037, -0.007");
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.01, 0.113, 1.28");
          index_2 ("0.01, 0.113, 1.28");
          values ("-0.058, -0.038, -0.008", "-0.048, -0.028, 0.002", "-0.038, -0.018, 0.012");
        }
      }
    }
    pin (DB) {
      direction : input;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.01, 0.113, 1.28");
          index_2 ("0.01, 0.113, 1.28");
          values ("-0.058, -0.038, -0.008", "-0.048, -0.028, 0.002", "-0.038, -0.018, 0.012");
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.01, 0.113, 1.28");
          index_2 ("0.01, 0.113, 1.28");
          values ("-0.077, -0.057, -0.027", "-0.067, -0.047, -0.017", "-0.057, -0.037, -0.007");
        }
      }
    }
    pin (PC) {
      direction : input;
      clock : true;
      timing () {
        related_pin : "PC";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          index_1 ("0.01, 0.113, 1.28");
          values ("0.38, 0.44, 0.61");
        }
        fall_constraint (width_3) {
          index_1 ("0.01, 0.113, 1.28");
          values ("0.21, 0.26, 0.33");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "PC & (A ^ B ^ C ^ D)";
      max_capacitance : 0.15;
      timing () {
        related_pin : "PC";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.01, 1.28");
          index_2 ("0.0047, 0.15");
          values ("0.3, 1.3", "0.4, 1.4");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 1.28");
          index_2 ("0.0047, 0.15");
          values ("0.3, 1.3", "0.4, 1.4");
        }
      }
    }
    pin (QB) {
      direction : output;
      function : "PC & !(A ^ B ^ C ^ D)";
      max_capacitance : 0.16;
      timing () {
        related_pin : "PC";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.01, 1.28");
          index_2 ("0.0048, 0.16");
          values ("0.3, 1.3", "0.4, 1.4");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 1.28");
          index_2 ("0.0048, 0.16");
          values ("0.3, 1.3", "0.4, 1.4");
        }
      }
    }
  }
}
