/* ---------------------------------------------------------------------------
   datasheet_new_tt.lib    buffer and tie cells at tt in the characteriser's form
   --------------------------------------------------------------------------- */

library (nelo_tt_3p30V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_voltage : 3.3;
  nom_temperature : 25;
  voltage_map (VDD, 3.3);
  voltage_map (VSS, 0);

  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.03, 0.1, 0.3, 1, 3");
    index_2 ("0.002, 0.006, 0.02, 0.05, 0.12");
  }

  cell (nelo_buf_2) {
    area : 16.9344;
    cell_leakage_power : 1.4;
    leakage_power () {
      when : "!A";
      value : 1.5;
    }
    leakage_power () {
      when : "A";
      value : 1.3;
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0054;
      max_transition : 3;
    }
    pin (X) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "A";
      max_capacitance : 0.12;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          values ( \
            "0.1, 0.101, 0.102, 0.103, 0.104", \
            "0.11, 0.111, 0.112, 0.113, 0.114", \
            "0.12, 0.121, 0.122, 0.123, 0.124", \
            "0.13, 0.131, 0.132, 0.133, 0.134", \
            "0.14, 0.141, 0.142, 0.143, 0.144" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.3, 0.301, 0.302, 0.303, 0.304", \
            "0.31, 0.311, 0.312, 0.313, 0.314", \
            "0.32, 0.321, 0.322, 0.323, 0.324", \
            "0.33, 0.331, 0.332, 0.333, 0.334", \
            "0.34, 0.341, 0.342, 0.343, 0.344" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.5, 0.501, 0.502, 0.503, 0.504", \
            "0.51, 0.511, 0.512, 0.513, 0.514", \
            "0.52, 0.521, 0.522, 0.523, 0.524", \
            "0.53, 0.531, 0.532, 0.533, 0.534", \
            "0.54, 0.541, 0.542, 0.543, 0.544" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.7, 0.701, 0.702, 0.703, 0.704", \
            "0.71, 0.711, 0.712, 0.713, 0.714", \
            "0.72, 0.721, 0.722, 0.723, 0.724", \
            "0.73, 0.731, 0.732, 0.733, 0.734", \
            "0.74, 0.741, 0.742, 0.743, 0.744" \
          );
        }
      }
    }
  }

  cell (nelo_tiehi) {
    area : 12.096;
    cell_leakage_power : 5.5e-05;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (L_HI) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "1";
    }
  }

  cell (nelo_tielo) {
    area : 12.096;
    cell_leakage_power : 5.5e-05;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (L_LO) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "0";
    }
  }
}
