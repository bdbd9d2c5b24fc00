/* Hand-written case for the driver's reading tests: values near those of ducat_det2r_1 at tt, 1.2 V and 27 C at the deck's two grid points, those of row 0 within a few ps of the independent deck's own bisection of an earlier version of the deck and those of row 1 taken from a characterisation of ducat_det2r_1 from clocked states, rounded to 0.1 ps; every other entry is 9.9 ns, beyond the deck's reach */
library (constraint_deck_typ) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1,pf);
  nom_process : 1;
  nom_temperature : 27;
  nom_voltage : 1.2;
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
  cell (ducat_det2r_1) {
    ff (IQ, IQN) {
      clocked_on : "CLK";
      clocked_on_also : "!CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_3) {
          values ( \
            "0.2305, 9.9, 9.9" \
          );
        }
        fall_constraint (pulse_3) {
          values ( \
            "0.2195, 9.9, 9.9" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "9.9, -0.1145, 9.9", \
            "0.2807, 9.9, 9.9", \
            "9.9, 9.9, 9.9" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "9.9, -0.0762, 9.9", \
            "0.217, 9.9, 9.9", \
            "9.9, 9.9, 9.9" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "9.9, 0.2393, 9.9", \
            "-0.0832, 9.9, 9.9", \
            "9.9, 9.9, 9.9" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "9.9, 0.0942, 9.9", \
            "-0.1459, 9.9, 9.9", \
            "9.9, 9.9, 9.9" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          values ( \
            "9.9, -0.0536, 9.9", \
            "0.2413, 9.9, 9.9", \
            "9.9, 9.9, 9.9" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "9.9, -0.1406, 9.9", \
            "0.2485, 9.9, 9.9", \
            "9.9, 9.9, 9.9" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          values ( \
            "9.9, 0.0787, 9.9", \
            "-0.1403, 9.9, 9.9", \
            "9.9, 9.9, 9.9" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "9.9, 0.253, 9.9", \
            "-0.0657, 9.9, 9.9", \
            "9.9, 9.9, 9.9" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "9.9, -0.1837, 9.9", \
            "0.1831, 9.9, 9.9", \
            "9.9, 9.9, 9.9" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "9.9, 0.3412, 9.9", \
            "0.0351, 9.9, 9.9", \
            "9.9, 9.9, 9.9" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : recovery_falling;
        rise_constraint (constraint_3x3) {
          values ( \
            "9.9, -0.2141, 9.9", \
            "0.1073, 9.9, 9.9", \
            "9.9, 9.9, 9.9" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_falling;
        rise_constraint (constraint_3x3) {
          values ( \
            "9.9, 0.2376, 9.9", \
            "-0.0554, 9.9, 9.9", \
            "9.9, 9.9, 9.9" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (pulse_3) {
          values ( \
            "0.148, 9.9, 9.9" \
          );
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
    }
  }
}
