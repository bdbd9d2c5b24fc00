library (garbled_open) {
  time_unit : "1ns";
  cell (never_closed) {
    area : 1;
    pin (A) {
      direction : input;
  }
}
