/* hand-written library of one three-state cell with round values, for the tests of the written-Liberty check */
library (pisco_sg13g2_stdcell_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1nA";
  leakage_power_unit : "1pW";
  voltage_unit : "1V";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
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
      value : 240;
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
    leakage_current () {
      when : "!A&!TE_B";
      pg_current (VDD) {
        value : 0.2;
      }
      pg_current (VSS) {
        value : -0.16;
      }
      gate_leakage (A) {
        input_low_value : -0.01;
      }
      gate_leakage (TE_B) {
        input_low_value : -0.03;
      }
    }
    leakage_current () {
      when : "!A&TE_B";
      pg_current (VDD) {
        value : 0.06;
      }
      pg_current (VSS) {
        value : -0.12;
      }
      gate_leakage (A) {
        input_low_value : -0.01;
      }
      gate_leakage (TE_B) {
        input_high_value : 0.02;
      }
    }
    leakage_current () {
      when : "A&!TE_B";
      pg_current (VDD) {
        value : 0.15;
      }
      pg_current (VSS) {
        value : -0.14;
      }
      gate_leakage (A) {
        input_high_value : 0.02;
      }
      gate_leakage (TE_B) {
        input_low_value : -0.03;
      }
    }
    leakage_current () {
      when : "A&TE_B";
      pg_current (VDD) {
        value : 0.09;
      }
      pg_current (VSS) {
        value : -0.095;
      }
      gate_leakage (A) {
        input_high_value : 0.02;
      }
      gate_leakage (TE_B) {
        input_high_value : 0.025;
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.002;
    }
    pin (TE_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.004;
    }
    pin (Z) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "A";
      three_state : "TE_B";
      capacitance : 0.003;
    }
  }
}
