/* hand-written library in the form of the kit's shipped files, for the tests of the shipped comparison */
library (sg13g2_stdcell_typ_1p20V_25C) {
  comment : "hand-written test case";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1nW";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (sg13g2_stdcell_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  lu_table_template (TIMING_DELAY_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1");
    index_2 ("0.001, 0.01");
  }
  cell (sg13g2_nand2_1) {
    area : 7.2576;
    cell_footprint : "nand2";
    cell_leakage_power : 0.3;
    leakage_power () {
      value : 0.1;
      when : "!A&!B";
    }
    leakage_power () {
      value : 0.2;
      when : "!A&B";
    }
    leakage_power () {
      value : 0.4;
      when : "A*!B";
    }
    leakage_power () {
      value : 0.5;
      when : "A*B";
    }
    pin (Y) {
      direction : "output";
      function : "!(A*B)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ( \
            "0.02, 0.08", \
            "0.04, 0.12" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.002;
    }
  }
  cell (sg13g2_a21oi_1) {
    area : 9.072;
    cell_footprint : "a21oi";
    cell_leakage_power : 0.14;
    leakage_power () {
      value : 0.11;
      when : "!A1&!A2&!B1&Y";
    }
    leakage_power () {
      value : 0.12;
      when : "!A1&!A2&B1&!Y";
    }
    leakage_power () {
      value : 0.13;
      when : "!A1&A2&B1&!Y";
    }
    leakage_power () {
      value : 0.14;
      when : "A1&!A2&B1&!Y";
    }
    leakage_power () {
      value : 0.16;
      when : "A1&A2&!B1&!Y";
    }
    leakage_power () {
      value : 0.17;
      when : "A1&A2&B1&!Y";
    }
    leakage_power () {
      value : 0.15;
      when : "A1*!A2*!B1+!A1*A2*!B1*Y";
    }
    pin (Y) {
      direction : "output";
      function : "!((A1*A2)+B1)";
    }
    pin (A1) {
      direction : "input";
    }
    pin (A2) {
      direction : "input";
    }
    pin (B1) {
      direction : "input";
    }
  }
  cell (sg13g2_ebufn_2) {
    area : 18.144;
    cell_footprint : "ebufn";
    cell_leakage_power : 0.18;
    leakage_power () {
      value : 0.135;
      when : "A&TE_B";
    }
    leakage_power () {
      value : 0.125;
      when : "!A&TE_B";
    }
    leakage_power () {
      value : 0.2125;
      when : "A&!TE_B&Z";
    }
    leakage_power () {
      value : 0.25;
      when : "!A&!TE_B";
    }
    pin (Z) {
      direction : "output";
      function : "A";
      three_state : "TE_B";
      timing () {
        related_pin : "TE_B";
        timing_type : three_state_disable;
      }
    }
    pin (A) {
      direction : "input";
    }
    pin (TE_B) {
      direction : "input";
    }
  }
}
