library (liberty_missing_colon) {
  time_unit : "1ns";
  cell (no_colon) {
    area : 1;
    pin (A) {
      direction input;
    }
  }
}
