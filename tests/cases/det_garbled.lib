/* a DET flip-flop with a word in the table of its falling edge, written for the unit tests */
library (det_garbled) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_voltage : 1.2;
  nom_temperature : 27;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966");
    index_2 ("0.001, 0.0234");
  }
  cell (det_garbled) {
    area : 1;
    ff (IQ, IQN) { clocked_on : "CLK"; clocked_on_also : "!CLK"; next_state : "D"; }
    pin (CLK) { direction : input; clock : true; capacitance : 0.002; }
    pin (D) { direction : input; capacitance : 0.002; }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_2x2) { values ("0.1, 0.2", "0.2, 0.3"); }
        rise_transition (delay_2x2) { values ("0.03, 0.05", "0.04, 0.06"); }
        cell_fall (delay_2x2) { values ("0.1, 0.2", "0.2, 0.3"); }
        fall_transition (delay_2x2) { values ("0.03, 0.05", "0.04, 0.06"); }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (delay_2x2) { values ("0.1, 0.2", "0.2, 0.3"); }
        rise_transition (delay_2x2) { values ("0.03, 0.05", "0.04, 0.06"); }
        cell_fall (delay_2x2) { values ("0.1, 0.2", "0.2, fast"); }
        fall_transition (delay_2x2) { values ("0.03, 0.05", "0.04, 0.06"); }
      }
    }
  }
}
