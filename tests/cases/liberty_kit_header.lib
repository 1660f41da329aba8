/* A shipped-style header with one cell, for the header reader */
library (kit_header_case) {
  comment : "header case; braces { and semicolons ; inside quotes";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_max_transition : 2.5;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (case_typ) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  operating_conditions (case_slow) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  wire_load ("Zero") {
    area : 0.01;
    fanout_length (1, 0.01);
  }
  default_operating_conditions : case_typ;
  lu_table_template (KIT_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 2.5074");
    index_2 ("0.001, 0.3");
  }
  cell (case_inv_1) {
    area : 5.4432;
    pin (A) {
      direction : "input";
      capacitance : 0.003;
    }
  }
}
