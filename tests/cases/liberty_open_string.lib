library (liberty_open_string) {
  time_unit : "1ns";
  cell (open_string) {
    pin (X) {
      direction : output;
      function : "A;
      timing () {
        related_pin : "A";
      }
    }
  }
}
