/* Hand-written case for the reading tests of ducat.loaded_arcs: every output arc of ducat_det2r_1 at the bench's slew and its two loads, with round values near those of the cell at tt, 1.2 V and 27 C, except the preset of Q_N at 23.4 fF, 30 ps, small enough that 2 ps is the wider bound */
library (loaded_arcs_typ) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1,pf);
  lu_table_template (delay_1x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0966");
    index_2 ("0.0234, 0.108");
  }
  cell (ducat_det2r_1) {
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_1x2) {
          values ("0.4, 0.6");
        }
        cell_fall (delay_1x2) {
          values ("0.5, 0.7");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_rise (delay_1x2) {
          values ("0.55, 0.75");
        }
        cell_fall (delay_1x2) {
          values ("0.45, 0.65");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        cell_fall (delay_1x2) {
          values ("0.42, 0.62");
        }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_1x2) {
          values ("0.52, 0.72");
        }
        cell_fall (delay_1x2) {
          values ("0.43, 0.63");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_rise (delay_1x2) {
          values ("0.4, 0.6");
        }
        cell_fall (delay_1x2) {
          values ("0.56, 0.76");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : preset;
        cell_rise (delay_1x2) {
          values ("0.03, 0.6");
        }
      }
    }
  }
}
