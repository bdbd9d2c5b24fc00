/* ducat_det2r_1 at the typical corner, both edges, with clear, written for the unit tests */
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
    }
    pin (D) {
      direction : input;
      capacitance : 0.0015;
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.0018;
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
