/* hand-written library whose groups overlap, for the hand calculation of the read-back */
library (pisco_sg13g2_stdcell_typ_1p20V_25C) {
  current_unit : "1nA";
  leakage_power_unit : "1nW";
  nom_temperature : 25;
  nom_voltage : 1.2;
  cell (sg13g2_nand2_1) {
    leakage_power () {
      when : "A";
      value : 0.010;
    }
    leakage_power () {
      when : "!B";
      value : 0.025;
    }
    leakage_power () {
      when : "A&!B";
      value : 0.007;
    }
    leakage_power () {
      when : "B";
      value : 0.003;
    }
    leakage_current () {
      when : "A";
      pg_current (VDD) {
        value : 5;
      }
      pg_current (VSS) {
        value : -6;
      }
      gate_leakage (A) {
        input_high_value : 0.4;
      }
      gate_leakage (B) {
        input_low_value : -0.2;
        input_high_value : 0.9;
      }
    }
    leakage_current () {
      when : "!B";
      pg_current (VDD) {
        value : 1;
      }
      pg_current (VSS) {
        value : -1.5;
      }
      gate_leakage (A) {
        input_high_value : 0.1;
        input_low_value : -0.05;
      }
      gate_leakage (B) {
        input_low_value : -0.35;
      }
    }
    pin (B) {
      direction : input;
    }
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!A|!B";
    }
  }
}
