/* the counterpart sg13g2_dfrbp_1 at the typical corner, rising edge only, written for the unit tests */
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
    }
    pin (D) {
      direction : input;
      capacitance : 0.0016;
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.0019;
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
