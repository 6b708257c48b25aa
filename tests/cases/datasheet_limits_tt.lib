/* ---------------------------------------------------------------------------
   datasheet_limits_tt.lib    LECTOR inverter and twin at tt, with pin limits
   --------------------------------------------------------------------------- */

library (nelo_tt_3p30V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_voltage : 3.30;
  nom_temperature : 25;

  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.03, 0.1, 0.3, 1, 3");
    index_2 ("0.002, 0.006, 0.02, 0.05, 0.12");
  }

  cell (nelo_inv_1) {
    leakage_power () {
      when : "!A";
      value : 0.5;
    }
    leakage_power () {
      when : "A";
      value : 0.7;
    }
  }

  cell (nelo_inv_lc_1) {
    leakage_power () {
      when : "!A";
      value : 0.2;
    }
    leakage_power () {
      when : "A";
      value : 0.4;
    }
    pin (A) {
      direction : input;
      max_transition : 3;
      capacitance : 0.0052;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.0703;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_5x5) {
          values ( \
            "0.2, 0.201, 0.202, 0.203, 0.204", \
            "0.21, 0.211, 0.212, 0.213, 0.214", \
            "0.22, 0.221, 0.222, 0.223, 0.224", \
            "0.23, 0.231, 0.232, 0.233, 0.234", \
            "0.24, 0.241, 0.242, 0.243, 0.244" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.6, 0.601, 0.602, 0.603, 0.604", \
            "0.61, 0.611, 0.612, 0.613, 0.614", \
            "0.62, 0.621, 0.622, 0.623, 0.624", \
            "0.63, 0.631, 0.632, 0.633, 0.634", \
            "0.64, 0.641, 0.642, 0.643, 0.644" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.4, 0.401, 0.402, 0.403, 0.404", \
            "0.41, 0.411, 0.412, 0.413, 0.414", \
            "0.42, 0.421, 0.422, 0.423, 0.424", \
            "0.43, 0.431, 0.432, 0.433, 0.434", \
            "0.44, 0.441, 0.442, 0.443, 0.444" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.8, 0.801, 0.802, 0.803, 0.804", \
            "0.81, 0.811, 0.812, 0.813, 0.814", \
            "0.82, 0.821, 0.822, 0.823, 0.824", \
            "0.83, 0.831, 0.832, 0.833, 0.834", \
            "0.84, 0.841, 0.842, 0.843, 0.844" \
          );
        }
      }
    }
  }
}
