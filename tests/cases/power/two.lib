library (pisco_sg13g2_stdcell_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  cell (sg13g2_nand2_1) {
    area : 7.2576;
    cell_leakage_power : 37.5;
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
      value : 10;
    }
    leakage_power () {
      when : "!A&B";
      related_pg_pin : VDD;
      value : 20;
    }
    leakage_power () {
      when : "A&!B";
      related_pg_pin : VDD;
      value : 40;
    }
    leakage_power () {
      when : "A&B";
      related_pg_pin : VDD;
      value : 80;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.003;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.003;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!B|!A";
    }
  }
  cell (sg13g2_inv_1) {
    area : 5.4432;
    cell_leakage_power : 6;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 5;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 7;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.003;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!A";
    }
  }
  cell (sg13g2_ebufn_2) {
    area : 18.144;
    cell_leakage_power : 250;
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
      value : 100;
    }
    leakage_power () {
      when : "!A&TE_B";
      related_pg_pin : VDD;
      value : 200;
    }
    leakage_power () {
      when : "A&!TE_B";
      related_pg_pin : VDD;
      value : 300;
    }
    leakage_power () {
      when : "A&TE_B";
      related_pg_pin : VDD;
      value : 400;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.003;
    }
    pin (TE_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.003;
    }
    pin (Z) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "A";
      three_state : "TE_B";
    }
  }
}
