library (garbled_close) {
  time_unit : "1ns";
  cell (closed_twice) {
    area : 1;
  }
  }
}
