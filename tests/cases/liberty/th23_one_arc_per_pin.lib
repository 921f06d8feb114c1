/* Test case: the typical Liberty of fc_th23_1 as make lib wrote it at commit d14bdc9, with one
   timing arc for each pin and edge from the side state ranked slowest by three grid points.
   Its C rise arc (when !A&B) is short of the side state A&!B. Cut from the whole file. */
library (flightcells_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_output_pin_cap : 0;
  default_max_capacitance : 0.3;
  default_max_transition : 2.5074;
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
  operating_conditions (flightcells_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : flightcells_typ_1p20V_25C;
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
  }
  power_lut_template (energy_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
  }
  cell (fc_th23_1) {
    area : 76.2048;
    cell_leakage_power : 341.508;
    leakage_power () {
      value : 227.223;
      when : "!A&!B&!C";
    }
    leakage_power () {
      value : 364.466;
      when : "!A&!B&C&!Z";
    }
    leakage_power () {
      value : 299.591;
      when : "!A&!B&C&Z";
    }
    leakage_power () {
      value : 443.65;
      when : "!A&B&!C&!Z";
    }
    leakage_power () {
      value : 326.897;
      when : "!A&B&!C&Z";
    }
    leakage_power () {
      value : 369.529;
      when : "!A&B&C";
    }
    leakage_power () {
      value : 293.284;
      when : "A&!B&!C&!Z";
    }
    leakage_power () {
      value : 280.287;
      when : "A&!B&!C&Z";
    }
    leakage_power () {
      value : 350.442;
      when : "A&!B&C";
    }
    leakage_power () {
      value : 354.827;
      when : "A&B&!C";
    }
    leakage_power () {
      value : 446.39;
      when : "A&B&C";
    }
    pin (A) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00792666;
      rise_capacitance : 0.00797104;
      fall_capacitance : 0.00788229;
    }
    pin (B) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.0074206;
      rise_capacitance : 0.00769066;
      fall_capacitance : 0.00715054;
    }
    pin (C) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00812999;
      rise_capacitance : 0.00827798;
      fall_capacitance : 0.00798201;
    }
    statetable ("A B C", "IQ") {
      table : "L L L : - : L, L L H : - : N, L H L : - : N, L H H : - : H, H L L : - : N, H L H : - : H, H H L : - : H, H H H : - : H";
    }
    pin (Z) {
      direction : output;
      function : "IQ";
      internal_node : "IQ";
      max_capacitance : 0.3;
      min_capacitance : 0.001;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B&C";
        sdf_cond : "!B&C";
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0899037, 0.173795, 0.288487, 0.606157, 0.936846", \
            "0.164934, 0.247737, 0.362583, 0.680198, 1.01127", \
            "0.370513, 0.458398, 0.573087, 0.8909, 1.22188", \
            "0.605181, 0.694161, 0.808245, 1.12603, 1.4569", \
            "1.02779, 1.11763, 1.23076, 1.54784, 1.87919" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0358166, 0.107275, 0.269146, 0.731504, 1.21306", \
            "0.0367157, 0.10755, 0.269125, 0.729734, 1.21341", \
            "0.051754, 0.11017, 0.268974, 0.731515, 1.21371", \
            "0.0567376, 0.111718, 0.269917, 0.730934, 1.21316", \
            "0.0585705, 0.11333, 0.269487, 0.732253, 1.21117" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B&!C";
        sdf_cond : "!B&!C";
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.332698, 0.40704, 0.502554, 0.756334, 1.02027", \
            "0.379389, 0.453717, 0.549194, 0.802932, 1.06623", \
            "0.465692, 0.541008, 0.636773, 0.890215, 1.15444", \
            "0.522197, 0.597123, 0.693239, 0.948734, 1.21242", \
            "0.57192, 0.646793, 0.74265, 0.99731, 1.26206" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0282818, 0.091234, 0.206691, 0.546237, 0.904284", \
            "0.0282563, 0.0911443, 0.206643, 0.546206, 0.90382", \
            "0.0287143, 0.0920009, 0.20694, 0.546534, 0.903859", \
            "0.0286021, 0.091878, 0.208086, 0.547826, 0.905465", \
            "0.0286721, 0.0917159, 0.207569, 0.548662, 0.90667" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A&!C";
        sdf_cond : "A&!C";
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0906786, 0.171736, 0.286308, 0.603677, 0.934716", \
            "0.156562, 0.236847, 0.351483, 0.669341, 0.999868", \
            "0.332601, 0.417846, 0.53215, 0.849957, 1.18045", \
            "0.535485, 0.622774, 0.73671, 1.05402, 1.38472", \
            "0.902169, 0.990657, 1.1039, 1.42089, 1.75162" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0338095, 0.106464, 0.26903, 0.730855, 1.21329", \
            "0.0348456, 0.106416, 0.26893, 0.731701, 1.21243", \
            "0.0488303, 0.108478, 0.269052, 0.731495, 1.21017", \
            "0.0555363, 0.110102, 0.269378, 0.730938, 1.2121", \
            "0.0579917, 0.111747, 0.269073, 0.731671, 1.21222" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A&!C";
        sdf_cond : "!A&!C";
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.319902, 0.394243, 0.489671, 0.743417, 1.00678", \
            "0.36901, 0.443324, 0.538767, 0.792487, 1.05644", \
            "0.48166, 0.556113, 0.651566, 0.904977, 1.16901", \
            "0.559557, 0.633946, 0.729465, 0.983485, 1.24637", \
            "0.641027, 0.715419, 0.810807, 1.06467, 1.32836" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.028296, 0.0911579, 0.206611, 0.546177, 0.904029", \
            "0.0282548, 0.0912029, 0.206625, 0.546153, 0.903757", \
            "0.0283645, 0.0912555, 0.20657, 0.546504, 0.904564", \
            "0.0283292, 0.0912123, 0.20692, 0.545364, 0.903283", \
            "0.0284804, 0.0911955, 0.206702, 0.546242, 0.904722" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A&B";
        sdf_cond : "!A&B";
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0817693, 0.159383, 0.27383, 0.591446, 0.922329", \
            "0.157791, 0.234366, 0.348971, 0.66673, 0.99762", \
            "0.361119, 0.441692, 0.555857, 0.873715, 1.20472", \
            "0.592901, 0.674572, 0.788154, 1.10545, 1.43621", \
            "1.01236, 1.09456, 1.20722, 1.52401, 1.85499" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0289711, 0.105498, 0.268735, 0.730735, 1.21317", \
            "0.0300309, 0.105548, 0.268861, 0.730542, 1.21307", \
            "0.0454301, 0.106925, 0.269065, 0.731633, 1.21374", \
            "0.0512278, 0.107844, 0.26948, 0.731565, 1.21239", \
            "0.0528778, 0.108831, 0.268858, 0.731364, 1.21005" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A&!B";
        sdf_cond : "!A&!B";
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.333072, 0.407405, 0.50288, 0.756612, 1.02055", \
            "0.379509, 0.453832, 0.549272, 0.802982, 1.0669", \
            "0.482603, 0.557405, 0.652942, 0.906365, 1.16983", \
            "0.555005, 0.62964, 0.725441, 0.980116, 1.24333", \
            "0.632322, 0.706952, 0.802573, 1.05647, 1.32124" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0282382, 0.0911882, 0.206668, 0.54678, 0.904254", \
            "0.0282328, 0.0911188, 0.206641, 0.546723, 0.904106", \
            "0.0285351, 0.0914975, 0.206678, 0.546522, 0.904524", \
            "0.0284892, 0.0915648, 0.207451, 0.546464, 0.904047", \
            "0.0286143, 0.0914184, 0.207107, 0.547486, 0.906106" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B&C";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0247202, 0.0248447, 0.02484, 0.0246414, 0.0243474", \
            "0.0287759, 0.0287219, 0.0287561, 0.0285985, 0.0283702", \
            "0.046175, 0.0456107, 0.0454633, 0.0453028, 0.0451219", \
            "0.0663353, 0.065437, 0.0652105, 0.064829, 0.0645666", \
            "0.102507, 0.101355, 0.100906, 0.100542, 0.0999952" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B&!C";
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0302954, 0.0305472, 0.0306996, 0.030823, 0.0308602", \
            "0.0296093, 0.0298631, 0.0300116, 0.0301342, 0.0301726", \
            "0.0303317, 0.0305796, 0.0307204, 0.0308368, 0.0308777", \
            "0.0312171, 0.0314608, 0.031598, 0.0317075, 0.03175", \
            "0.0334622, 0.0336961, 0.033825, 0.0339297, 0.0339707" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A&!C";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0259303, 0.0260418, 0.0260443, 0.0258179, 0.0255947", \
            "0.028768, 0.0287571, 0.0287733, 0.0286228, 0.0283218", \
            "0.0425215, 0.0420847, 0.0419681, 0.0418172, 0.0416", \
            "0.0590941, 0.0583261, 0.0581739, 0.0577624, 0.0575241", \
            "0.0889095, 0.08786, 0.087502, 0.0872169, 0.0865729" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A&!C";
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0272446, 0.0274945, 0.0276414, 0.0277588, 0.0277983", \
            "0.0267414, 0.026993, 0.0271362, 0.0272534, 0.0272932", \
            "0.0272329, 0.027481, 0.0276157, 0.0277273, 0.0277686", \
            "0.0283346, 0.0285773, 0.0287104, 0.0288124, 0.0288546", \
            "0.031055, 0.0312855, 0.0314128, 0.0315132, 0.0315535" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        when : "!A&B";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0239741, 0.02411, 0.0240875, 0.0239072, 0.0236305", \
            "0.0283502, 0.0283096, 0.0283539, 0.0282165, 0.0279371", \
            "0.0455797, 0.045062, 0.0449294, 0.0447966, 0.0446112", \
            "0.0654802, 0.0646206, 0.0644305, 0.0640721, 0.0638137", \
            "0.101342, 0.100245, 0.0998341, 0.099485, 0.0989554" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        when : "!A&!B";
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.029001, 0.0292526, 0.0294024, 0.0295227, 0.0295608", \
            "0.0284524, 0.0287038, 0.0288518, 0.028972, 0.0290107", \
            "0.0288033, 0.0290522, 0.0291894, 0.0293037, 0.0293453", \
            "0.0296649, 0.0299088, 0.030044, 0.0301489, 0.030191", \
            "0.032087, 0.032319, 0.0324473, 0.032549, 0.0325893" \
          );
        }
      }
    }
  }
}
