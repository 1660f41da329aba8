/* Small library for the cell reader: { and } inside a comment */
library (char_small) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.5");
    index_2 ("0.001, 0.3");
  }
  cell (small_nand2) {
    area : 7.2576;
    cell_footprint : "nand{2";
    pin (Y) {
      direction : "output";
      function : "!(A B)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) {
          values ( \
            "0.02, 0.8", \
            "0.05, 0.9" \
          );
        }
      }
    }
    pin (A, B) {
      direction : input;
      capacitance : 0.002;
    }
  }
  cell ("small_tristate") {
    area : 18.144 ;
    pin (Z) {
      direction : "output";
      function : "A";
      three_state : "!EN";
      max_capacitance : 0.6;
    }
    pin (A) {
      direction : "input";
    }
    pin (EN) {
      direction : "input";
    }
  }
}
