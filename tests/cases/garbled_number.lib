library (garbled_number) {
  time_unit : "1ns";
  lu_table_template (delay_2) {
    variable_1 : input_net_transition;
    index_1 ("0.1, 0.2");
  }
  cell (word_in_table) {
    pin (X) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_2) { values ("0.1, fast"); }
      }
    }
  }
}
