/* A hand-written fresh library of two cells on one 3 by 4 grid. The
   buf_8 tables take their indices from the template. */
library (ratios_fresh) {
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
            "0.010, 0.020, 0.040, 0.200", \
            "0.030, 0.040, 0.060, 0.250", \
            "0.300, 0.320, 0.400, 0.800" \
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
            "0.012, 0.022, 0.045, 0.210", \
            "0.035, 0.045, 0.065, 0.260", \
            "0.280, 0.300, 0.380, 0.780" \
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
            "0.015, 0.025, 0.050, 0.220", \
            "0.040, 0.050, 0.070, 0.270", \
            "0.310, 0.330, 0.410, 0.820" \
          );
        }
        cell_fall (delay_3x4) {
          values ( \
            "0.016, 0.026, 0.052, 0.230", \
            "0.042, 0.052, 0.072, 0.280", \
            "0.320, 0.340, 0.420, 0.840" \
          );
        }
      }
    }
  }
}
