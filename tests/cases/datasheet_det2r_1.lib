/* a hand-written case for the unit tests: ducat_det2r_1 at the typical corner, both edges, with clear and the checks of both edges */
library (ducat_typ_1p20V_27C) {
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
  power_lut_template (energy_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966");
    index_2 ("0.001, 0.0234");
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
  power_lut_template (input_energy_3) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.51636, 2.5074");
  }
  cell (ducat_det2r_1) {
    area : 58.0608;
    cell_leakage_power : 500;
    leakage_power () {
      value : 480;
      when : "!CLK&!D&!RESET_B";
    }
    leakage_power () {
      value : 520;
      when : "CLK&D&RESET_B";
    }
    ff (IQ, IQN) { clocked_on : "CLK"; clocked_on_also : "!CLK"; next_state : "D"; clear : "!RESET_B"; }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0021;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_3) { values ("0.15, 0.86, 4.18"); }
        fall_constraint (pulse_3) { values ("0.16, 0.87, 4.19"); }
      }
      internal_power () {
        rise_power (input_energy_3) { values ("0.0297, 0.0295, 0.0339"); }
        fall_power (input_energy_3) { values ("0.021, 0.0208, 0.0252"); }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.0015;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) { values ("0.0612, 0.0512, 0.0412", "0.1612, 0.1512, 0.1412", "0.3612, 0.3512, 0.3412"); }
        fall_constraint (constraint_3x3) { values ("0.0543, 0.0443, 0.0343", "0.1543, 0.1443, 0.1343", "0.3543, 0.3443, 0.3343"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) { values ("-0.0214, -0.0314, -0.0414", "0.0786, 0.0686, 0.0586", "0.2786, 0.2686, 0.2586"); }
        fall_constraint (constraint_3x3) { values ("-0.0125, -0.0225, -0.0325", "0.0875, 0.0775, 0.0675", "0.2875, 0.2775, 0.2675"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) { values ("0.0716, 0.0616, 0.0516", "0.1716, 0.1616, 0.1516", "0.3716, 0.3616, 0.3516"); }
        fall_constraint (constraint_3x3) { values ("0.0837, 0.0737, 0.0637", "0.1837, 0.1737, 0.1637", "0.3837, 0.3737, 0.3637"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) { values ("-0.0138, -0.0238, -0.0338", "0.0862, 0.0762, 0.0662", "0.2862, 0.2762, 0.2662"); }
        fall_constraint (constraint_3x3) { values ("-0.0349, -0.0449, -0.0549", "0.0651, 0.0551, 0.0451", "0.2651, 0.2551, 0.2451"); }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.0018;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_3x3) { values ("0.0811, 0.0711, 0.0611", "0.1811, 0.1711, 0.1611", "0.3811, 0.3711, 0.3611"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_3x3) { values ("-0.0413, -0.0513, -0.0613", "0.0587, 0.0487, 0.0387", "0.2587, 0.2487, 0.2387"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : recovery_falling;
        rise_constraint (constraint_3x3) { values ("0.0922, 0.0822, 0.0722", "0.1922, 0.1822, 0.1722", "0.3922, 0.3822, 0.3722"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_falling;
        rise_constraint (constraint_3x3) { values ("-0.0524, -0.0624, -0.0724", "0.0476, 0.0376, 0.0276", "0.2476, 0.2376, 0.2276"); }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (pulse_3) { values ("0.2, 0.86, 4.18"); }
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
        rise_transition (delay_2x2) { values ("0.026, 0.0364", "0.0312, 0.052"); }
        cell_fall (delay_2x2) { values ("0.12, 0.168", "0.144, 0.24"); }
        fall_transition (delay_2x2) { values ("0.021, 0.0294", "0.0252, 0.042"); }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_2x2) { values ("0.155, 0.217", "0.186, 0.31"); }
        fall_transition (delay_2x2) { values ("0.0215, 0.0301", "0.0258, 0.043"); }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_2x2) { values ("0.003, 0.0042", "0.0036, 0.006"); }
        fall_power (energy_2x2) { values ("0.0035, 0.0049", "0.0042, 0.007"); }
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
        rise_transition (delay_2x2) { values ("0.027, 0.0378", "0.0324, 0.054"); }
        cell_fall (delay_2x2) { values ("0.13, 0.182", "0.156, 0.26"); }
        fall_transition (delay_2x2) { values ("0.022, 0.0308", "0.0264, 0.044"); }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (delay_2x2) { values ("0.135, 0.189", "0.162, 0.27"); }
        rise_transition (delay_2x2) { values ("0.028, 0.0392", "0.0336, 0.056"); }
        cell_fall (delay_2x2) { values ("0.14, 0.196", "0.168, 0.28"); }
        fall_transition (delay_2x2) { values ("0.023, 0.0322", "0.0276, 0.046"); }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (delay_2x2) { values ("0.16, 0.224", "0.192, 0.32"); }
        rise_transition (delay_2x2) { values ("0.0285, 0.0399", "0.0342, 0.057"); }
      }
    }
  }
}
