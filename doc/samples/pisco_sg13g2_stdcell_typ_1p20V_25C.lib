/* written by bin/pisco flows/sg13g2.tcl (write_liberty -corner typ_1p20V_25C) */
library (pisco_sg13g2_stdcell_typ_1p20V_25C) {
  comment : "state-dependent leakage from PISCO contributor tables, pin capacitance from ngspice transients";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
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
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  operating_conditions (pisco_sg13g2_stdcell_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : pisco_sg13g2_stdcell_typ_1p20V_25C;
  cell (sg13g2_nor4_2) {
    area : 21.7728;
    cell_leakage_power : 191.269;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    leakage_power () {
      when : "!A&!B&!C&!D";
      related_pg_pin : VDD;
      value : 322.978;
    }
    leakage_power () {
      when : "!A&!B&!C&D";
      related_pg_pin : VDD;
      value : 285.105;
    }
    leakage_power () {
      when : "!A&!B&C&!D";
      related_pg_pin : VDD;
      value : 224.916;
    }
    leakage_power () {
      when : "!A&!B&C&D";
      related_pg_pin : VDD;
      value : 212.438;
    }
    leakage_power () {
      when : "!A&B&!C&!D";
      related_pg_pin : VDD;
      value : 181.088;
    }
    leakage_power () {
      when : "!A&B&!C&D";
      related_pg_pin : VDD;
      value : 179.185;
    }
    leakage_power () {
      when : "!A&B&C&!D";
      related_pg_pin : VDD;
      value : 168.742;
    }
    leakage_power () {
      when : "!A&B&C&D";
      related_pg_pin : VDD;
      value : 208.227;
    }
    leakage_power () {
      when : "A&!B&!C&!D";
      related_pg_pin : VDD;
      value : 138.229;
    }
    leakage_power () {
      when : "A&!B&!C&D";
      related_pg_pin : VDD;
      value : 143.727;
    }
    leakage_power () {
      when : "A&!B&C&!D";
      related_pg_pin : VDD;
      value : 136.614;
    }
    leakage_power () {
      when : "A&!B&C&D";
      related_pg_pin : VDD;
      value : 185.372;
    }
    leakage_power () {
      when : "A&B&!C&!D";
      related_pg_pin : VDD;
      value : 126.77;
    }
    leakage_power () {
      when : "A&B&!C&D";
      related_pg_pin : VDD;
      value : 170.618;
    }
    leakage_power () {
      when : "A&B&C&!D";
      related_pg_pin : VDD;
      value : 165.324;
    }
    leakage_power () {
      when : "A&B&C&D";
      related_pg_pin : VDD;
      value : 210.979;
    }
    leakage_current () {
      when : "!A&!B&!C&!D";
      pg_current (VDD) {
        value : 0.000269148;
      }
      pg_current (VSS) {
        value : -0.000123402;
      }
      gate_leakage (A) {
        input_low_value : -3.64366e-05;
      }
      gate_leakage (B) {
        input_low_value : -3.64366e-05;
      }
      gate_leakage (C) {
        input_low_value : -3.64366e-05;
      }
      gate_leakage (D) {
        input_low_value : -3.64366e-05;
      }
    }
    leakage_current () {
      when : "!A&!B&!C&D";
      pg_current (VDD) {
        value : 0.000194646;
      }
      pg_current (VSS) {
        value : -0.000133098;
      }
      gate_leakage (A) {
        input_low_value : -3.48297e-05;
      }
      gate_leakage (B) {
        input_low_value : -3.48297e-05;
      }
      gate_leakage (C) {
        input_low_value : -3.48297e-05;
      }
      gate_leakage (D) {
        input_high_value : 4.29418e-05;
      }
    }
    leakage_current () {
      when : "!A&!B&C&!D";
      pg_current (VDD) {
        value : 0.000145087;
      }
      pg_current (VSS) {
        value : -0.000117606;
      }
      gate_leakage (A) {
        input_low_value : -3.48297e-05;
      }
      gate_leakage (B) {
        input_low_value : -3.48297e-05;
      }
      gate_leakage (C) {
        input_high_value : 4.23424e-05;
      }
      gate_leakage (D) {
        input_low_value : -1.64149e-07;
      }
    }
    leakage_current () {
      when : "!A&!B&C&D";
      pg_current (VDD) {
        value : 9.29957e-05;
      }
      pg_current (VSS) {
        value : -0.000107372;
      }
      gate_leakage (A) {
        input_low_value : -3.48297e-05;
      }
      gate_leakage (B) {
        input_low_value : -3.48297e-05;
      }
      gate_leakage (C) {
        input_high_value : 4.10536e-05;
      }
      gate_leakage (D) {
        input_high_value : 4.29824e-05;
      }
    }
    leakage_current () {
      when : "!A&B&!C&!D";
      pg_current (VDD) {
        value : 0.00010863;
      }
      pg_current (VSS) {
        value : -0.000115562;
      }
      gate_leakage (A) {
        input_low_value : -3.48297e-05;
      }
      gate_leakage (B) {
        input_high_value : 4.22763e-05;
      }
      gate_leakage (C) {
        input_low_value : -3.52008e-07;
      }
      gate_leakage (D) {
        input_low_value : -1.63345e-07;
      }
    }
    leakage_current () {
      when : "!A&B&!C&D";
      pg_current (VDD) {
        value : 6.51833e-05;
      }
      pg_current (VSS) {
        value : -8.86153e-05;
      }
      gate_leakage (A) {
        input_low_value : -3.48297e-05;
      }
      gate_leakage (B) {
        input_high_value : 4.11045e-05;
      }
      gate_leakage (C) {
        input_low_value : -2.58759e-05;
      }
      gate_leakage (D) {
        input_high_value : 4.30331e-05;
      }
    }
    leakage_current () {
      when : "!A&B&C&!D";
      pg_current (VDD) {
        value : 5.70865e-05;
      }
      pg_current (VSS) {
        value : -0.000105658;
      }
      gate_leakage (A) {
        input_low_value : -3.48297e-05;
      }
      gate_leakage (B) {
        input_high_value : 4.10503e-05;
      }
      gate_leakage (C) {
        input_high_value : 4.24812e-05;
      }
      gate_leakage (D) {
        input_low_value : -1.30718e-07;
      }
    }
    leakage_current () {
      when : "!A&B&C&D";
      pg_current (VDD) {
        value : 4.84068e-05;
      }
      pg_current (VSS) {
        value : -0.000138693;
      }
      gate_leakage (A) {
        input_low_value : -3.48297e-05;
      }
      gate_leakage (B) {
        input_high_value : 4.10282e-05;
      }
      gate_leakage (C) {
        input_high_value : 4.10871e-05;
      }
      gate_leakage (D) {
        input_high_value : 4.30007e-05;
      }
    }
    leakage_current () {
      when : "A&!B&!C&!D";
      pg_current (VDD) {
        value : 7.29497e-05;
      }
      pg_current (VSS) {
        value : -0.000114286;
      }
      gate_leakage (A) {
        input_high_value : 4.22409e-05;
      }
      gate_leakage (B) {
        input_low_value : -3.91086e-07;
      }
      gate_leakage (C) {
        input_low_value : -3.5093e-07;
      }
      gate_leakage (D) {
        input_low_value : -1.62832e-07;
      }
    }
    leakage_current () {
      when : "A&!B&!C&D";
      pg_current (VDD) {
        value : 3.55064e-05;
      }
      pg_current (VSS) {
        value : -8.44164e-05;
      }
      gate_leakage (A) {
        input_high_value : 4.11688e-05;
      }
      gate_leakage (B) {
        input_low_value : -1.76783e-05;
      }
      gate_leakage (C) {
        input_low_value : -1.76783e-05;
      }
      gate_leakage (D) {
        input_high_value : 4.30976e-05;
      }
    }
    leakage_current () {
      when : "A&!B&C&!D";
      pg_current (VDD) {
        value : 3.00776e-05;
      }
      pg_current (VSS) {
        value : -8.77441e-05;
      }
      gate_leakage (A) {
        input_high_value : 4.11032e-05;
      }
      gate_leakage (B) {
        input_low_value : -2.60071e-05;
      }
      gate_leakage (C) {
        input_high_value : 4.26639e-05;
      }
      gate_leakage (D) {
        input_low_value : -9.33799e-08;
      }
    }
    leakage_current () {
      when : "A&!B&C&D";
      pg_current (VDD) {
        value : 2.91358e-05;
      }
      pg_current (VSS) {
        value : -0.000127307;
      }
      gate_leakage (A) {
        input_high_value : 4.10921e-05;
      }
      gate_leakage (B) {
        input_low_value : -2.71698e-05;
      }
      gate_leakage (C) {
        input_high_value : 4.11995e-05;
      }
      gate_leakage (D) {
        input_high_value : 4.30493e-05;
      }
    }
    leakage_current () {
      when : "A&B&!C&!D";
      pg_current (VDD) {
        value : 2.21787e-05;
      }
      pg_current (VSS) {
        value : -0.000105229;
      }
      gate_leakage (A) {
        input_high_value : 4.10496e-05;
      }
      gate_leakage (B) {
        input_high_value : 4.2413e-05;
      }
      gate_leakage (C) {
        input_low_value : -2.82621e-07;
      }
      gate_leakage (D) {
        input_low_value : -1.30219e-07;
      }
    }
    leakage_current () {
      when : "A&B&!C&D";
      pg_current (VDD) {
        value : 1.68433e-05;
      }
      pg_current (VSS) {
        value : -0.000125385;
      }
      gate_leakage (A) {
        input_high_value : 4.10342e-05;
      }
      gate_leakage (B) {
        input_high_value : 4.11982e-05;
      }
      gate_leakage (C) {
        input_low_value : -1.67966e-05;
      }
      gate_leakage (D) {
        input_high_value : 4.31057e-05;
      }
    }
    leakage_current () {
      when : "A&B&C&!D";
      pg_current (VDD) {
        value : 1.31173e-05;
      }
      pg_current (VSS) {
        value : -0.000137653;
      }
      gate_leakage (A) {
        input_high_value : 4.10276e-05;
      }
      gate_leakage (B) {
        input_high_value : 4.10828e-05;
      }
      gate_leakage (C) {
        input_high_value : 4.25424e-05;
      }
      gate_leakage (D) {
        input_low_value : -1.17797e-07;
      }
    }
    leakage_current () {
      when : "A&B&C&D";
      pg_current (VDD) {
        value : 9.62419e-06;
      }
      pg_current (VSS) {
        value : -0.000175815;
      }
      gate_leakage (A) {
        input_high_value : 4.10225e-05;
      }
      gate_leakage (B) {
        input_high_value : 4.10484e-05;
      }
      gate_leakage (C) {
        input_high_value : 4.11089e-05;
      }
      gate_leakage (D) {
        input_high_value : 4.30118e-05;
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00528678;
      rise_capacitance : 0.00528692;
      fall_capacitance : 0.00528664;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00483863;
      rise_capacitance : 0.0049051;
      fall_capacitance : 0.00477216;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00447886;
      rise_capacitance : 0.00455057;
      fall_capacitance : 0.00440716;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0042727;
      rise_capacitance : 0.00429259;
      fall_capacitance : 0.00425281;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!A&!B&!C&!D";
    }
  }
  cell (sg13g2_buf_8) {
    area : 23.5872;
    cell_leakage_power : 661.426;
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
      value : 761.685;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 561.167;
    }
    leakage_current () {
      when : "!A";
      pg_current (VDD) {
        value : 0.000634737;
      }
      pg_current (VSS) {
        value : -0.000580321;
      }
      gate_leakage (A) {
        input_low_value : -5.44168e-05;
      }
    }
    leakage_current () {
      when : "A";
      pg_current (VDD) {
        value : 0.00040295;
      }
      pg_current (VSS) {
        value : -0.000467639;
      }
      gate_leakage (A) {
        input_high_value : 6.46884e-05;
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00970658;
      rise_capacitance : 0.00968767;
      fall_capacitance : 0.0097255;
    }
    pin (X) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "A";
    }
  }
}
