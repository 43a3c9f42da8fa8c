library (small_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  lu_table_template (TIMING_DELAY_3x3ds1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.025, 0.25, 2.5");
    index_2 ("0.001, 0.01, 0.1");
  }
  cell (small_inv_1) {
    area : 5.4432;
    pin (A) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (Y) {
      direction : "output";
      function : "!(A)";
      rise_capacitance : 0.001;
      fall_capacitance : 0.002;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_3x3ds1) {
          index_1 ("0.025, 0.25, 2.5");
          index_2 ("0.002, 0.03, 0.4");
          values ( \
            "0.011, 0.052, 0.43", \
            "0.037, 0.098, 0.51", \
            "0.094, 0.29, 0.87" \
          );
        }
        cell_fall (TIMING_DELAY_3x3ds1) {
          index_1 ("0.025, 0.25, 2.5");
          index_2 ("0.003, 0.031, 0.401");
          values ( \
            "0.012, 0.047, 0.36", \
            "0.041, 0.091, 0.44", \
            "0.13, 0.31, 0.79" \
          );
        }
      }
    }
  }
}
