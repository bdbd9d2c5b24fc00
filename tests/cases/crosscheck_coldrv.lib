library (crosscheck_case) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1");
    index_2 ("0.001, 0.1");
  }
  power_lut_template (energy_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1");
    index_2 ("0.001, 0.1");
  }
  cell (ducat_coldrv_4) {
    area : 27.216;
    pin (A) {
      direction : input;
      capacitance : 0.0012;
    }
    pin (OE) {
      direction : input;
      capacitance : 0.0014;
    }
    pin (Z) {
      direction : output;
      function : "A";
      three_state : "!OE";
      capacitance : 0.0050;
      timing () {
        related_pin : "OE";
        timing_type : three_state_disable;
        when : "A";
        cell_rise (delay_2x2) {
          values ("0.080, 0.080", "0.100, 0.100");
        }
        cell_fall (delay_2x2) {
          values ("0.050, 0.050", "0.060, 0.060");
        }
      }
      timing () {
        related_pin : "OE";
        timing_type : three_state_disable;
        when : "!A";
        cell_rise (delay_2x2) {
          values ("0.070, 0.070", "0.090, 0.090");
        }
        cell_fall (delay_2x2) {
          values ("0.055, 0.055", "0.065, 0.065");
        }
      }
      internal_power () {
        related_pin : "OE";
        rise_power (energy_2x2) {
          values ("0.012, 0.013", "0.014, 0.015");
        }
        fall_power (energy_2x2) {
          values ("0.016, 0.017", "0.018, 0.019");
        }
      }
    }
  }
}
