/* a hand-written case for the unit tests: the counterpart sg13g2_dfrbp_1 at the typical corner, rising edge only, with the checks of that edge */
library (kit_typ_1p20V_27C) {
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
  cell (sg13g2_dfrbp_1) {
    area : 52.6176;
    cell_leakage_power : 560;
    leakage_power () {
      value : 480;
      when : "!CLK&!D&!RESET_B";
    }
    leakage_power () {
      value : 520;
      when : "CLK&D&RESET_B";
    }
    ff (IQ, IQN) { clocked_on : "CLK"; next_state : "D"; clear : "!RESET_B"; }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0028;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_3) { values ("0.11, 0.86, 4.18"); }
        fall_constraint (pulse_3) { values ("0.13, 0.86, 4.18"); }
      }
      internal_power () {
        rise_power (input_energy_3) { values ("0.0093, 0.0089, 0.0181"); }
        fall_power (input_energy_3) { values ("0.0133, 0.013, 0.0223"); }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.0016;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) { values ("0.1125, 0.1025, 0.0925", "0.2125, 0.2025, 0.1925", "0.4125, 0.4025, 0.3925"); }
        fall_constraint (constraint_3x3) { values ("0.1149, 0.1049, 0.0949", "0.2149, 0.2049, 0.1949", "0.4149, 0.4049, 0.3949"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) { values ("-0.0562, -0.0662, -0.0762", "0.0438, 0.0338, 0.0238", "0.2438, 0.2338, 0.2238"); }
        fall_constraint (constraint_3x3) { values ("-0.0318, -0.0418, -0.0518", "0.0682, 0.0582, 0.0482", "0.2682, 0.2582, 0.2482"); }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.0019;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_3x3) { values ("0.1198, 0.1098, 0.0998", "0.2198, 0.2098, 0.1998", "0.4198, 0.4098, 0.3998"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_3x3) { values ("-0.1027, -0.1127, -0.1227", "-0.0027, -0.0127, -0.0227", "0.1973, 0.1873, 0.1773"); }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (pulse_3) { values ("0.21, 0.86, 4.18"); }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_2x2) { values ("0.145, 0.203", "0.174, 0.29"); }
        rise_transition (delay_2x2) { values ("0.0305, 0.0427", "0.0366, 0.061"); }
        cell_fall (delay_2x2) { values ("0.135, 0.189", "0.162, 0.27"); }
        fall_transition (delay_2x2) { values ("0.0255, 0.0357", "0.0306, 0.051"); }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_2x2) { values ("0.175, 0.245", "0.21, 0.35"); }
        fall_transition (delay_2x2) { values ("0.0265, 0.0371", "0.0318, 0.053"); }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_2x2) { values ("0.004, 0.0056", "0.0048, 0.008"); }
        fall_power (energy_2x2) { values ("0.0045, 0.0063", "0.0054, 0.009"); }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_2x2) { values ("0.1325, 0.1855", "0.159, 0.265"); }
        rise_transition (delay_2x2) { values ("0.0315, 0.0441", "0.0378, 0.063"); }
        cell_fall (delay_2x2) { values ("0.1425, 0.1995", "0.171, 0.285"); }
        fall_transition (delay_2x2) { values ("0.0275, 0.0385", "0.033, 0.055"); }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (delay_2x2) { values ("0.165, 0.231", "0.198, 0.33"); }
        rise_transition (delay_2x2) { values ("0.0325, 0.0455", "0.039, 0.065"); }
      }
    }
  }
}
