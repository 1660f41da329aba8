/* Made-up library of the four fresh-tt cell functions for the mapping tests; the numbers are not measured */
library (mapping_small) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  lu_table_template (grid2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 1");
    index_2 ("0.001, 0.1");
  }
  cell (small_inv) {
    area : 2;
    pg_pin (VDD) { voltage_name : VDD; pg_type : primary_power; }
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
    pin (A) { direction : input; capacitance : 0.003; }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.1;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (grid2x2) { values ("0.01, 0.5", "0.1, 0.6"); }
        rise_transition (grid2x2) { values ("0.01, 0.8", "0.2, 0.9"); }
        cell_fall (grid2x2) { values ("0.01, 0.4", "0.1, 0.5"); }
        fall_transition (grid2x2) { values ("0.01, 0.7", "0.2, 0.8"); }
      }
    }
  }
  cell (small_nand2) {
    area : 3;
    pg_pin (VDD) { voltage_name : VDD; pg_type : primary_power; }
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
    pin (A) { direction : input; capacitance : 0.003; }
    pin (B) { direction : input; capacitance : 0.003; }
    pin (Y) {
      direction : output;
      function : "!(A*B)";
      max_capacitance : 0.1;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (grid2x2) { values ("0.02, 0.6", "0.1, 0.7"); }
        rise_transition (grid2x2) { values ("0.02, 0.9", "0.2, 1.0"); }
        cell_fall (grid2x2) { values ("0.02, 0.5", "0.1, 0.6"); }
        fall_transition (grid2x2) { values ("0.02, 0.8", "0.2, 0.9"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (grid2x2) { values ("0.02, 0.6", "0.1, 0.7"); }
        rise_transition (grid2x2) { values ("0.02, 0.9", "0.2, 1.0"); }
        cell_fall (grid2x2) { values ("0.02, 0.5", "0.1, 0.6"); }
        fall_transition (grid2x2) { values ("0.02, 0.8", "0.2, 0.9"); }
      }
    }
  }
  cell (small_nand3) {
    area : 4;
    pg_pin (VDD) { voltage_name : VDD; pg_type : primary_power; }
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
    pin (A) { direction : input; capacitance : 0.003; }
    pin (B) { direction : input; capacitance : 0.003; }
    pin (C) { direction : input; capacitance : 0.003; }
    pin (Y) {
      direction : output;
      function : "!(A*B*C)";
      max_capacitance : 0.1;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (grid2x2) { values ("0.03, 0.7", "0.1, 0.8"); }
        rise_transition (grid2x2) { values ("0.03, 1.0", "0.2, 1.1"); }
        cell_fall (grid2x2) { values ("0.03, 0.6", "0.1, 0.7"); }
        fall_transition (grid2x2) { values ("0.03, 0.9", "0.2, 1.0"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (grid2x2) { values ("0.03, 0.7", "0.1, 0.8"); }
        rise_transition (grid2x2) { values ("0.03, 1.0", "0.2, 1.1"); }
        cell_fall (grid2x2) { values ("0.03, 0.6", "0.1, 0.7"); }
        fall_transition (grid2x2) { values ("0.03, 0.9", "0.2, 1.0"); }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (grid2x2) { values ("0.03, 0.7", "0.1, 0.8"); }
        rise_transition (grid2x2) { values ("0.03, 1.0", "0.2, 1.1"); }
        cell_fall (grid2x2) { values ("0.03, 0.6", "0.1, 0.7"); }
        fall_transition (grid2x2) { values ("0.03, 0.9", "0.2, 1.0"); }
      }
    }
  }
  cell (small_buf) {
    area : 3;
    pg_pin (VDD) { voltage_name : VDD; pg_type : primary_power; }
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
    pin (A) { direction : input; capacitance : 0.003; }
    pin (X) {
      direction : output;
      function : "A";
      max_capacitance : 0.1;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (grid2x2) { values ("0.03, 0.3", "0.1, 0.4"); }
        rise_transition (grid2x2) { values ("0.01, 0.5", "0.2, 0.6"); }
        cell_fall (grid2x2) { values ("0.03, 0.3", "0.1, 0.4"); }
        fall_transition (grid2x2) { values ("0.01, 0.5", "0.2, 0.6"); }
      }
    }
  }
}
