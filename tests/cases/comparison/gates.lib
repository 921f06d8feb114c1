/* Test case: two-input gates for the comparison, read at the stated point
   (174 ps, 23.4 fF). In and2_case B is the slower pin on a rising output and
   A on a falling one, and B has the larger energy per cycle. */
library (gates) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.174");
    index_2 ("0.001, 0.0234");
  }
  power_lut_template (energy_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.174");
    index_2 ("0.001, 0.0234");
  }
  cell (and2_case) {
    area : 9.072;
    leakage_power () {
      value : 100;
      when : "!A&!B";
    }
    leakage_power () {
      value : 120;
      when : "A&!B";
    }
    leakage_power () {
      value : 140;
      when : "!A&B";
    }
    leakage_power () {
      value : 180;
      when : "A&B";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0025;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0026;
    }
    pin (X) {
      direction : output;
      function : "(A*B)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("0.05, 0.1", "0.1, 0.19");
        }
        cell_fall (delay_2x2) {
          values ("0.05, 0.1", "0.1, 0.18");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("0.05, 0.1", "0.1, 0.2");
        }
        cell_fall (delay_2x2) {
          values ("0.05, 0.1", "0.1, 0.17");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_2x2) {
          values ("0.006, 0.006", "0.006, 0.0065");
        }
        fall_power (energy_2x2) {
          values ("0.005, 0.005", "0.005, 0.0055");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_2x2) {
          values ("0.006, 0.006", "0.006, 0.0078");
        }
        fall_power (energy_2x2) {
          values ("0.005, 0.005", "0.005, 0.006");
        }
      }
    }
  }
  cell (two_powers) {
    area : 9.072;
    leakage_power () {
      value : 100;
      when : "!A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0025;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("0.05, 0.1", "0.1, 0.15");
        }
        cell_fall (delay_2x2) {
          values ("0.05, 0.1", "0.1, 0.14");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "Y";
        rise_power (energy_2x2) {
          values ("0.004, 0.004", "0.004, 0.004");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!Y";
        fall_power (energy_2x2) {
          values ("0.003, 0.003", "0.003, 0.003");
        }
      }
    }
  }
  cell (no_leakage) {
    area : 5.4432;
    pin (A) {
      direction : input;
      capacitance : 0.0028;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("0.05, 0.1", "0.1, 0.15");
        }
        cell_fall (delay_2x2) {
          values ("0.05, 0.1", "0.1, 0.14");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_2x2) {
          values ("0.004, 0.004", "0.004, 0.004");
        }
        fall_power (energy_2x2) {
          values ("0.003, 0.003", "0.003, 0.003");
        }
      }
    }
  }
}
