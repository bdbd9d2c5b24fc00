/* A test case of ducat_dettog_1 at tt, 1.2 V and 27 C for the unit tests of the constraint deck, which read it in place of the characterised Liberty so that they do not depend on a characterisation run. Each T entry at the deck's grid point is the larger of the two stored states' smallest passing offsets, from a bisection to 0.5 ps of the trials of the dettog constraint deck on the schematic netlist that ducat.build writes, rounded up to 0.1 ps. Every other entry is 9.9 ns, beyond the deck's reach. */
library (constraints_dettog_typ) {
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
  cell (ducat_dettog_1) {
    ff (IQ, IQN) {
      clocked_on : "CLK";
      clocked_on_also : "!CLK";
      next_state : "(T^IQ)";
      clear : "!RESET_B";
    }
    pin (CLK) {
      direction : input;
      clock : true;
    }
    pin (T) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "9.9, 0.0259, 9.9", \
            "9.9, 9.9, 9.9", \
            "9.9, 9.9, 9.9" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "9.9, 0.0858, 9.9", \
            "9.9, 9.9, 9.9", \
            "9.9, 9.9, 9.9" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "9.9, 0.0385, 9.9", \
            "9.9, 9.9, 9.9", \
            "9.9, 9.9, 9.9" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "9.9, 0.0242, 9.9", \
            "9.9, 9.9, 9.9", \
            "9.9, 9.9, 9.9" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          values ( \
            "9.9, 0.0599, 9.9", \
            "9.9, 9.9, 9.9", \
            "9.9, 9.9, 9.9" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "9.9, 0.0935, 9.9", \
            "9.9, 9.9, 9.9", \
            "9.9, 9.9, 9.9" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          values ( \
            "9.9, 0.0776, 9.9", \
            "9.9, 9.9, 9.9", \
            "9.9, 9.9, 9.9" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "9.9, 0.0704, 9.9", \
            "9.9, 9.9, 9.9", \
            "9.9, 9.9, 9.9" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    pin (CO) {
      direction : output;
      function : "(T&IQ)";
    }
  }
}
