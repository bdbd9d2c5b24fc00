/* a case written for the unit tests, each table scaled from its value at the stated point: ducat_dettog_1 at the typical corner, both edges, with clear and the checks of both edges */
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
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174");
    index_2 ("0.001, 0.0234, 0.0366");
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
  cell (ducat_dettog_1) {
    area : 65.3184;
    cell_leakage_power : 600;
    leakage_power () {
      value : 580;
      when : "!CLK&!T&!RESET_B&!Q&!CO";
    }
    leakage_power () {
      value : 620;
      when : "CLK&T&RESET_B&Q&CO";
    }
    ff (IQ, IQN) { clocked_on : "CLK"; clocked_on_also : "!CLK"; next_state : "T^IQ"; clear : "!RESET_B"; }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0022;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_3) { values ("0.15, 0.86, 4.18"); }
        fall_constraint (pulse_3) { values ("0.16, 0.87, 4.19"); }
      }
      internal_power () {
        rise_power (input_energy_3) { values ("0.0301, 0.0299, 0.0343"); }
        fall_power (input_energy_3) { values ("0.0219, 0.0217, 0.0261"); }
      }
    }
    pin (T) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.0017;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) { values ("0.0652, 0.0552, 0.0452", "0.1652, 0.1552, 0.1452", "0.3652, 0.3552, 0.3452"); }
        fall_constraint (constraint_3x3) { values ("0.0583, 0.0483, 0.0383", "0.1583, 0.1483, 0.1383", "0.3583, 0.3483, 0.3383"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) { values ("-0.0224, -0.0324, -0.0424", "0.0776, 0.0676, 0.0576", "0.2776, 0.2676, 0.2576"); }
        fall_constraint (constraint_3x3) { values ("-0.0135, -0.0235, -0.0335", "0.0865, 0.0765, 0.0665", "0.2865, 0.2765, 0.2665"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) { values ("0.0756, 0.0656, 0.0556", "0.1756, 0.1656, 0.1556", "0.3756, 0.3656, 0.3556"); }
        fall_constraint (constraint_3x3) { values ("0.0877, 0.0777, 0.0677", "0.1877, 0.1777, 0.1677", "0.3877, 0.3777, 0.3677"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) { values ("-0.0148, -0.0248, -0.0348", "0.0852, 0.0752, 0.0652", "0.2852, 0.2752, 0.2652"); }
        fall_constraint (constraint_3x3) { values ("-0.0359, -0.0459, -0.0559", "0.0641, 0.0541, 0.0441", "0.2641, 0.2541, 0.2441"); }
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
        cell_rise (delay_3x3) { values ("0.12, 0.16, 0.18", "0.15, 0.2, 0.22", "0.18, 0.24, 0.26"); }
        rise_transition (delay_3x3) { values ("0.024, 0.032, 0.036", "0.03, 0.04, 0.044", "0.036, 0.048, 0.052"); }
        cell_fall (delay_3x3) { values ("0.126, 0.168, 0.189", "0.1575, 0.21, 0.231", "0.189, 0.252, 0.273"); }
        fall_transition (delay_3x3) { values ("0.021, 0.028, 0.0315", "0.02625, 0.035, 0.0385", "0.0315, 0.042, 0.0455"); }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (delay_3x3) { values ("0.132, 0.176, 0.198", "0.165, 0.22, 0.242", "0.198, 0.264, 0.286"); }
        rise_transition (delay_3x3) { values ("0.0252, 0.0336, 0.0378", "0.0315, 0.042, 0.0462", "0.0378, 0.0504, 0.0546"); }
        cell_fall (delay_3x3) { values ("0.138, 0.184, 0.207", "0.1725, 0.23, 0.253", "0.207, 0.276, 0.299"); }
        fall_transition (delay_3x3) { values ("0.0222, 0.0296, 0.0333", "0.02775, 0.037, 0.0407", "0.0333, 0.0444, 0.0481"); }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_3x3) { values ("0.18, 0.24, 0.27", "0.225, 0.3, 0.33", "0.27, 0.36, 0.39"); }
        fall_transition (delay_3x3) { values ("0.0216, 0.0288, 0.0324", "0.027, 0.036, 0.0396", "0.0324, 0.0432, 0.0468"); }
      }
    }
    pin (CO) {
      direction : output;
      function : "T&IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x3) { values ("0.15, 0.2, 0.225", "0.1875, 0.25, 0.275", "0.225, 0.3, 0.325"); }
        rise_transition (delay_3x3) { values ("0.027, 0.036, 0.0405", "0.03375, 0.045, 0.0495", "0.0405, 0.054, 0.0585"); }
        cell_fall (delay_3x3) { values ("0.156, 0.208, 0.234", "0.195, 0.26, 0.286", "0.234, 0.312, 0.338"); }
        fall_transition (delay_3x3) { values ("0.024, 0.032, 0.036", "0.03, 0.04, 0.044", "0.036, 0.048, 0.052"); }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (delay_3x3) { values ("0.162, 0.216, 0.243", "0.2025, 0.27, 0.297", "0.243, 0.324, 0.351"); }
        rise_transition (delay_3x3) { values ("0.0276, 0.0368, 0.0414", "0.0345, 0.046, 0.0506", "0.0414, 0.0552, 0.0598"); }
        cell_fall (delay_3x3) { values ("0.168, 0.224, 0.252", "0.21, 0.28, 0.308", "0.252, 0.336, 0.364"); }
        fall_transition (delay_3x3) { values ("0.0246, 0.0328, 0.0369", "0.03075, 0.041, 0.0451", "0.0369, 0.0492, 0.0533"); }
      }
      timing () {
        related_pin : "T";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) { values ("0.036, 0.048, 0.054", "0.045, 0.06, 0.066", "0.054, 0.072, 0.078"); }
        rise_transition (delay_3x3) { values ("0.018, 0.024, 0.027", "0.0225, 0.03, 0.033", "0.027, 0.036, 0.039"); }
        cell_fall (delay_3x3) { values ("0.033, 0.044, 0.0495", "0.04125, 0.055, 0.0605", "0.0495, 0.066, 0.0715"); }
        fall_transition (delay_3x3) { values ("0.0168, 0.0224, 0.0252", "0.021, 0.028, 0.0308", "0.0252, 0.0336, 0.0364"); }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_3x3) { values ("0.198, 0.264, 0.297", "0.2475, 0.33, 0.363", "0.297, 0.396, 0.429"); }
        fall_transition (delay_3x3) { values ("0.0234, 0.0312, 0.0351", "0.02925, 0.039, 0.0429", "0.0351, 0.0468, 0.0507"); }
      }
    }
  }
}
