library (char_faults) {
  cell (no_direction) {
    area : 7.2576;
    pin (Y) {
      direction : "output";
      function : "!(A*B)";
      max_capacitance : 0.3;
    }
    pin (A) {
      direction : "input";
    }
    pin (B) {
      capacitance : 0.002;
    }
  }
  cell (no_function) {
    area : 7.2576;
    pin (Y) {
      direction : "output";
      max_capacitance : 0.3;
    }
    pin (A) {
      direction : "input";
    }
  }
  cell (garbled_function) {
    area : 7.2576;
    pin (Y) {
      direction : "output";
      function : "!(A*B";
      max_capacitance : 0.3;
    }
    pin (A) {
      direction : "input";
    }
    pin (B) {
      direction : "input";
    }
  }
  cell (foreign_pin) {
    area : 7.2576;
    pin (Y) {
      direction : "output";
      function : "!(A*C)";
      max_capacitance : 0.3;
    }
    pin (A) {
      direction : "input";
    }
    pin (B) {
      direction : "input";
    }
  }
  cell (not_a_port) {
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
  cell (no_subcircuit) {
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
}
