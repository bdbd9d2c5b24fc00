/* test cases for ducat.liberty, ducat.verilog and ducat.datasheet, written for the unit tests */
library (ducat_cases) {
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
  lu_table_template (delay_2x2_turned) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("0.001, 0.0234");
    index_2 ("0.0186, 0.0966");
  }

  /* two when conditions: the first is slower rising, the second slower falling */
  cell (case_worst) {
    area : 1;
    pin (A) { direction : input; capacitance : 0.002; }
    pin (B) { direction : input; capacitance : 0.002; }
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        when : "B";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) { values ("0.1, 0.2", "0.2, 0.3"); }
        cell_fall (delay_2x2) { values ("0.05, 0.08", "0.09, 0.1"); }
      }
      timing () {
        related_pin : "A";
        when : "!B";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) { values ("0.1, 0.15", "0.15, 0.2"); }
        cell_fall (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
      }
    }
  }

  /* an inverter whose fall table is missing */
  cell (case_missing) {
    area : 1;
    pin (A) { direction : input; capacitance : 0.002; }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) { values ("0.1, 0.2", "0.2, 0.3"); }
      }
    }
  }

  /* an inverter with its tables' variables turned round */
  cell (case_inverter) {
    area : 1;
    pin (A) { direction : input; capacitance : 0.002; }
    pin (Y) {
      direction : output;
      function : "A'";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x2_turned) { values ("0.1, 0.2", "0.3, 0.5"); }
        cell_fall (delay_2x2_turned) { values ("0.1, 0.2", "0.3, 0.4"); }
      }
    }
  }

  /* a three-state buffer with an enable arc and no disable arc */
  cell (case_no_disable) {
    area : 1;
    pin (A) { direction : input; capacitance : 0.002; }
    pin (OE) { direction : input; capacitance : 0.002; }
    pin (Z) {
      direction : output;
      function : "A";
      three_state : "!OE";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) { values ("0.1, 0.2", "0.2, 0.3"); }
        cell_fall (delay_2x2) { values ("0.1, 0.2", "0.2, 0.3"); }
      }
      timing () {
        related_pin : "OE";
        timing_type : three_state_enable;
        timing_sense : positive_unate;
        cell_rise (delay_2x2) { values ("0.1, 0.2", "0.2, 0.3"); }
        cell_fall (delay_2x2) { values ("0.1, 0.2", "0.2, 0.3"); }
      }
    }
  }

  /* a flip-flop, which the models do not carry yet */
  cell (case_flop) {
    area : 1;
    ff (IQ, IQN) { clocked_on : "CLK"; clocked_on_also : "!CLK"; next_state : "D"; }
    pin (CLK) { direction : input; capacitance : 0.002; }
    pin (D) { direction : input; capacitance : 0.002; }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_2x2) { values ("0.1, 0.2", "0.2, 0.3"); }
        cell_fall (delay_2x2) { values ("0.1, 0.2", "0.2, 0.3"); }
      }
    }
  }
}
