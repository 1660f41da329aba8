/* A hand-written end of life library of two cells on one 3 by 4 grid. The
   buf_8 tables take their indices from the template. */
library (ratios_aged) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1,pf);
  lu_table_template (delay_3x4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1, 1");
    index_2 ("0.001, 0.01, 0.1, 1");
  }
  cell (sg13g2_inv_4) {
    area : 10.8864;
    pin (A) {
      direction : input;
      capacitance : 0.0127;
    }
    pin (Y) {
      direction : output;
      function : "!(A)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x4) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1, 1");
          values ( \
            "0.011, 0.0224, 0.0456, 0.232", \
            "0.0324, 0.0444, 0.0678, 0.2875", \
            "0.75, 0.416, 0.48, 0.84" \
          );
        }
        rise_transition (delay_3x4) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1, 1");
          values ( \
            "0.020, 0.030, 0.090, 0.700", \
            "0.050, 0.060, 0.110, 0.720", \
            "0.400, 0.410, 0.450, 0.900" \
          );
        }
        cell_fall (delay_3x4) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1, 1");
          values ( \
            "0.01272, 0.02354, 0.0486, 0.294", \
            "0.03675, 0.0477, 0.06955, 0.2834", \
            "0.196, 0.27, 0.3876, 0.8112" \
          );
        }
      }
    }
  }
  cell (sg13g2_buf_8) {
    area : 16.3296;
    pin (A) {
      direction : input;
    }
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_3x4) {
          values ( \
            "0.01425, 0.0275, 0.056, 0.2508", \
            "0.0404, 0.051, 0.0721, 0.2808", \
            "0.372, 0.4125, 0.533, 1.312" \
          );
        }
        cell_fall (delay_3x4) {
          values ( \
            "0.01632, 0.02678, 0.05408, 0.2415", \
            "0.04452, 0.05564, 0.07776, 0.3052", \
            "0.352, 0.3774, 0.4704, 0.9492" \
          );
        }
      }
    }
  }
}
