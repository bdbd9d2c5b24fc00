library (garbled_string) {
  time_unit : "1ns";
  cell (cut_string) {
    area : 1;
    pin (X) {
      direction : output;
      function : "A;
    }
  }
}
