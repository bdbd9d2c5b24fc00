/* a hand-written case for the unit tests: ducat_dettog_1 at the typical corner, both edges, with clear and the checks of both edges */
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
  cell (ducat_dettog_1) {
    area : 61.2360;
    cell_leakage_power : 540;
    ff (IQ, IQN) { clocked_on : "CLK"; clocked_on_also : "!CLK"; next_state : "T^IQ"; clear : "!RESET_B"; }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0023;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_3) { values ("0.17, 0.88, 4.2"); }
        fall_constraint (pulse_3) { values ("0.18, 0.89, 4.21"); }
      }
    }
    pin (T) {
      direction : input;
      capacitance : 0.0027;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) { values ("0.0712, 0.0612, 0.0512", "0.1712, 0.1612, 0.1512", "0.3712, 0.3612, 0.3512"); }
        fall_constraint (constraint_3x3) { values ("0.0641, 0.0541, 0.0441", "0.1641, 0.1541, 0.1441", "0.3641, 0.3541, 0.3441"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) { values ("-0.0183, -0.0283, -0.0383", "0.0817, 0.0717, 0.0617", "0.2817, 0.2717, 0.2617"); }
        fall_constraint (constraint_3x3) { values ("-0.0114, -0.0214, -0.0314", "0.0886, 0.0786, 0.0686", "0.2886, 0.2786, 0.2686"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) { values ("0.0586, 0.0486, 0.0386", "0.1586, 0.1486, 0.1386", "0.3586, 0.3486, 0.3386"); }
        fall_constraint (constraint_3x3) { values ("0.0833, 0.0733, 0.0633", "0.1833, 0.1733, 0.1633", "0.3833, 0.3733, 0.3633"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) { values ("-0.0092, -0.0192, -0.0292", "0.0908, 0.0808, 0.0708", "0.2908, 0.2808, 0.2708"); }
        fall_constraint (constraint_3x3) { values ("-0.0247, -0.0347, -0.0447", "0.0753, 0.0653, 0.0553", "0.2753, 0.2653, 0.2553"); }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.0019;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_3x3) { values ("0.0451, 0.0351, 0.0251", "0.1451, 0.1351, 0.1251", "0.3451, 0.3351, 0.3251"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_3x3) { values ("0.0623, 0.0523, 0.0423", "0.1623, 0.1523, 0.1423", "0.3623, 0.3523, 0.3423"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : recovery_falling;
        rise_constraint (constraint_3x3) { values ("0.0384, 0.0284, 0.0184", "0.1384, 0.1284, 0.1184", "0.3384, 0.3284, 0.3184"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_falling;
        rise_constraint (constraint_3x3) { values ("0.0715, 0.0615, 0.0515", "0.1715, 0.1615, 0.1515", "0.3715, 0.3615, 0.3515"); }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (pulse_3) { values ("0.21, 0.87, 4.19"); }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_2x2) { values ("0.21, 0.29", "0.25, 0.34"); }
        rise_transition (delay_2x2) { values ("0.03, 0.09", "0.035, 0.095"); }
        cell_fall (delay_2x2) { values ("0.19, 0.26", "0.22, 0.31"); }
        fall_transition (delay_2x2) { values ("0.025, 0.07", "0.03, 0.075"); }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (delay_2x2) { values ("0.22, 0.3", "0.26, 0.356"); }
        rise_transition (delay_2x2) { values ("0.031, 0.091", "0.036, 0.096"); }
        cell_fall (delay_2x2) { values ("0.18, 0.25", "0.21, 0.298"); }
        fall_transition (delay_2x2) { values ("0.026, 0.071", "0.031, 0.076"); }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_2x2) { values ("0.17, 0.23", "0.2, 0.28"); }
        fall_transition (delay_2x2) { values ("0.025, 0.07", "0.03, 0.075"); }
      }
    }
    pin (CO) {
      direction : output;
      function : "T&IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_2x2) { values ("0.27, 0.34", "0.31, 0.395"); }
        rise_transition (delay_2x2) { values ("0.04, 0.12", "0.045, 0.125"); }
        cell_fall (delay_2x2) { values ("0.22, 0.28", "0.25, 0.335"); }
        fall_transition (delay_2x2) { values ("0.03, 0.08", "0.035, 0.085"); }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (delay_2x2) { values ("0.28, 0.35", "0.32, 0.41"); }
        rise_transition (delay_2x2) { values ("0.041, 0.121", "0.046, 0.126"); }
        cell_fall (delay_2x2) { values ("0.21, 0.27", "0.24, 0.326"); }
        fall_transition (delay_2x2) { values ("0.031, 0.081", "0.036, 0.086"); }
      }
      timing () {
        related_pin : "T";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) { values ("0.09, 0.15", "0.12, 0.195"); }
        rise_transition (delay_2x2) { values ("0.04, 0.12", "0.045, 0.125"); }
        cell_fall (delay_2x2) { values ("0.08, 0.13", "0.1, 0.165"); }
        fall_transition (delay_2x2) { values ("0.03, 0.08", "0.035, 0.085"); }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_2x2) { values ("0.19, 0.25", "0.22, 0.3"); }
        fall_transition (delay_2x2) { values ("0.03, 0.08", "0.035, 0.085"); }
      }
    }
  }
}
