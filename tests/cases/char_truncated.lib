library (char_truncated) {
  cell (first_cell) {
    area : 7.2576;
    pin (Y) {
      direction : "output";
      function : "!A";
      max_capacitance : 0.3;
    }
    pin (A) {
      direction : "input";
    }
  }
  cell (cut_cell) {
    area : 7.2576;
    pin (Y) {
      direction : "output";
