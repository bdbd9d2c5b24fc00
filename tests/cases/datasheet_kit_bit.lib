/* a hand-written case for the unit tests: the kit bit of ducat_dettog_1 at the typical corner, sg13g2_dfrbp_1 on the rising edge only without its checks, sg13g2_xor2_1 and sg13g2_and2_1 */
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
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174");
    index_2 ("0.001, 0.0234, 0.0366");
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
      value : 560;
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
        cell_rise (delay_3x3) { values ("0.12, 0.23, 0.25", "0.18, 0.29, 0.31", "0.22, 0.33, 0.35"); }
        rise_transition (delay_3x3) { values ("0.0436, 0.0916, 0.1116", "0.0456, 0.0936, 0.1136", "0.0496, 0.0976, 0.1176"); }
        cell_fall (delay_3x3) { values ("0.11, 0.21, 0.23", "0.17, 0.27, 0.29", "0.21, 0.31, 0.33"); }
        fall_transition (delay_3x3) { values ("0.0358, 0.0838, 0.1038", "0.0378, 0.0858, 0.1058", "0.0418, 0.0898, 0.1098"); }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_3x3) { values ("0.19, 0.29, 0.31", "0.25, 0.35, 0.37", "0.29, 0.39, 0.41"); }
        fall_transition (delay_3x3) { values ("0.0358, 0.0838, 0.1038", "0.0378, 0.0858, 0.1058", "0.0418, 0.0898, 0.1098"); }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x3) { values ("0.13, 0.24, 0.26", "0.19, 0.3, 0.32", "0.23, 0.34, 0.36"); }
        rise_transition (delay_3x3) { values ("0.0446, 0.0926, 0.1126", "0.0466, 0.0946, 0.1146", "0.0506, 0.0986, 0.1186"); }
        cell_fall (delay_3x3) { values ("0.12, 0.22, 0.24", "0.18, 0.28, 0.3", "0.22, 0.32, 0.34"); }
        fall_transition (delay_3x3) { values ("0.0368, 0.0848, 0.1048", "0.0388, 0.0868, 0.1068", "0.0428, 0.0908, 0.1108"); }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (delay_3x3) { values ("0.2, 0.3, 0.32", "0.26, 0.36, 0.38", "0.3, 0.4, 0.42"); }
        rise_transition (delay_3x3) { values ("0.0446, 0.0926, 0.1126", "0.0466, 0.0946, 0.1146", "0.0506, 0.0986, 0.1186"); }
      }
    }
  }
  cell (sg13g2_xor2_1) {
    area : 14.5152;
    cell_leakage_power : 180;
    leakage_power () {
      value : 180;
      when : "A&!B";
    }
    pin (X) {
      direction : output;
      function : "(A^B)";
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) { values ("0.07, 0.11, 0.13", "0.09, 0.13, 0.15", "0.11, 0.15, 0.17"); }
        rise_transition (delay_3x3) { values ("0.03, 0.07, 0.09", "0.035, 0.075, 0.095", "0.04, 0.08, 0.1"); }
        cell_fall (delay_3x3) { values ("0.06, 0.1, 0.12", "0.08, 0.12, 0.14", "0.1, 0.14, 0.16"); }
        fall_transition (delay_3x3) { values ("0.025, 0.06, 0.08", "0.03, 0.065, 0.085", "0.035, 0.07, 0.09"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) { values ("0.072, 0.112, 0.132", "0.092, 0.132, 0.152", "0.112, 0.152, 0.172"); }
        rise_transition (delay_3x3) { values ("0.03, 0.07, 0.09", "0.035, 0.075, 0.095", "0.04, 0.08, 0.1"); }
        cell_fall (delay_3x3) { values ("0.062, 0.102, 0.122", "0.082, 0.122, 0.142", "0.102, 0.142, 0.162"); }
        fall_transition (delay_3x3) { values ("0.025, 0.06, 0.08", "0.03, 0.065, 0.085", "0.035, 0.07, 0.09"); }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.0036;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0034;
    }
  }
  cell (sg13g2_and2_1) {
    area : 9.072;
    cell_leakage_power : 135;
    leakage_power () {
      value : 135;
      when : "A&B";
    }
    pin (X) {
      direction : output;
      function : "(A*B)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) { values ("0.03, 0.05, 0.06", "0.05, 0.07, 0.08", "0.07, 0.09, 0.1"); }
        rise_transition (delay_3x3) { values ("0.015, 0.03, 0.04", "0.019, 0.034, 0.044", "0.023, 0.038, 0.048"); }
        cell_fall (delay_3x3) { values ("0.025, 0.045, 0.055", "0.035, 0.055, 0.065", "0.045, 0.065, 0.075"); }
        fall_transition (delay_3x3) { values ("0.012, 0.025, 0.032", "0.017, 0.03, 0.037", "0.022, 0.035, 0.042"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) { values ("0.045, 0.055, 0.065", "0.055, 0.065, 0.075", "0.065, 0.075, 0.085"); }
        rise_transition (delay_3x3) { values ("0.016, 0.029, 0.039", "0.018, 0.031, 0.041", "0.02, 0.033, 0.043"); }
        cell_fall (delay_3x3) { values ("0.038, 0.048, 0.058", "0.048, 0.058, 0.068", "0.058, 0.068, 0.078"); }
        fall_transition (delay_3x3) { values ("0.013, 0.024, 0.031", "0.015, 0.026, 0.033", "0.017, 0.028, 0.035"); }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.003;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0028;
    }
  }
}
