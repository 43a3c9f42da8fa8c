/* hand-written library in the form that write_liberty gives, for the tests of the shipped comparison */
library (pisco_sg13g2_stdcell_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  voltage_unit : "1V";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  cell (sg13g2_nand2_1) {
    area : 7.2576;
    cell_leakage_power : 307.5;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    leakage_power () {
      when : "!A&!B";
      related_pg_pin : VDD;
      value : 110;
    }
    leakage_power () {
      when : "!A&B";
      related_pg_pin : VDD;
      value : 240;
    }
    leakage_power () {
      when : "A&!B";
      related_pg_pin : VDD;
      value : 280;
    }
    leakage_power () {
      when : "A&B";
      related_pg_pin : VDD;
      value : 600;
    }
    leakage_current () {
      when : "!A&!B";
      pg_current (VDD) {
        value : 9e-05;
      }
      pg_current (VSS) {
        value : -9.2e-05;
      }
      gate_leakage (A) {
        input_low_value : -1e-06;
      }
      gate_leakage (B) {
        input_low_value : -1e-06;
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.002;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!A|!B";
    }
  }
  cell (sg13g2_a21oi_1) {
    area : 9.072;
    cell_leakage_power : 146.375;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    leakage_power () {
      when : "!A1&!A2&!B1";
      related_pg_pin : VDD;
      value : 121;
    }
    leakage_power () {
      when : "!A1&!A2&B1";
      related_pg_pin : VDD;
      value : 120;
    }
    leakage_power () {
      when : "!A1&A2&!B1";
      related_pg_pin : VDD;
      value : 135;
    }
    leakage_power () {
      when : "!A1&A2&B1";
      related_pg_pin : VDD;
      value : 143;
    }
    leakage_power () {
      when : "A1&!A2&!B1";
      related_pg_pin : VDD;
      value : 165;
    }
    leakage_power () {
      when : "A1&!A2&B1";
      related_pg_pin : VDD;
      value : 140;
    }
    leakage_power () {
      when : "A1&A2&!B1";
      related_pg_pin : VDD;
      value : 160;
    }
    leakage_power () {
      when : "A1&A2&B1";
      related_pg_pin : VDD;
      value : 187;
    }
    pin (A1) {
      direction : input;
      capacitance : 0.002;
    }
    pin (A2) {
      direction : input;
      capacitance : 0.002;
    }
    pin (B1) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "(!A1&!B1)|(!A2&!B1)";
    }
  }
  cell (sg13g2_ebufn_2) {
    area : 18.144;
    cell_leakage_power : 190.5;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    leakage_power () {
      when : "!A&!TE_B";
      related_pg_pin : VDD;
      value : 245;
    }
    leakage_power () {
      when : "!A&TE_B";
      related_pg_pin : VDD;
      value : 156;
    }
    leakage_power () {
      when : "A&!TE_B";
      related_pg_pin : VDD;
      value : 204;
    }
    leakage_power () {
      when : "A&TE_B";
      related_pg_pin : VDD;
      value : 162;
    }
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (TE_B) {
      direction : input;
      capacitance : 0.004;
    }
    pin (Z) {
      direction : output;
      function : "A";
      three_state : "TE_B";
      capacitance : 0.003;
    }
  }
}
