/* test cases of dual-edge and single-edge flip-flops for ducat.liberty, ducat.verilog and ducat.datasheet, written for the unit tests */
library (det_cases) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_voltage : 1.2;
  nom_temperature : 27;
  input_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966");
    index_2 ("0.001, 0.0234");
  }
  lu_table_template (constraint_2x2) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.0186, 0.0966");
    index_2 ("0.0186, 0.0966");
  }
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 2.5074");
    index_2 ("0.0186, 0.51636, 2.5074");
  }
  lu_table_template (pulse_3) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.51636, 2.5074");
  }

  /* a DET flip-flop with clear, both edges to both outputs, and the checks of both edges on 3 by 3 grids */
  cell (det_reset) {
    area : 58.0608;
    ff (IQ, IQN) { clocked_on : "CLK"; clocked_on_also : "!CLK"; next_state : "D"; clear : "!RESET_B"; }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_3) { values ("0.15, 0.45, 2.55"); }
        fall_constraint (pulse_3) { values ("0.16, 0.46, 2.56"); }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_2x2) { values ("0.105, 0.147", "0.126, 0.21"); }
        rise_transition (delay_2x2) { values ("0.025, 0.035", "0.03, 0.05"); }
        cell_fall (delay_2x2) { values ("0.11, 0.154", "0.132, 0.22"); }
        fall_transition (delay_2x2) { values ("0.02, 0.028", "0.024, 0.04"); }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (delay_2x2) { values ("0.115, 0.161", "0.138, 0.23"); }
        rise_transition (delay_2x2) { values ("0.025, 0.035", "0.03, 0.05"); }
        cell_fall (delay_2x2) { values ("0.12, 0.168", "0.144, 0.24"); }
        fall_transition (delay_2x2) { values ("0.02, 0.028", "0.024, 0.04"); }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_2x2) { values ("0.155, 0.217", "0.186, 0.31"); }
        fall_transition (delay_2x2) { values ("0.02, 0.028", "0.024, 0.04"); }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_2x2) { values ("0.125, 0.175", "0.15, 0.25"); }
        rise_transition (delay_2x2) { values ("0.025, 0.035", "0.03, 0.05"); }
        cell_fall (delay_2x2) { values ("0.13, 0.182", "0.156, 0.26"); }
        fall_transition (delay_2x2) { values ("0.02, 0.028", "0.024, 0.04"); }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (delay_2x2) { values ("0.135, 0.189", "0.162, 0.27"); }
        rise_transition (delay_2x2) { values ("0.025, 0.035", "0.03, 0.05"); }
        cell_fall (delay_2x2) { values ("0.14, 0.196", "0.168, 0.28"); }
        fall_transition (delay_2x2) { values ("0.02, 0.028", "0.024, 0.04"); }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (delay_2x2) { values ("0.16, 0.224", "0.192, 0.32"); }
        rise_transition (delay_2x2) { values ("0.025, 0.035", "0.03, 0.05"); }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) { values ("0.061, 0.051, 0.041", "0.161, 0.151, 0.141", "0.261, 0.251, 0.241"); }
        fall_constraint (constraint_3x3) { values ("0.052, 0.042, 0.032", "0.152, 0.142, 0.132", "0.252, 0.242, 0.232"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) { values ("0.071, 0.061, 0.051", "0.171, 0.161, 0.151", "0.271, 0.261, 0.251"); }
        fall_constraint (constraint_3x3) { values ("0.083, 0.073, 0.063", "0.183, 0.173, 0.163", "0.283, 0.273, 0.263"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) { values ("-0.021, -0.031, -0.041", "0.079, 0.069, 0.059", "0.179, 0.169, 0.159"); }
        fall_constraint (constraint_3x3) { values ("-0.012, -0.022, -0.032", "0.088, 0.078, 0.068", "0.188, 0.178, 0.168"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) { values ("-0.013, -0.023, -0.033", "0.087, 0.077, 0.067", "0.187, 0.177, 0.167"); }
        fall_constraint (constraint_3x3) { values ("-0.034, -0.044, -0.054", "0.066, 0.056, 0.046", "0.166, 0.156, 0.146"); }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_3x3) { values ("0.081, 0.071, 0.061", "0.181, 0.171, 0.161", "0.281, 0.271, 0.261"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : recovery_falling;
        rise_constraint (constraint_3x3) { values ("0.092, 0.082, 0.072", "0.192, 0.182, 0.172", "0.292, 0.282, 0.272"); }
        fall_constraint (constraint_3x3) { values ("0.097, 0.087, 0.077", "0.197, 0.187, 0.177", "0.297, 0.287, 0.277"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_3x3) { values ("-0.041, -0.051, -0.061", "0.059, 0.049, 0.039", "0.159, 0.149, 0.139"); }
        fall_constraint (constraint_3x3) { values ("-0.046, -0.056, -0.066", "0.054, 0.044, 0.034", "0.154, 0.144, 0.134"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_falling;
        rise_constraint (constraint_3x3) { values ("-0.052, -0.062, -0.072", "0.048, 0.038, 0.028", "0.148, 0.138, 0.128"); }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (pulse_3) { values ("0.2, 0.5, 2.6"); }
      }
    }
  }

  /* a DET flip-flop without reset, Q only */
  cell (det_plain) {
    area : 58.0608;
    ff (IQ, IQN) { clocked_on : "CLK"; clocked_on_also : "!CLK"; next_state : "D"; }
    pin (CLK) { direction : input; clock : true; capacitance : 0.002; }
    pin (D) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) { values ("0.04, 0.05", "0.06, 0.07"); }
        fall_constraint (constraint_2x2) { values ("0.035, 0.045", "0.055, 0.065"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) { values ("-0.02, -0.01", "0, 0.01"); }
        fall_constraint (constraint_2x2) { values ("-0.016, -0.006", "0.004, 0.014"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_2x2) { values ("0.05, 0.06", "0.07, 0.08"); }
        fall_constraint (constraint_2x2) { values ("0.045, 0.055", "0.065, 0.075"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_2x2) { values ("-0.025, -0.015", "-0.005, 0.005"); }
        fall_constraint (constraint_2x2) { values ("-0.021, -0.011", "-0.001, 0.009"); }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_2x2) { values ("0.105, 0.147", "0.126, 0.21"); }
        rise_transition (delay_2x2) { values ("0.025, 0.035", "0.03, 0.05"); }
        cell_fall (delay_2x2) { values ("0.11, 0.154", "0.132, 0.22"); }
        fall_transition (delay_2x2) { values ("0.02, 0.028", "0.024, 0.04"); }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (delay_2x2) { values ("0.115, 0.161", "0.138, 0.23"); }
        rise_transition (delay_2x2) { values ("0.025, 0.035", "0.03, 0.05"); }
        cell_fall (delay_2x2) { values ("0.12, 0.168", "0.144, 0.24"); }
        fall_transition (delay_2x2) { values ("0.02, 0.028", "0.024, 0.04"); }
      }
    }
  }

  /* a DET flip-flop whose Q_N has no falling_edge arc */
  cell (det_no_falling) {
    area : 58.0608;
    ff (IQ, IQN) { clocked_on : "CLK"; clocked_on_also : "!CLK"; next_state : "D"; clear : "!RESET_B"; }
    pin (CLK) { direction : input; clock : true; capacitance : 0.002; }
    pin (D) { direction : input; capacitance : 0.002; }
    pin (RESET_B) { direction : input; capacitance : 0.002; }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_2x2) { values ("0.105, 0.147", "0.126, 0.21"); }
        rise_transition (delay_2x2) { values ("0.025, 0.035", "0.03, 0.05"); }
        cell_fall (delay_2x2) { values ("0.11, 0.154", "0.132, 0.22"); }
        fall_transition (delay_2x2) { values ("0.02, 0.028", "0.024, 0.04"); }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (delay_2x2) { values ("0.115, 0.161", "0.138, 0.23"); }
        rise_transition (delay_2x2) { values ("0.025, 0.035", "0.03, 0.05"); }
        cell_fall (delay_2x2) { values ("0.12, 0.168", "0.144, 0.24"); }
        fall_transition (delay_2x2) { values ("0.02, 0.028", "0.024, 0.04"); }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_2x2) { values ("0.155, 0.217", "0.186, 0.31"); }
        fall_transition (delay_2x2) { values ("0.02, 0.028", "0.024, 0.04"); }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_2x2) { values ("0.125, 0.175", "0.15, 0.25"); }
        rise_transition (delay_2x2) { values ("0.025, 0.035", "0.03, 0.05"); }
        cell_fall (delay_2x2) { values ("0.13, 0.182", "0.156, 0.26"); }
        fall_transition (delay_2x2) { values ("0.02, 0.028", "0.024, 0.04"); }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (delay_2x2) { values ("0.16, 0.224", "0.192, 0.32"); }
        rise_transition (delay_2x2) { values ("0.025, 0.035", "0.03, 0.05"); }
      }
    }
  }

  /* a DET flip-flop whose Q has no rising_edge arc */
  cell (det_no_rising) {
    area : 58.0608;
    ff (IQ, IQN) { clocked_on : "CLK"; clocked_on_also : "!CLK"; next_state : "D"; clear : "!RESET_B"; }
    pin (CLK) { direction : input; clock : true; capacitance : 0.002; }
    pin (D) { direction : input; capacitance : 0.002; }
    pin (RESET_B) { direction : input; capacitance : 0.002; }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (delay_2x2) { values ("0.115, 0.161", "0.138, 0.23"); }
        rise_transition (delay_2x2) { values ("0.025, 0.035", "0.03, 0.05"); }
        cell_fall (delay_2x2) { values ("0.12, 0.168", "0.144, 0.24"); }
        fall_transition (delay_2x2) { values ("0.02, 0.028", "0.024, 0.04"); }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_2x2) { values ("0.155, 0.217", "0.186, 0.31"); }
        fall_transition (delay_2x2) { values ("0.02, 0.028", "0.024, 0.04"); }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_2x2) { values ("0.125, 0.175", "0.15, 0.25"); }
        rise_transition (delay_2x2) { values ("0.025, 0.035", "0.03, 0.05"); }
        cell_fall (delay_2x2) { values ("0.13, 0.182", "0.156, 0.26"); }
        fall_transition (delay_2x2) { values ("0.02, 0.028", "0.024, 0.04"); }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (delay_2x2) { values ("0.135, 0.189", "0.162, 0.27"); }
        rise_transition (delay_2x2) { values ("0.025, 0.035", "0.03, 0.05"); }
        cell_fall (delay_2x2) { values ("0.14, 0.196", "0.168, 0.28"); }
        fall_transition (delay_2x2) { values ("0.02, 0.028", "0.024, 0.04"); }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (delay_2x2) { values ("0.16, 0.224", "0.192, 0.32"); }
        rise_transition (delay_2x2) { values ("0.025, 0.035", "0.03, 0.05"); }
      }
    }
  }

  /* a single-edge flip-flop on the rising edge, with clear */
  cell (set_rising) {
    area : 58.0608;
    ff (IQ, IQN) { clocked_on : "CLK"; next_state : "D"; clear : "!RESET_B"; }
    pin (CLK) { direction : input; clock : true; capacitance : 0.002; }
    pin (D) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) { values ("0.03, 0.04", "0.05, 0.06"); }
        fall_constraint (constraint_2x2) { values ("0.025, 0.035", "0.045, 0.055"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) { values ("-0.015, -0.005", "0.005, 0.015"); }
        fall_constraint (constraint_2x2) { values ("-0.011, -0.001", "0.009, 0.019"); }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_2x2) { values ("0.04, 0.05", "0.06, 0.07"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_2x2) { values ("-0.0133333, -0.00333333", "0.00666667, 0.0166667"); }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_2x2) { values ("0.105, 0.147", "0.126, 0.21"); }
        rise_transition (delay_2x2) { values ("0.025, 0.035", "0.03, 0.05"); }
        cell_fall (delay_2x2) { values ("0.11, 0.154", "0.132, 0.22"); }
        fall_transition (delay_2x2) { values ("0.02, 0.028", "0.024, 0.04"); }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_2x2) { values ("0.155, 0.217", "0.186, 0.31"); }
        fall_transition (delay_2x2) { values ("0.02, 0.028", "0.024, 0.04"); }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_2x2) { values ("0.125, 0.175", "0.15, 0.25"); }
        rise_transition (delay_2x2) { values ("0.025, 0.035", "0.03, 0.05"); }
        cell_fall (delay_2x2) { values ("0.13, 0.182", "0.156, 0.26"); }
        fall_transition (delay_2x2) { values ("0.02, 0.028", "0.024, 0.04"); }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (delay_2x2) { values ("0.16, 0.224", "0.192, 0.32"); }
        rise_transition (delay_2x2) { values ("0.025, 0.035", "0.03, 0.05"); }
      }
    }
  }

  /* a single-edge flip-flop on the falling edge */
  cell (set_falling) {
    area : 58.0608;
    ff (IQ, IQN) { clocked_on : "!CLK"; next_state : "D"; }
    pin (CLK) { direction : input; clock : true; capacitance : 0.002; }
    pin (D) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_2x2) { values ("0.035, 0.045", "0.055, 0.065"); }
        fall_constraint (constraint_2x2) { values ("0.03, 0.04", "0.05, 0.06"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_2x2) { values ("-0.0175, -0.0075", "0.0025, 0.0125"); }
        fall_constraint (constraint_2x2) { values ("-0.0135, -0.0035", "0.0065, 0.0165"); }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (delay_2x2) { values ("0.115, 0.161", "0.138, 0.23"); }
        rise_transition (delay_2x2) { values ("0.025, 0.035", "0.03, 0.05"); }
        cell_fall (delay_2x2) { values ("0.12, 0.168", "0.144, 0.24"); }
        fall_transition (delay_2x2) { values ("0.02, 0.028", "0.024, 0.04"); }
      }
    }
  }

  /* a single-edge flip-flop on the rising edge with a falling_edge arc as well */
  cell (set_extra_edge) {
    area : 58.0608;
    ff (IQ, IQN) { clocked_on : "CLK"; next_state : "D"; }
    pin (CLK) { direction : input; clock : true; capacitance : 0.002; }
    pin (D) { direction : input; capacitance : 0.002; }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_2x2) { values ("0.105, 0.147", "0.126, 0.21"); }
        rise_transition (delay_2x2) { values ("0.025, 0.035", "0.03, 0.05"); }
        cell_fall (delay_2x2) { values ("0.11, 0.154", "0.132, 0.22"); }
        fall_transition (delay_2x2) { values ("0.02, 0.028", "0.024, 0.04"); }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (delay_2x2) { values ("0.115, 0.161", "0.138, 0.23"); }
        rise_transition (delay_2x2) { values ("0.025, 0.035", "0.03, 0.05"); }
        cell_fall (delay_2x2) { values ("0.12, 0.168", "0.144, 0.24"); }
        fall_transition (delay_2x2) { values ("0.02, 0.028", "0.024, 0.04"); }
      }
    }
  }

  /* a DET flip-flop whose falling_edge arc to Q has no fall_transition */
  cell (det_no_transition) {
    area : 58.0608;
    ff (IQ, IQN) { clocked_on : "CLK"; clocked_on_also : "!CLK"; next_state : "D"; clear : "!RESET_B"; }
    pin (CLK) { direction : input; clock : true; capacitance : 0.002; }
    pin (D) { direction : input; capacitance : 0.002; }
    pin (RESET_B) { direction : input; capacitance : 0.002; }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_2x2) { values ("0.105, 0.147", "0.126, 0.21"); }
        rise_transition (delay_2x2) { values ("0.025, 0.035", "0.03, 0.05"); }
        cell_fall (delay_2x2) { values ("0.11, 0.154", "0.132, 0.22"); }
        fall_transition (delay_2x2) { values ("0.02, 0.028", "0.024, 0.04"); }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (delay_2x2) { values ("0.115, 0.161", "0.138, 0.23"); }
        rise_transition (delay_2x2) { values ("0.025, 0.035", "0.03, 0.05"); }
        cell_fall (delay_2x2) { values ("0.12, 0.168", "0.144, 0.24"); }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_2x2) { values ("0.155, 0.217", "0.186, 0.31"); }
        fall_transition (delay_2x2) { values ("0.02, 0.028", "0.024, 0.04"); }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_2x2) { values ("0.125, 0.175", "0.15, 0.25"); }
        rise_transition (delay_2x2) { values ("0.025, 0.035", "0.03, 0.05"); }
        cell_fall (delay_2x2) { values ("0.13, 0.182", "0.156, 0.26"); }
        fall_transition (delay_2x2) { values ("0.02, 0.028", "0.024, 0.04"); }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (delay_2x2) { values ("0.135, 0.189", "0.162, 0.27"); }
        rise_transition (delay_2x2) { values ("0.025, 0.035", "0.03, 0.05"); }
        cell_fall (delay_2x2) { values ("0.14, 0.196", "0.168, 0.28"); }
        fall_transition (delay_2x2) { values ("0.02, 0.028", "0.024, 0.04"); }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (delay_2x2) { values ("0.16, 0.224", "0.192, 0.32"); }
        rise_transition (delay_2x2) { values ("0.025, 0.035", "0.03, 0.05"); }
      }
    }
  }

  /* clocked_on_also names the edge of clocked_on */
  cell (det_same_edge) {
    area : 58.0608;
    ff (IQ, IQN) { clocked_on : "CLK"; clocked_on_also : "(CLK)"; next_state : "D"; }
    pin (CLK) { direction : input; clock : true; capacitance : 0.002; }
    pin (D) { direction : input; capacitance : 0.002; }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_2x2) { values ("0.105, 0.147", "0.126, 0.21"); }
        rise_transition (delay_2x2) { values ("0.025, 0.035", "0.03, 0.05"); }
        cell_fall (delay_2x2) { values ("0.11, 0.154", "0.132, 0.22"); }
        fall_transition (delay_2x2) { values ("0.02, 0.028", "0.024, 0.04"); }
      }
    }
  }

  /* a clock gated by EN, which is no single edge */
  cell (det_gated) {
    area : 58.0608;
    ff (IQ, IQN) { clocked_on : "CLK & EN"; clocked_on_also : "!CLK"; next_state : "D"; }
    pin (CLK) { direction : input; clock : true; capacitance : 0.002; }
    pin (EN) { direction : input; capacitance : 0.002; }
    pin (D) { direction : input; capacitance : 0.002; }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_2x2) { values ("0.105, 0.147", "0.126, 0.21"); }
        rise_transition (delay_2x2) { values ("0.025, 0.035", "0.03, 0.05"); }
        cell_fall (delay_2x2) { values ("0.11, 0.154", "0.132, 0.22"); }
        fall_transition (delay_2x2) { values ("0.02, 0.028", "0.024, 0.04"); }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (delay_2x2) { values ("0.115, 0.161", "0.138, 0.23"); }
        rise_transition (delay_2x2) { values ("0.025, 0.035", "0.03, 0.05"); }
        cell_fall (delay_2x2) { values ("0.12, 0.168", "0.144, 0.24"); }
        fall_transition (delay_2x2) { values ("0.02, 0.028", "0.024, 0.04"); }
      }
    }
  }

  /* clocked_on names CK, which is no pin of the cell */
  cell (det_clock_not_a_pin) {
    area : 58.0608;
    ff (IQ, IQN) { clocked_on : "CK"; clocked_on_also : "!CK"; next_state : "D"; }
    pin (CLK) { direction : input; clock : true; capacitance : 0.002; }
    pin (D) { direction : input; capacitance : 0.002; }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_2x2) { values ("0.105, 0.147", "0.126, 0.21"); }
        rise_transition (delay_2x2) { values ("0.025, 0.035", "0.03, 0.05"); }
        cell_fall (delay_2x2) { values ("0.11, 0.154", "0.132, 0.22"); }
        fall_transition (delay_2x2) { values ("0.02, 0.028", "0.024, 0.04"); }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (delay_2x2) { values ("0.115, 0.161", "0.138, 0.23"); }
        rise_transition (delay_2x2) { values ("0.025, 0.035", "0.03, 0.05"); }
        cell_fall (delay_2x2) { values ("0.12, 0.168", "0.144, 0.24"); }
        fall_transition (delay_2x2) { values ("0.02, 0.028", "0.024, 0.04"); }
      }
    }
  }

  /* a DET flip-flop whose Q_N has no function */
  cell (det_no_function) {
    area : 58.0608;
    ff (IQ, IQN) { clocked_on : "CLK"; clocked_on_also : "!CLK"; next_state : "D"; clear : "!RESET_B"; }
    pin (CLK) { direction : input; clock : true; capacitance : 0.002; }
    pin (D) { direction : input; capacitance : 0.002; }
    pin (RESET_B) { direction : input; capacitance : 0.002; }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_2x2) { values ("0.105, 0.147", "0.126, 0.21"); }
        rise_transition (delay_2x2) { values ("0.025, 0.035", "0.03, 0.05"); }
        cell_fall (delay_2x2) { values ("0.11, 0.154", "0.132, 0.22"); }
        fall_transition (delay_2x2) { values ("0.02, 0.028", "0.024, 0.04"); }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (delay_2x2) { values ("0.115, 0.161", "0.138, 0.23"); }
        rise_transition (delay_2x2) { values ("0.025, 0.035", "0.03, 0.05"); }
        cell_fall (delay_2x2) { values ("0.12, 0.168", "0.144, 0.24"); }
        fall_transition (delay_2x2) { values ("0.02, 0.028", "0.024, 0.04"); }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_2x2) { values ("0.155, 0.217", "0.186, 0.31"); }
        fall_transition (delay_2x2) { values ("0.02, 0.028", "0.024, 0.04"); }
      }
    }
    pin (Q_N) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_2x2) { values ("0.125, 0.175", "0.15, 0.25"); }
        rise_transition (delay_2x2) { values ("0.025, 0.035", "0.03, 0.05"); }
        cell_fall (delay_2x2) { values ("0.13, 0.182", "0.156, 0.26"); }
        fall_transition (delay_2x2) { values ("0.02, 0.028", "0.024, 0.04"); }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (delay_2x2) { values ("0.135, 0.189", "0.162, 0.27"); }
        rise_transition (delay_2x2) { values ("0.025, 0.035", "0.03, 0.05"); }
        cell_fall (delay_2x2) { values ("0.14, 0.196", "0.168, 0.28"); }
        fall_transition (delay_2x2) { values ("0.02, 0.028", "0.024, 0.04"); }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (delay_2x2) { values ("0.16, 0.224", "0.192, 0.32"); }
        rise_transition (delay_2x2) { values ("0.025, 0.035", "0.03, 0.05"); }
      }
    }
  }

  /* an ff group without next_state */
  cell (det_no_next_state) {
    area : 58.0608;
    ff (IQ, IQN) { clocked_on : "CLK"; clocked_on_also : "!CLK"; }
    pin (CLK) { direction : input; clock : true; capacitance : 0.002; }
    pin (D) { direction : input; capacitance : 0.002; }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_2x2) { values ("0.105, 0.147", "0.126, 0.21"); }
        rise_transition (delay_2x2) { values ("0.025, 0.035", "0.03, 0.05"); }
        cell_fall (delay_2x2) { values ("0.11, 0.154", "0.132, 0.22"); }
        fall_transition (delay_2x2) { values ("0.02, 0.028", "0.024, 0.04"); }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (delay_2x2) { values ("0.115, 0.161", "0.138, 0.23"); }
        rise_transition (delay_2x2) { values ("0.025, 0.035", "0.03, 0.05"); }
        cell_fall (delay_2x2) { values ("0.12, 0.168", "0.144, 0.24"); }
        fall_transition (delay_2x2) { values ("0.02, 0.028", "0.024, 0.04"); }
      }
    }
  }

  /* a DET flip-flop with preset, active low */
  cell (det_preset) {
    area : 58.0608;
    ff (IQ, IQN) { clocked_on : "CLK"; clocked_on_also : "!CLK"; next_state : "D"; preset : "!SET_B"; }
    pin (CLK) { direction : input; clock : true; capacitance : 0.002; }
    pin (D) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) { values ("0.05, 0.06", "0.07, 0.08"); }
        fall_constraint (constraint_2x2) { values ("0.045, 0.055", "0.065, 0.075"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) { values ("-0.025, -0.015", "-0.005, 0.005"); }
        fall_constraint (constraint_2x2) { values ("-0.021, -0.011", "-0.001, 0.009"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_2x2) { values ("0.06, 0.07", "0.08, 0.09"); }
        fall_constraint (constraint_2x2) { values ("0.055, 0.065", "0.075, 0.085"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_2x2) { values ("-0.03, -0.02", "-0.01, -3.46945e-18"); }
        fall_constraint (constraint_2x2) { values ("-0.026, -0.016", "-0.006, 0.004"); }
      }
    }
    pin (SET_B) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_2x2) { values ("0.07, 0.08", "0.09, 0.1"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_2x2) { values ("-0.0233333, -0.0133333", "-0.00333333, 0.00666667"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : recovery_falling;
        rise_constraint (constraint_2x2) { values ("0.08, 0.09", "0.1, 0.11"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_falling;
        rise_constraint (constraint_2x2) { values ("-0.0266667, -0.0166667", "-0.00666667, 0.00333333"); }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_2x2) { values ("0.105, 0.147", "0.126, 0.21"); }
        rise_transition (delay_2x2) { values ("0.025, 0.035", "0.03, 0.05"); }
        cell_fall (delay_2x2) { values ("0.11, 0.154", "0.132, 0.22"); }
        fall_transition (delay_2x2) { values ("0.02, 0.028", "0.024, 0.04"); }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (delay_2x2) { values ("0.115, 0.161", "0.138, 0.23"); }
        rise_transition (delay_2x2) { values ("0.025, 0.035", "0.03, 0.05"); }
        cell_fall (delay_2x2) { values ("0.12, 0.168", "0.144, 0.24"); }
        fall_transition (delay_2x2) { values ("0.02, 0.028", "0.024, 0.04"); }
      }
      timing () {
        related_pin : "SET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (delay_2x2) { values ("0.165, 0.231", "0.198, 0.33"); }
        rise_transition (delay_2x2) { values ("0.025, 0.035", "0.03, 0.05"); }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_2x2) { values ("0.125, 0.175", "0.15, 0.25"); }
        rise_transition (delay_2x2) { values ("0.025, 0.035", "0.03, 0.05"); }
        cell_fall (delay_2x2) { values ("0.13, 0.182", "0.156, 0.26"); }
        fall_transition (delay_2x2) { values ("0.02, 0.028", "0.024, 0.04"); }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (delay_2x2) { values ("0.135, 0.189", "0.162, 0.27"); }
        rise_transition (delay_2x2) { values ("0.025, 0.035", "0.03, 0.05"); }
        cell_fall (delay_2x2) { values ("0.14, 0.196", "0.168, 0.28"); }
        fall_transition (delay_2x2) { values ("0.02, 0.028", "0.024, 0.04"); }
      }
      timing () {
        related_pin : "SET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_2x2) { values ("0.17, 0.238", "0.204, 0.34"); }
        fall_transition (delay_2x2) { values ("0.02, 0.028", "0.024, 0.04"); }
      }
    }
  }

  /* a DET flip-flop whose clear arc has no sense */
  cell (det_clear_non_unate) {
    area : 58.0608;
    ff (IQ, IQN) { clocked_on : "CLK"; clocked_on_also : "!CLK"; next_state : "D"; clear : "!RESET_B"; }
    pin (CLK) { direction : input; clock : true; capacitance : 0.002; }
    pin (D) { direction : input; capacitance : 0.002; }
    pin (RESET_B) { direction : input; capacitance : 0.002; }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_2x2) { values ("0.105, 0.147", "0.126, 0.21"); }
        rise_transition (delay_2x2) { values ("0.025, 0.035", "0.03, 0.05"); }
        cell_fall (delay_2x2) { values ("0.11, 0.154", "0.132, 0.22"); }
        fall_transition (delay_2x2) { values ("0.02, 0.028", "0.024, 0.04"); }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (delay_2x2) { values ("0.115, 0.161", "0.138, 0.23"); }
        rise_transition (delay_2x2) { values ("0.025, 0.035", "0.03, 0.05"); }
        cell_fall (delay_2x2) { values ("0.12, 0.168", "0.144, 0.24"); }
        fall_transition (delay_2x2) { values ("0.02, 0.028", "0.024, 0.04"); }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : non_unate;
        timing_type : clear;
        cell_fall (delay_2x2) { values ("0.155, 0.217", "0.186, 0.31"); }
        fall_transition (delay_2x2) { values ("0.02, 0.028", "0.024, 0.04"); }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_2x2) { values ("0.125, 0.175", "0.15, 0.25"); }
        rise_transition (delay_2x2) { values ("0.025, 0.035", "0.03, 0.05"); }
        cell_fall (delay_2x2) { values ("0.13, 0.182", "0.156, 0.26"); }
        fall_transition (delay_2x2) { values ("0.02, 0.028", "0.024, 0.04"); }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (delay_2x2) { values ("0.135, 0.189", "0.162, 0.27"); }
        rise_transition (delay_2x2) { values ("0.025, 0.035", "0.03, 0.05"); }
        cell_fall (delay_2x2) { values ("0.14, 0.196", "0.168, 0.28"); }
        fall_transition (delay_2x2) { values ("0.02, 0.028", "0.024, 0.04"); }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (delay_2x2) { values ("0.16, 0.224", "0.192, 0.32"); }
        rise_transition (delay_2x2) { values ("0.025, 0.035", "0.03, 0.05"); }
      }
    }
  }

  /* a DET flip-flop whose clear arc starts as RESET_B rises, which releases the clear */
  cell (det_clear_wrong_edge) {
    area : 58.0608;
    ff (IQ, IQN) { clocked_on : "CLK"; clocked_on_also : "!CLK"; next_state : "D"; clear : "!RESET_B"; }
    pin (CLK) { direction : input; clock : true; capacitance : 0.002; }
    pin (D) { direction : input; capacitance : 0.002; }
    pin (RESET_B) { direction : input; capacitance : 0.002; }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_2x2) { values ("0.105, 0.147", "0.126, 0.21"); }
        rise_transition (delay_2x2) { values ("0.025, 0.035", "0.03, 0.05"); }
        cell_fall (delay_2x2) { values ("0.11, 0.154", "0.132, 0.22"); }
        fall_transition (delay_2x2) { values ("0.02, 0.028", "0.024, 0.04"); }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (delay_2x2) { values ("0.115, 0.161", "0.138, 0.23"); }
        rise_transition (delay_2x2) { values ("0.025, 0.035", "0.03, 0.05"); }
        cell_fall (delay_2x2) { values ("0.12, 0.168", "0.144, 0.24"); }
        fall_transition (delay_2x2) { values ("0.02, 0.028", "0.024, 0.04"); }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        timing_type : clear;
        cell_fall (delay_2x2) { values ("0.155, 0.217", "0.186, 0.31"); }
        fall_transition (delay_2x2) { values ("0.02, 0.028", "0.024, 0.04"); }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_2x2) { values ("0.125, 0.175", "0.15, 0.25"); }
        rise_transition (delay_2x2) { values ("0.025, 0.035", "0.03, 0.05"); }
        cell_fall (delay_2x2) { values ("0.13, 0.182", "0.156, 0.26"); }
        fall_transition (delay_2x2) { values ("0.02, 0.028", "0.024, 0.04"); }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (delay_2x2) { values ("0.135, 0.189", "0.162, 0.27"); }
        rise_transition (delay_2x2) { values ("0.025, 0.035", "0.03, 0.05"); }
        cell_fall (delay_2x2) { values ("0.14, 0.196", "0.168, 0.28"); }
        fall_transition (delay_2x2) { values ("0.02, 0.028", "0.024, 0.04"); }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (delay_2x2) { values ("0.16, 0.224", "0.192, 0.32"); }
        rise_transition (delay_2x2) { values ("0.025, 0.035", "0.03, 0.05"); }
      }
    }
  }

  /* a latch, which the models do not carry yet */
  cell (det_latch) {
    area : 1;
    latch (IQ, IQN) { enable : "G"; data_in : "D"; }
    pin (G) { direction : input; capacitance : 0.002; }
    pin (D) { direction : input; capacitance : 0.002; }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "G";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_2x2) { values ("0.105, 0.147", "0.126, 0.21"); }
        rise_transition (delay_2x2) { values ("0.025, 0.035", "0.03, 0.05"); }
        cell_fall (delay_2x2) { values ("0.11, 0.154", "0.132, 0.22"); }
        fall_transition (delay_2x2) { values ("0.02, 0.028", "0.024, 0.04"); }
      }
    }
  }
}
