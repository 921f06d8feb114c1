/* Test case: a Liberty of the flightcells cells in the form of our writer,
   with made-up figures, so that the readers can be tested without a
   characterisation. Tables are 3 by 3 round the stated point. */
library (flightcells_slow_1p08V_125C) {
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  operating_conditions (flightcells_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : flightcells_slow_1p08V_125C;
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
    cell_leakage_power : 912.0;
    leakage_power () {
      value : 1043.5;
      when : "A";
    }
    leakage_power () {
      value : 780.5;
      when : "!A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00366;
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
            "0.06230, 0.07430, 0.08630", \
            "0.06830, 0.08030, 0.09230", \
            "0.07430, 0.08630, 0.09830" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.08390, 0.10090, 0.11790", \
            "0.08790, 0.10490, 0.12190", \
            "0.09190, 0.10890, 0.12590" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.04010, 0.05210, 0.06410", \
            "0.04610, 0.05810, 0.07010", \
            "0.05210, 0.06410, 0.07610" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.05340, 0.07040, 0.08740", \
            "0.05740, 0.07440, 0.09140", \
            "0.06140, 0.07840, 0.09540" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.00153, 0.00158, 0.00163", \
            "0.00183, 0.00188, 0.00193", \
            "0.00213, 0.00218, 0.00223" \
          );
        }
        fall_power (energy_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.00107, 0.00112, 0.00117", \
            "0.00137, 0.00142, 0.00147", \
            "0.00167, 0.00172, 0.00177" \
          );
        }
      }
    }
  }
  cell (fc_th22_1) {
    area : 36.6912;
    cell_leakage_power : 2383.63;
    leakage_power () {
      value : 2920.4;
      when : "A&B&Z";
    }
    leakage_power () {
      value : 1987.6;
      when : "!A&!B&!Z";
    }
    leakage_power () {
      value : 2488.0;
      when : "A&!B&Z";
    }
    leakage_power () {
      value : 2263.9;
      when : "A&!B&!Z";
    }
    leakage_power () {
      value : 2431.7;
      when : "!A&B&Z";
    }
    leakage_power () {
      value : 2210.2;
      when : "!A&B&!Z";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00391;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00364;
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
            "0.20340, 0.21540, 0.22740", \
            "0.20940, 0.22140, 0.23340", \
            "0.21540, 0.22740, 0.23940" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.10920, 0.12620, 0.14320", \
            "0.11320, 0.13020, 0.14720", \
            "0.11720, 0.13420, 0.15120" \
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
            "0.16960, 0.18160, 0.19360", \
            "0.17560, 0.18760, 0.19960", \
            "0.18160, 0.19360, 0.20560" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.06870, 0.08570, 0.10270", \
            "0.07270, 0.08970, 0.10670", \
            "0.07670, 0.09370, 0.11070" \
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
            "0.21590, 0.22790, 0.23990", \
            "0.22190, 0.23390, 0.24590", \
            "0.22790, 0.23990, 0.25190" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.11180, 0.12880, 0.14580", \
            "0.11580, 0.13280, 0.14980", \
            "0.11980, 0.13680, 0.15380" \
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
            "0.18100, 0.19300, 0.20500", \
            "0.18700, 0.19900, 0.21100", \
            "0.19300, 0.20500, 0.21700" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.07110, 0.08810, 0.10510", \
            "0.07510, 0.09210, 0.10910", \
            "0.07910, 0.09610, 0.11310" \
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
            "0.00426, 0.00431, 0.00436", \
            "0.00456, 0.00461, 0.00466", \
            "0.00486, 0.00491, 0.00496" \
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
            "0.00309, 0.00314, 0.00319", \
            "0.00339, 0.00344, 0.00349", \
            "0.00369, 0.00374, 0.00379" \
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
            "0.00438, 0.00443, 0.00448", \
            "0.00468, 0.00473, 0.00478", \
            "0.00498, 0.00503, 0.00508" \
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
            "0.00317, 0.00322, 0.00327", \
            "0.00347, 0.00352, 0.00357", \
            "0.00377, 0.00382, 0.00387" \
          );
        }
      }
    }
  }
  cell (fcs_th22_1) {
    area : 31.0464;
    cell_leakage_power : 1633.80;
    leakage_power () {
      value : 1822.5;
      when : "A&B&Z";
    }
    leakage_power () {
      value : 1450.9;
      when : "!A&!B&!Z";
    }
    leakage_power () {
      value : 1688.2;
      when : "A&!B&Z";
    }
    leakage_power () {
      value : 1597.4;
      when : "A&!B&!Z";
    }
    leakage_power () {
      value : 1671.0;
      when : "!A&B&Z";
    }
    leakage_power () {
      value : 1572.8;
      when : "!A&B&!Z";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00284;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00279;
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
            "0.14820, 0.16020, 0.17220", \
            "0.15420, 0.16620, 0.17820", \
            "0.16020, 0.17220, 0.18420" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.09770, 0.11470, 0.13170", \
            "0.10170, 0.11870, 0.13570", \
            "0.10570, 0.12270, 0.13970" \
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
            "0.13340, 0.14540, 0.15740", \
            "0.13940, 0.15140, 0.16340", \
            "0.14540, 0.15740, 0.16940" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.06360, 0.08060, 0.09760", \
            "0.06760, 0.08460, 0.10160", \
            "0.07160, 0.08860, 0.10560" \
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
            "0.15280, 0.16480, 0.17680", \
            "0.15880, 0.17080, 0.18280", \
            "0.16480, 0.17680, 0.18880" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.10060, 0.11760, 0.13460", \
            "0.10460, 0.12160, 0.13860", \
            "0.10860, 0.12560, 0.14260" \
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
            "0.13870, 0.15070, 0.16270", \
            "0.14470, 0.15670, 0.16870", \
            "0.15070, 0.16270, 0.17470" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.06520, 0.08220, 0.09920", \
            "0.06920, 0.08620, 0.10320", \
            "0.07320, 0.09020, 0.10720" \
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
            "0.00285, 0.00290, 0.00295", \
            "0.00315, 0.00320, 0.00325", \
            "0.00345, 0.00350, 0.00355" \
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
            "0.00229, 0.00234, 0.00239", \
            "0.00259, 0.00264, 0.00269", \
            "0.00289, 0.00294, 0.00299" \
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
            "0.00296, 0.00301, 0.00306", \
            "0.00326, 0.00331, 0.00336", \
            "0.00356, 0.00361, 0.00366" \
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
            "0.00241, 0.00246, 0.00251", \
            "0.00271, 0.00276, 0.00281", \
            "0.00301, 0.00306, 0.00311" \
          );
        }
      }
    }
  }
  cell (fcs_th23_1) {
    area : 45.1584;
    cell_leakage_power : 2384.00;
    leakage_power () {
      value : 2364.0;
      when : "!A&!B&!C";
    }
    leakage_power () {
      value : 2872.0;
      when : "!A&!B&C&!Z";
    }
    leakage_power () {
      value : 2498.0;
      when : "!A&!B&C&Z";
    }
    leakage_power () {
      value : 2614.0;
      when : "!A&B&!C&!Z";
    }
    leakage_power () {
      value : 2428.0;
      when : "!A&B&!C&Z";
    }
    leakage_power () {
      value : 2256.0;
      when : "!A&B&C";
    }
    leakage_power () {
      value : 2782.0;
      when : "A&!B&!C&!Z";
    }
    leakage_power () {
      value : 2280.0;
      when : "A&!B&!C&Z";
    }
    leakage_power () {
      value : 2054.0;
      when : "A&!B&C";
    }
    leakage_power () {
      value : 2170.0;
      when : "A&B&!C";
    }
    leakage_power () {
      value : 1906.0;
      when : "A&B&C";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00400;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00386;
    }
    pin (C) {
      direction : input;
      capacitance : 0.00377;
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
            "0.14592, 0.16512, 0.18432", \
            "0.15552, 0.17472, 0.19392", \
            "0.16512, 0.18432, 0.20352" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.06640, 0.09360, 0.12080", \
            "0.07280, 0.10000, 0.12720", \
            "0.07920, 0.10640, 0.13360" \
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
            "0.13488, 0.15408, 0.17328", \
            "0.14448, 0.16368, 0.18288", \
            "0.15408, 0.17328, 0.19248" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.03776, 0.06496, 0.09216", \
            "0.04416, 0.07136, 0.09856", \
            "0.05056, 0.07776, 0.10496" \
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
            "0.14960, 0.16880, 0.18800", \
            "0.15920, 0.17840, 0.19760", \
            "0.16880, 0.18800, 0.20720" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.06768, 0.09488, 0.12208", \
            "0.07408, 0.10128, 0.12848", \
            "0.08048, 0.10768, 0.13488" \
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
            "0.13856, 0.15776, 0.17696", \
            "0.14816, 0.16736, 0.18656", \
            "0.15776, 0.17696, 0.19616" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.03904, 0.06624, 0.09344", \
            "0.04544, 0.07264, 0.09984", \
            "0.05184, 0.07904, 0.10624" \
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
            "0.15328, 0.17248, 0.19168", \
            "0.16288, 0.18208, 0.20128", \
            "0.17248, 0.19168, 0.21088" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.06896, 0.09616, 0.12336", \
            "0.07536, 0.10256, 0.12976", \
            "0.08176, 0.10896, 0.13616" \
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
            "0.14224, 0.16144, 0.18064", \
            "0.15184, 0.17104, 0.19024", \
            "0.16144, 0.18064, 0.19984" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.04032, 0.06752, 0.09472", \
            "0.04672, 0.07392, 0.10112", \
            "0.05312, 0.08032, 0.10752" \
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
            "0.00739, 0.00747, 0.00755", \
            "0.00787, 0.00795, 0.00803", \
            "0.00835, 0.00843, 0.00851" \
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
            "0.00594, 0.00602, 0.00610", \
            "0.00642, 0.00650, 0.00658", \
            "0.00690, 0.00698, 0.00706" \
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
            "0.00757, 0.00765, 0.00773", \
            "0.00805, 0.00813, 0.00821", \
            "0.00853, 0.00861, 0.00869" \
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
            "0.00611, 0.00619, 0.00627", \
            "0.00659, 0.00667, 0.00675", \
            "0.00707, 0.00715, 0.00723" \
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
            "0.00774, 0.00782, 0.00790", \
            "0.00822, 0.00830, 0.00838", \
            "0.00870, 0.00878, 0.00886" \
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
            "0.00629, 0.00637, 0.00645", \
            "0.00677, 0.00685, 0.00693", \
            "0.00725, 0.00733, 0.00741" \
          );
        }
      }
    }
  }
  cell (fcs_th34w2_1) {
    area : 62.0928;
    cell_leakage_power : 3836.26;
    leakage_power () {
      value : 3600.0;
      when : "!A&!B&!C&!D";
    }
    leakage_power () {
      value : 4288.0;
      when : "!A&!B&!C&D&!Z";
    }
    leakage_power () {
      value : 4976.0;
      when : "!A&!B&!C&D&Z";
    }
    leakage_power () {
      value : 4058.0;
      when : "!A&!B&C&!D&!Z";
    }
    leakage_power () {
      value : 4746.0;
      when : "!A&!B&C&!D&Z";
    }
    leakage_power () {
      value : 3828.0;
      when : "!A&!B&C&D&!Z";
    }
    leakage_power () {
      value : 4516.0;
      when : "!A&!B&C&D&Z";
    }
    leakage_power () {
      value : 3598.0;
      when : "!A&B&!C&!D&!Z";
    }
    leakage_power () {
      value : 4286.0;
      when : "!A&B&!C&!D&Z";
    }
    leakage_power () {
      value : 3368.0;
      when : "!A&B&!C&D&!Z";
    }
    leakage_power () {
      value : 4056.0;
      when : "!A&B&!C&D&Z";
    }
    leakage_power () {
      value : 3138.0;
      when : "!A&B&C&!D&!Z";
    }
    leakage_power () {
      value : 3826.0;
      when : "!A&B&C&!D&Z";
    }
    leakage_power () {
      value : 4514.0;
      when : "!A&B&C&D";
    }
    leakage_power () {
      value : 3596.0;
      when : "A&!B&!C&!D&!Z";
    }
    leakage_power () {
      value : 4284.0;
      when : "A&!B&!C&!D&Z";
    }
    leakage_power () {
      value : 3366.0;
      when : "A&!B&!C&D";
    }
    leakage_power () {
      value : 4054.0;
      when : "A&!B&C&!D";
    }
    leakage_power () {
      value : 3136.0;
      when : "A&!B&C&D";
    }
    leakage_power () {
      value : 3824.0;
      when : "A&B&!C&!D";
    }
    leakage_power () {
      value : 2906.0;
      when : "A&B&!C&D";
    }
    leakage_power () {
      value : 3594.0;
      when : "A&B&C&!D";
    }
    leakage_power () {
      value : 2676.0;
      when : "A&B&C&D";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00992;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00908;
    }
    pin (C) {
      direction : input;
      capacitance : 0.00731;
    }
    pin (D) {
      direction : input;
      capacitance : 0.00760;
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
            "0.16544, 0.18464, 0.20384", \
            "0.17504, 0.19424, 0.21344", \
            "0.18464, 0.20384, 0.22304" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.07232, 0.09952, 0.12672", \
            "0.07872, 0.10592, 0.13312", \
            "0.08512, 0.11232, 0.13952" \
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
            "0.17936, 0.19856, 0.21776", \
            "0.18896, 0.20816, 0.22736", \
            "0.19856, 0.21776, 0.23696" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.05088, 0.07808, 0.10528", \
            "0.05728, 0.08448, 0.11168", \
            "0.06368, 0.09088, 0.11808" \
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
            "0.16976, 0.18896, 0.20816", \
            "0.17936, 0.19856, 0.21776", \
            "0.18896, 0.20816, 0.22736" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.07376, 0.10096, 0.12816", \
            "0.08016, 0.10736, 0.13456", \
            "0.08656, 0.11376, 0.14096" \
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
            "0.18368, 0.20288, 0.22208", \
            "0.19328, 0.21248, 0.23168", \
            "0.20288, 0.22208, 0.24128" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.05232, 0.07952, 0.10672", \
            "0.05872, 0.08592, 0.11312", \
            "0.06512, 0.09232, 0.11952" \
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
            "0.17408, 0.19328, 0.21248", \
            "0.18368, 0.20288, 0.22208", \
            "0.19328, 0.21248, 0.23168" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.07520, 0.10240, 0.12960", \
            "0.08160, 0.10880, 0.13600", \
            "0.08800, 0.11520, 0.14240" \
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
            "0.18800, 0.20720, 0.22640", \
            "0.19760, 0.21680, 0.23600", \
            "0.20720, 0.22640, 0.24560" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.05376, 0.08096, 0.10816", \
            "0.06016, 0.08736, 0.11456", \
            "0.06656, 0.09376, 0.12096" \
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
            "0.17840, 0.19760, 0.21680", \
            "0.18800, 0.20720, 0.22640", \
            "0.19760, 0.21680, 0.23600" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.07664, 0.10384, 0.13104", \
            "0.08304, 0.11024, 0.13744", \
            "0.08944, 0.11664, 0.14384" \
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
            "0.19232, 0.21152, 0.23072", \
            "0.20192, 0.22112, 0.24032", \
            "0.21152, 0.23072, 0.24992" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.05520, 0.08240, 0.10960", \
            "0.06160, 0.08880, 0.11600", \
            "0.06800, 0.09520, 0.12240" \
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
            "0.00989, 0.00997, 0.01005", \
            "0.01037, 0.01045, 0.01053", \
            "0.01085, 0.01093, 0.01101" \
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
            "0.00805, 0.00813, 0.00821", \
            "0.00853, 0.00861, 0.00869", \
            "0.00901, 0.00909, 0.00917" \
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
            "0.01010, 0.01018, 0.01026", \
            "0.01058, 0.01066, 0.01074", \
            "0.01106, 0.01114, 0.01122" \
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
            "0.00826, 0.00834, 0.00842", \
            "0.00874, 0.00882, 0.00890", \
            "0.00922, 0.00930, 0.00938" \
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
            "0.01030, 0.01038, 0.01046", \
            "0.01078, 0.01086, 0.01094", \
            "0.01126, 0.01134, 0.01142" \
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
            "0.00846, 0.00854, 0.00862", \
            "0.00894, 0.00902, 0.00910", \
            "0.00942, 0.00950, 0.00958" \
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
            "0.01051, 0.01059, 0.01067", \
            "0.01099, 0.01107, 0.01115", \
            "0.01147, 0.01155, 0.01163" \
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
            "0.00867, 0.00875, 0.00883", \
            "0.00915, 0.00923, 0.00931", \
            "0.00963, 0.00971, 0.00979" \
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
