/* Test library for views. Every delay table has distinct entries, and the
   entry at input slew 0.0186 ns and an external load of 0.039 pF differs
   between rise and fall and between the enable and disable arcs. The tables
   of case_ebufn's Z index the load with Z's own capacitance of that edge
   added, 5 fF rising and 7 fF falling, as the kit's three-state cells do. */
library (views_case) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_voltage : 1.2;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  voltage_map (VBIAS, 1.2);
  operating_conditions (views_case) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : views_case;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174");
    index_2 ("0.001, 0.039, 0.0648");
  }
  lu_table_template (delay_load_first) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("0.001, 0.05, 0.1");
    index_2 ("0.0186, 0.1");
  }
  power_lut_template (energy_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174");
    index_2 ("0.001, 0.039, 0.0648");
  }
  cell (case_ebufn) {
    area : 68.9472;
    cell_leakage_power : 300;
    leakage_power () { value : 280; when : "A&!TE_B"; related_pg_pin : VDD; }
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBIAS) { pg_type : nwell; voltage_name : VBIAS; }
    pin (A) { direction : input; capacitance : 0.003; related_power_pin : VDD; related_ground_pin : VSS; }
    pin (TE_B) { direction : "input"; capacitance : 0.004; related_power_pin : VDD; related_ground_pin : VSS; }
    pin (Z) {
      direction : output;
      function : "A";
      three_state : "TE_B";
      capacitance : 0.006;
      rise_capacitance : 0.005;
      fall_capacitance : 0.007;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        rise_transition (delay_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.006, 0.044, 0.0698");
          values ( \
            "0.3100, 0.3200, 0.3300", \
            "0.3400, 0.3500, 0.3600", \
            "0.3700, 0.3800, 0.3900" );
        }
        cell_rise (delay_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.006, 0.044, 0.0698");
          values ( \
            "0.0534, 0.0734, 0.1034", \
            "0.0834, 0.1134, 0.1434", \
            "0.1234, 0.1634, 0.2134" );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.008, 0.046, 0.0718");
          values ( \
            "0.0455, 0.0655, 0.0955", \
            "0.0755, 0.1055, 0.1355", \
            "0.1155, 0.1555, 0.2055" );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.008, 0.046, 0.0718");
          values ("0.2100, 0.2200, 0.2300", "0.2400, 0.2500, 0.2600", "0.2700, 0.2800, 0.2900");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (delay_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.006, 0.044, 0.0698");
          values ( \
            "0.0223, 0.0423, 0.0723", \
            "0.0523, 0.0823, 0.1123", \
            "0.0923, 0.1323, 0.1823" );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.008, 0.046, 0.0718");
          values ( \
            "0.0168, 0.0368, 0.0668", \
            "0.0468, 0.0768, 0.1068", \
            "0.0868, 0.1268, 0.1768" );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (delay_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.006, 0.044, 0.0698");
          values ( \
            "0.0691, 0.0891, 0.1191", \
            "0.0991, 0.1291, 0.1591", \
            "0.1391, 0.1791, 0.2291" );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.008, 0.046, 0.0718");
          values ( \
            "0.0617, 0.0817, 0.1117", \
            "0.0917, 0.1217, 0.1517", \
            "0.1317, 0.1717, 0.2217" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (energy_3x3) {
          values ("0.02, 0.02, 0.02", "0.02, 0.02, 0.02", "0.02, 0.02, 0.02");
        }
        fall_power (energy_3x3) {
          values ("0.02, 0.02, 0.02", "0.02, 0.02, 0.02", "0.02, 0.02, 0.02");
        }
      }
    }
  }
  cell (case_ebufn_nodisable) {
    area : 40;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pin (A) { direction : input; capacitance : 0.003; }
    pin (TE_B) { direction : input; capacitance : 0.004; }
    pin (Z) {
      direction : output;
      function : "A";
      three_state : "TE_B";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ("0.0534, 0.0734, 0.1034", "0.0834, 0.1134, 0.1434", "0.1234, 0.1634, 0.2134");
        }
        cell_fall (delay_3x3) {
          values ("0.0455, 0.0655, 0.0955", "0.0755, 0.1055, 0.1355", "0.1155, 0.1555, 0.2055");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_type : three_state_enable;
        cell_rise (delay_3x3) {
          values ("0.0691, 0.0891, 0.1191", "0.0991, 0.1291, 0.1591", "0.1391, 0.1791, 0.2291");
        }
        cell_fall (delay_3x3) {
          values ("0.0617, 0.0817, 0.1117", "0.0917, 0.1217, 0.1517", "0.1317, 0.1717, 0.2217");
        }
      }
    }
  }
  cell (case_logic) {
    area : 20;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pin (A) { direction : input; }
    pin (B) { direction : input; }
    pin (C) { direction : input; }
    pin (Y) {
      direction : output;
      function : "!(A B) + C'";
      timing () {
        related_pin : "A B";
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ("0.0312, 0.0512, 0.0812", "0.0612, 0.0912, 0.1212", "0.1012, 0.1412, 0.1912");
        }
        cell_fall (delay_3x3) {
          values ("0.0277, 0.0477, 0.0777", "0.0577, 0.0877, 0.1177", "0.0977, 0.1377, 0.1877");
        }
      }
      /* loads along index_1, and 0.039 pF falls between two of them */
      timing () {
        related_pin : "C";
        cell_rise (delay_load_first) {
          values ("0.0300, 0.0600", "0.0790, 0.1090", "0.1290, 0.1590");
        }
        cell_fall (delay_load_first) {
          values ("0.0250, 0.0500", "0.0740, 0.0990", "0.1240, 0.1490");
        }
      }
    }
  }
  cell (case_bias) {
    area : 10;
    cell_leakage_power : 12;
    pg_pin (VBIAS) { pg_type : nwell; voltage_name : VBIAS; }
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
  }
}
