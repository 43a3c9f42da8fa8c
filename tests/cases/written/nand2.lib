/* hand-written library of one cell with round values, for the tests of the written-Liberty check */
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
    cell_leakage_power : 201.36;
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
      value : 120;
    }
    leakage_power () {
      when : "!A&B";
      related_pg_pin : VDD;
      value : 276;
    }
    leakage_power () {
      when : "A&!B";
      related_pg_pin : VDD;
      value : 408;
    }
    leakage_power () {
      when : "A&B";
      related_pg_pin : VDD;
      value : 1.44;
    }
    leakage_current () {
      when : "!A&!B";
      pg_current (VDD) {
        value : 0.0001;
      }
      pg_current (VSS) {
        value : -7e-05;
      }
      gate_leakage (A) {
        input_low_value : -1e-05;
      }
      gate_leakage (B) {
        input_low_value : -2e-05;
      }
    }
    leakage_current () {
      when : "!A&B";
      pg_current (VDD) {
        value : 0.0002;
      }
      pg_current (VSS) {
        value : -0.000215;
      }
      gate_leakage (A) {
        input_low_value : -1.5e-05;
      }
      gate_leakage (B) {
        input_high_value : 3e-05;
      }
    }
    leakage_current () {
      when : "A&!B";
      pg_current (VDD) {
        value : 0.0003;
      }
      pg_current (VSS) {
        value : -0.000315;
      }
      gate_leakage (A) {
        input_high_value : 4e-05;
      }
      gate_leakage (B) {
        input_low_value : -2.5e-05;
      }
    }
    leakage_current () {
      when : "A&B";
      pg_current (VDD) {
        value : 5e-07;
      }
      pg_current (VSS) {
        value : -1.2e-06;
      }
      gate_leakage (A) {
        input_high_value : 4e-07;
      }
      gate_leakage (B) {
        input_high_value : 3e-07;
      }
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
      function : "!A|!B";
    }
  }
}
