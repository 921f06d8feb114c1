/* Test case: one inverter whose grid lacks the stated point (174 ps, 23.4 fF),
   in ps and fF, with the indices only in the template. */
library (between) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  current_unit : "1uA";
  leakage_power_unit : "1nW";
  time_unit : "1ps";
  voltage_unit : "1V";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("100, 300");
    index_2 ("10, 50");
  }
  lu_table_template (load_first) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("10, 50");
    index_2 ("100, 300");
  }
  cell (fc_inv_1) {
    area : 11.2896;
    leakage_power () {
      value : 0.25;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 3.5;
    }
    pin (Z) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("50, 90", "70, 130");
        }
        rise_transition (load_first) {
          values ("30, 40", "60, 80");
        }
        cell_fall (delay_2x2) {
          values ("40, 60", "45, 85");
        }
        fall_transition (delay_2x2) {
          values ("20, 50", "30, 70");
        }
      }
    }
  }
}
