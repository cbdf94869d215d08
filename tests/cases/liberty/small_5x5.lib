/* A small Liberty file written by hand for the checker's tests: one inverter with 5 x 5 tables,
   the smallest size the Swelk specification, section 2, allows. The checker must pass it. */
library (swelk_case_5x5) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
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
  default_max_transition : 1.263;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (case_typ) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : case_typ;
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.01, 0.03, 0.06, 0.1");
  }
  cell (case_inv) {
    area : 2.4192;
    cell_leakage_power : 50;
    pin (A) {
      direction : input;
      capacitance : 0.003;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.1;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          values ( \
            "0.02, 0.05, 0.10, 0.17, 0.27", \
            "0.04, 0.07, 0.12, 0.19, 0.29", \
            "0.08, 0.11, 0.16, 0.23, 0.33", \
            "0.12, 0.15, 0.20, 0.27, 0.37", \
            "0.18, 0.21, 0.26, 0.33, 0.43" \
          );
        }
      }
    }
  }
}
