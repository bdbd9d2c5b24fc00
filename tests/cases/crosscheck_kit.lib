library (kit_case) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294");
    index_2 ("0.001, 0.0936, 0.156");
  }
  cell (sg13g2_buf_4) {
    area : 14.5152;
    pin (A) {
      direction : input;
      capacitance : 0.0041;
    }
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ("0.05, 0.15, 0.2", "0.066, 0.166, 0.22", "0.12, 0.247, 0.3");
        }
        cell_fall (delay_3x3) {
          values ("0.045, 0.13, 0.17", "0.056, 0.146, 0.19", "0.1, 0.211, 0.26");
        }
      }
    }
  }
}
