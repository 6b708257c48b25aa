/* ---------------------------------------------------------------------------
   twostage_tt.lib    inverter pair at tt, tables linear in slew and load
   ---------------------------------------------------------------------------
   Each table holds a + b * slew + c * load (ns, pF), so any lookup or linear
   extrapolation is exact:
     nelo_inv_lc_1  cell_rise        0.4  + 0.3  s + 10 c
                    rise_transition  1.0  + 2.0  s + 50 c
                    cell_fall        0.2  + 0.2  s +  5 c
                    fall_transition  0.3  + 0.5  s + 20 c
     nelo_inv_1     cell_rise        0.1  + 0.25 s +  8 c
                    cell_fall        0.05 + 0.15 s +  6 c
*/

library (nelo_tt_3p30V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_voltage : 3.30;
  nom_temperature : 25;

  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 1");
    index_2 ("0.01, 0.1");
  }

  cell (nelo_inv_1) {
    pin (A) {
      direction : input;
      capacitance : 0.005;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          values ( \
            "0.205, 0.925", \
            "0.43, 1.15" \
          );
        }
        cell_fall (delay_2x2) {
          values ( \
            "0.125, 0.665", \
            "0.26, 0.8" \
          );
        }
      }
    }
  }

  cell (nelo_inv_lc_1) {
    pin (A) {
      direction : input;
      capacitance : 0.005;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          values ( \
            "0.53, 1.43", \
            "0.8, 1.7" \
          );
        }
        rise_transition (delay_2x2) {
          values ( \
            "1.7, 6.2", \
            "3.5, 8" \
          );
        }
        cell_fall (delay_2x2) {
          values ( \
            "0.27, 0.72", \
            "0.45, 0.9" \
          );
        }
        fall_transition (delay_2x2) {
          values ( \
            "0.55, 2.35", \
            "1, 2.8" \
          );
        }
      }
    }
  }
}
