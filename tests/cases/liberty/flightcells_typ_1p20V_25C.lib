/* Test case: a Liberty of the flightcells cells in the form of our writer,
   with made-up figures, so that the readers can be tested without a
   characterisation. Tables are 3 by 3 round the stated point. */
library (flightcells_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (flightcells_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : flightcells_typ_1p20V_25C;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.174, 0.6408");
    index_2 ("0.001, 0.0234, 0.0648");
  }
  power_lut_template (energy_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.174, 0.6408");
    index_2 ("0.001, 0.0234, 0.0648");
  }
  cell (fc_inv_1) {
    area : 11.2896;
    cell_leakage_power : 45.4;
    leakage_power () {
      value : 52.1;
      when : "A";
    }
    leakage_power () {
      value : 38.7;
      when : "!A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00381;
    }
    pin (Z) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.02320, 0.03520, 0.04720", \
            "0.02920, 0.04120, 0.05320", \
            "0.03520, 0.04720, 0.05920" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.03230, 0.04930, 0.06630", \
            "0.03630, 0.05330, 0.07030", \
            "0.04030, 0.05730, 0.07430" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.01170, 0.02370, 0.03570", \
            "0.01770, 0.02970, 0.04170", \
            "0.02370, 0.03570, 0.04770" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.01780, 0.03480, 0.05180", \
            "0.02180, 0.03880, 0.05580", \
            "0.02580, 0.04280, 0.05980" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.00196, 0.00201, 0.00206", \
            "0.00226, 0.00231, 0.00236", \
            "0.00256, 0.00261, 0.00266" \
          );
        }
        fall_power (energy_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.00139, 0.00144, 0.00149", \
            "0.00169, 0.00174, 0.00179", \
            "0.00199, 0.00204, 0.00209" \
          );
        }
      }
    }
  }
  cell (fc_th22_1) {
    area : 36.6912;
    cell_leakage_power : 115.80;
    leakage_power () {
      value : 141.2;
      when : "A&B&Z";
    }
    leakage_power () {
      value : 96.3;
      when : "!A&!B&!Z";
    }
    leakage_power () {
      value : 120.8;
      when : "A&!B&Z";
    }
    leakage_power () {
      value : 110.5;
      when : "A&!B&!Z";
    }
    leakage_power () {
      value : 118.1;
      when : "!A&B&Z";
    }
    leakage_power () {
      value : 107.9;
      when : "!A&B&!Z";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00402;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00377;
    }
    statetable ("A B", "IQ") {
      table : "H H : - : H, L L : - : L, H L : - : N, L H : - : N";
    }
    pin (Z) {
      direction : output;
      function : "IQ";
      internal_node : "IQ";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "B";
        sdf_cond : "B";
        cell_rise (delay_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.09430, 0.10630, 0.11830", \
            "0.10030, 0.11230, 0.12430", \
            "0.10630, 0.11830, 0.13030" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.04610, 0.06310, 0.08010", \
            "0.05010, 0.06710, 0.08410", \
            "0.05410, 0.07110, 0.08810" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B";
        sdf_cond : "!B";
        cell_fall (delay_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.07740, 0.08940, 0.10140", \
            "0.08340, 0.09540, 0.10740", \
            "0.08940, 0.10140, 0.11340" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.02490, 0.04190, 0.05890", \
            "0.02890, 0.04590, 0.06290", \
            "0.03290, 0.04990, 0.06690" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A";
        sdf_cond : "A";
        cell_rise (delay_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.10070, 0.11270, 0.12470", \
            "0.10670, 0.11870, 0.13070", \
            "0.11270, 0.12470, 0.13670" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.04730, 0.06430, 0.08130", \
            "0.05130, 0.06830, 0.08530", \
            "0.05530, 0.07230, 0.08930" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A";
        sdf_cond : "!A";
        cell_fall (delay_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.08310, 0.09510, 0.10710", \
            "0.08910, 0.10110, 0.11310", \
            "0.09510, 0.10710, 0.11910" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.02620, 0.04320, 0.06020", \
            "0.03020, 0.04720, 0.06420", \
            "0.03420, 0.05120, 0.06820" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B";
        rise_power (energy_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.00527, 0.00532, 0.00537", \
            "0.00557, 0.00562, 0.00567", \
            "0.00587, 0.00592, 0.00597" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B";
        fall_power (energy_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.00383, 0.00388, 0.00393", \
            "0.00413, 0.00418, 0.00423", \
            "0.00443, 0.00448, 0.00453" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A";
        rise_power (energy_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.00542, 0.00547, 0.00552", \
            "0.00572, 0.00577, 0.00582", \
            "0.00602, 0.00607, 0.00612" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A";
        fall_power (energy_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.00396, 0.00401, 0.00406", \
            "0.00426, 0.00431, 0.00436", \
            "0.00456, 0.00461, 0.00466" \
          );
        }
      }
    }
  }
  cell (fcs_th22_1) {
    area : 31.0464;
    cell_leakage_power : 79.08;
    leakage_power () {
      value : 88.4;
      when : "A&B&Z";
    }
    leakage_power () {
      value : 70.2;
      when : "!A&!B&!Z";
    }
    leakage_power () {
      value : 81.6;
      when : "A&!B&Z";
    }
    leakage_power () {
      value : 77.3;
      when : "A&!B&!Z";
    }
    leakage_power () {
      value : 80.9;
      when : "!A&B&Z";
    }
    leakage_power () {
      value : 76.1;
      when : "!A&B&!Z";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00295;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00288;
    }
    statetable ("A B", "IQ") {
      table : "H H : - : H, L L : - : L, H L : - : N, L H : - : N";
    }
    pin (Z) {
      direction : output;
      function : "IQ";
      internal_node : "IQ";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "B";
        sdf_cond : "B";
        cell_rise (delay_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.06660, 0.07860, 0.09060", \
            "0.07260, 0.08460, 0.09660", \
            "0.07860, 0.09060, 0.10260" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.04020, 0.05720, 0.07420", \
            "0.04420, 0.06120, 0.07820", \
            "0.04820, 0.06520, 0.08220" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B";
        sdf_cond : "!B";
        cell_fall (delay_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.05910, 0.07110, 0.08310", \
            "0.06510, 0.07710, 0.08910", \
            "0.07110, 0.08310, 0.09510" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.02230, 0.03930, 0.05630", \
            "0.02630, 0.04330, 0.06030", \
            "0.03030, 0.04730, 0.06430" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A";
        sdf_cond : "A";
        cell_rise (delay_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.06890, 0.08090, 0.09290", \
            "0.07490, 0.08690, 0.09890", \
            "0.08090, 0.09290, 0.10490" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.04170, 0.05870, 0.07570", \
            "0.04570, 0.06270, 0.07970", \
            "0.04970, 0.06670, 0.08370" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A";
        sdf_cond : "!A";
        cell_fall (delay_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.06180, 0.07380, 0.08580", \
            "0.06780, 0.07980, 0.09180", \
            "0.07380, 0.08580, 0.09780" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.02310, 0.04010, 0.05710", \
            "0.02710, 0.04410, 0.06110", \
            "0.03110, 0.04810, 0.06510" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B";
        rise_power (energy_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.00356, 0.00361, 0.00366", \
            "0.00386, 0.00391, 0.00396", \
            "0.00416, 0.00421, 0.00426" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B";
        fall_power (energy_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.00287, 0.00292, 0.00297", \
            "0.00317, 0.00322, 0.00327", \
            "0.00347, 0.00352, 0.00357" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A";
        rise_power (energy_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.00369, 0.00374, 0.00379", \
            "0.00399, 0.00404, 0.00409", \
            "0.00429, 0.00434, 0.00439" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A";
        fall_power (energy_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.00302, 0.00307, 0.00312", \
            "0.00332, 0.00337, 0.00342", \
            "0.00362, 0.00367, 0.00372" \
          );
        }
      }
    }
  }
  cell (fcs_th23_1) {
    area : 45.1584;
    cell_leakage_power : 119.20;
    leakage_power () {
      value : 118.2;
      when : "!A&!B&!C";
    }
    leakage_power () {
      value : 143.6;
      when : "!A&!B&C&!Z";
    }
    leakage_power () {
      value : 124.9;
      when : "!A&!B&C&Z";
    }
    leakage_power () {
      value : 130.7;
      when : "!A&B&!C&!Z";
    }
    leakage_power () {
      value : 121.4;
      when : "!A&B&!C&Z";
    }
    leakage_power () {
      value : 112.8;
      when : "!A&B&C";
    }
    leakage_power () {
      value : 139.1;
      when : "A&!B&!C&!Z";
    }
    leakage_power () {
      value : 114.0;
      when : "A&!B&!C&Z";
    }
    leakage_power () {
      value : 102.7;
      when : "A&!B&C";
    }
    leakage_power () {
      value : 108.5;
      when : "A&B&!C";
    }
    leakage_power () {
      value : 95.3;
      when : "A&B&C";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00412;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00398;
    }
    pin (C) {
      direction : input;
      capacitance : 0.00389;
    }
    statetable ("A B C", "IQ") {
      table : "L L L : - : L, L L H : - : N, L H L : - : N, L H H : - : H, H L L : - : N, H L H : - : H, H H L : - : H, H H H : - : H";
    }
    pin (Z) {
      direction : output;
      function : "IQ";
      internal_node : "IQ";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B&C";
        sdf_cond : "!B&C";
        cell_rise (delay_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.09120, 0.10320, 0.11520", \
            "0.09720, 0.10920, 0.12120", \
            "0.10320, 0.11520, 0.12720" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.04150, 0.05850, 0.07550", \
            "0.04550, 0.06250, 0.07950", \
            "0.04950, 0.06650, 0.08350" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B&!C";
        sdf_cond : "!B&!C";
        cell_fall (delay_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.08430, 0.09630, 0.10830", \
            "0.09030, 0.10230, 0.11430", \
            "0.09630, 0.10830, 0.12030" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.02360, 0.04060, 0.05760", \
            "0.02760, 0.04460, 0.06160", \
            "0.03160, 0.04860, 0.06560" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A&!C";
        sdf_cond : "A&!C";
        cell_rise (delay_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.09350, 0.10550, 0.11750", \
            "0.09950, 0.11150, 0.12350", \
            "0.10550, 0.11750, 0.12950" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.04230, 0.05930, 0.07630", \
            "0.04630, 0.06330, 0.08030", \
            "0.05030, 0.06730, 0.08430" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A&!C";
        sdf_cond : "!A&!C";
        cell_fall (delay_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.08660, 0.09860, 0.11060", \
            "0.09260, 0.10460, 0.11660", \
            "0.09860, 0.11060, 0.12260" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.02440, 0.04140, 0.05840", \
            "0.02840, 0.04540, 0.06240", \
            "0.03240, 0.04940, 0.06640" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A&!B";
        sdf_cond : "A&!B";
        cell_rise (delay_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.09580, 0.10780, 0.11980", \
            "0.10180, 0.11380, 0.12580", \
            "0.10780, 0.11980, 0.13180" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.04310, 0.06010, 0.07710", \
            "0.04710, 0.06410, 0.08110", \
            "0.05110, 0.06810, 0.08510" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A&!B";
        sdf_cond : "!A&!B";
        cell_fall (delay_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.08890, 0.10090, 0.11290", \
            "0.09490, 0.10690, 0.11890", \
            "0.10090, 0.11290, 0.12490" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.02520, 0.04220, 0.05920", \
            "0.02920, 0.04620, 0.06320", \
            "0.03320, 0.05020, 0.06720" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B&C";
        rise_power (energy_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.00462, 0.00467, 0.00472", \
            "0.00492, 0.00497, 0.00502", \
            "0.00522, 0.00527, 0.00532" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B&!C";
        fall_power (energy_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.00371, 0.00376, 0.00381", \
            "0.00401, 0.00406, 0.00411", \
            "0.00431, 0.00436, 0.00441" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A&!C";
        rise_power (energy_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.00473, 0.00478, 0.00483", \
            "0.00503, 0.00508, 0.00513", \
            "0.00533, 0.00538, 0.00543" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A&!C";
        fall_power (energy_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.00382, 0.00387, 0.00392", \
            "0.00412, 0.00417, 0.00422", \
            "0.00442, 0.00447, 0.00452" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        when : "A&!B";
        rise_power (energy_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.00484, 0.00489, 0.00494", \
            "0.00514, 0.00519, 0.00524", \
            "0.00544, 0.00549, 0.00554" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        when : "!A&!B";
        fall_power (energy_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.00393, 0.00398, 0.00403", \
            "0.00423, 0.00428, 0.00433", \
            "0.00453, 0.00458, 0.00463" \
          );
        }
      }
    }
  }
  cell (fcs_th34w2_1) {
    area : 62.0928;
    cell_leakage_power : 191.81;
    leakage_power () {
      value : 180.0;
      when : "!A&!B&!C&!D";
    }
    leakage_power () {
      value : 214.4;
      when : "!A&!B&!C&D&!Z";
    }
    leakage_power () {
      value : 248.8;
      when : "!A&!B&!C&D&Z";
    }
    leakage_power () {
      value : 202.9;
      when : "!A&!B&C&!D&!Z";
    }
    leakage_power () {
      value : 237.3;
      when : "!A&!B&C&!D&Z";
    }
    leakage_power () {
      value : 191.4;
      when : "!A&!B&C&D&!Z";
    }
    leakage_power () {
      value : 225.8;
      when : "!A&!B&C&D&Z";
    }
    leakage_power () {
      value : 179.9;
      when : "!A&B&!C&!D&!Z";
    }
    leakage_power () {
      value : 214.3;
      when : "!A&B&!C&!D&Z";
    }
    leakage_power () {
      value : 168.4;
      when : "!A&B&!C&D&!Z";
    }
    leakage_power () {
      value : 202.8;
      when : "!A&B&!C&D&Z";
    }
    leakage_power () {
      value : 156.9;
      when : "!A&B&C&!D&!Z";
    }
    leakage_power () {
      value : 191.3;
      when : "!A&B&C&!D&Z";
    }
    leakage_power () {
      value : 225.7;
      when : "!A&B&C&D";
    }
    leakage_power () {
      value : 179.8;
      when : "A&!B&!C&!D&!Z";
    }
    leakage_power () {
      value : 214.2;
      when : "A&!B&!C&!D&Z";
    }
    leakage_power () {
      value : 168.3;
      when : "A&!B&!C&D";
    }
    leakage_power () {
      value : 202.7;
      when : "A&!B&C&!D";
    }
    leakage_power () {
      value : 156.8;
      when : "A&!B&C&D";
    }
    leakage_power () {
      value : 191.2;
      when : "A&B&!C&!D";
    }
    leakage_power () {
      value : 145.3;
      when : "A&B&!C&D";
    }
    leakage_power () {
      value : 179.7;
      when : "A&B&C&!D";
    }
    leakage_power () {
      value : 133.8;
      when : "A&B&C&D";
    }
    pin (A) {
      direction : input;
      capacitance : 0.01023;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00936;
    }
    pin (C) {
      direction : input;
      capacitance : 0.00754;
    }
    pin (D) {
      direction : input;
      capacitance : 0.00784;
    }
    statetable ("A B C D", "IQ") {
      table : "L L L L : - : L, L L L H : - : N, L L H L : - : N, L L H H : - : N, L H L L : - : N, L H L H : - : N, L H H L : - : N, L H H H : - : H, H L L L : - : N, H L L H : - : H, H L H L : - : H, H L H H : - : H, H H L L : - : H, H H L H : - : H, H H H L : - : H, H H H H : - : H";
    }
    pin (Z) {
      direction : output;
      function : "IQ";
      internal_node : "IQ";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B&C&!D";
        sdf_cond : "!B&C&!D";
        cell_rise (delay_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.10340, 0.11540, 0.12740", \
            "0.10940, 0.12140, 0.13340", \
            "0.11540, 0.12740, 0.13940" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.04520, 0.06220, 0.07920", \
            "0.04920, 0.06620, 0.08320", \
            "0.05320, 0.07020, 0.08720" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B&!C&!D";
        sdf_cond : "!B&!C&!D";
        cell_fall (delay_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.11210, 0.12410, 0.13610", \
            "0.11810, 0.13010, 0.14210", \
            "0.12410, 0.13610, 0.14810" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.03180, 0.04880, 0.06580", \
            "0.03580, 0.05280, 0.06980", \
            "0.03980, 0.05680, 0.07380" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A&C&D";
        sdf_cond : "!A&C&D";
        cell_rise (delay_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.10610, 0.11810, 0.13010", \
            "0.11210, 0.12410, 0.13610", \
            "0.11810, 0.13010, 0.14210" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.04610, 0.06310, 0.08010", \
            "0.05010, 0.06710, 0.08410", \
            "0.05410, 0.07110, 0.08810" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A&!C&!D";
        sdf_cond : "!A&!C&!D";
        cell_fall (delay_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.11480, 0.12680, 0.13880", \
            "0.12080, 0.13280, 0.14480", \
            "0.12680, 0.13880, 0.15080" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.03270, 0.04970, 0.06670", \
            "0.03670, 0.05370, 0.07070", \
            "0.04070, 0.05770, 0.07470" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A&B&D";
        sdf_cond : "!A&B&D";
        cell_rise (delay_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.10880, 0.12080, 0.13280", \
            "0.11480, 0.12680, 0.13880", \
            "0.12080, 0.13280, 0.14480" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.04700, 0.06400, 0.08100", \
            "0.05100, 0.06800, 0.08500", \
            "0.05500, 0.07200, 0.08900" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A&!B&!D";
        sdf_cond : "!A&!B&!D";
        cell_fall (delay_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.11750, 0.12950, 0.14150", \
            "0.12350, 0.13550, 0.14750", \
            "0.12950, 0.14150, 0.15350" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.03360, 0.05060, 0.06760", \
            "0.03760, 0.05460, 0.07160", \
            "0.04160, 0.05860, 0.07560" \
          );
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A&B&C";
        sdf_cond : "!A&B&C";
        cell_rise (delay_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.11150, 0.12350, 0.13550", \
            "0.11750, 0.12950, 0.14150", \
            "0.12350, 0.13550, 0.14750" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.04790, 0.06490, 0.08190", \
            "0.05190, 0.06890, 0.08590", \
            "0.05590, 0.07290, 0.08990" \
          );
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A&!B&!C";
        sdf_cond : "!A&!B&!C";
        cell_fall (delay_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.12020, 0.13220, 0.14420", \
            "0.12620, 0.13820, 0.15020", \
            "0.13220, 0.14420, 0.15620" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.03450, 0.05150, 0.06850", \
            "0.03850, 0.05550, 0.07250", \
            "0.04250, 0.05950, 0.07650" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B&C&!D";
        rise_power (energy_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.00618, 0.00623, 0.00628", \
            "0.00648, 0.00653, 0.00658", \
            "0.00678, 0.00683, 0.00688" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B&!C&!D";
        fall_power (energy_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.00503, 0.00508, 0.00513", \
            "0.00533, 0.00538, 0.00543", \
            "0.00563, 0.00568, 0.00573" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A&C&D";
        rise_power (energy_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.00631, 0.00636, 0.00641", \
            "0.00661, 0.00666, 0.00671", \
            "0.00691, 0.00696, 0.00701" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A&!C&!D";
        fall_power (energy_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.00516, 0.00521, 0.00526", \
            "0.00546, 0.00551, 0.00556", \
            "0.00576, 0.00581, 0.00586" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        when : "!A&B&D";
        rise_power (energy_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.00644, 0.00649, 0.00654", \
            "0.00674, 0.00679, 0.00684", \
            "0.00704, 0.00709, 0.00714" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        when : "!A&!B&!D";
        fall_power (energy_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.00529, 0.00534, 0.00539", \
            "0.00559, 0.00564, 0.00569", \
            "0.00589, 0.00594, 0.00599" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        when : "!A&B&C";
        rise_power (energy_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.00657, 0.00662, 0.00667", \
            "0.00687, 0.00692, 0.00697", \
            "0.00717, 0.00722, 0.00727" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        when : "!A&!B&!C";
        fall_power (energy_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.00542, 0.00547, 0.00552", \
            "0.00572, 0.00577, 0.00582", \
            "0.00602, 0.00607, 0.00612" \
          );
        }
      }
    }
  }
  cell (fc_tap_1) {
    area : 2.8224;
  }
  cell (fc_fill_1) {
    area : 2.8224;
  }
  cell (fc_fill_2) {
    area : 5.6448;
  }
  cell (fc_fill_4) {
    area : 11.2896;
  }
}
