/* ---------------------------------------------------------------------------
   datasheet_limits_ss.lib    LECTOR inverter and twin at ss, with pin limits
   --------------------------------------------------------------------------- */

library (nelo_ss_3p00V_125C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_voltage : 3.00;
  nom_temperature : 125;

  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.03, 0.1, 0.3, 1, 3");
    index_2 ("0.002, 0.006, 0.02, 0.05, 0.12");
  }

  cell (nelo_inv_1) {
    leakage_power () {
      when : "!A";
      value : 70;
    }
    leakage_power () {
      when : "A";
      value : 90;
    }
  }

  cell (nelo_inv_lc_1) {
    leakage_power () {
      when : "!A";
      value : 10;
    }
    leakage_power () {
      when : "A";
      value : 30;
    }
    pin (A) {
      direction : input;
      max_transition : 2.5;
      capacitance : 0.0049;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.0581;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_5x5) {
          values ( \
            "0.3, 0.301, 0.302, 0.303, 0.304", \
            "0.31, 0.311, 0.312, 0.313, 0.314", \
            "0.32, 0.321, 0.322, 0.323, 0.324", \
            "0.33, 0.331, 0.332, 0.333, 0.334", \
            "0.34, 0.341, 0.342, 0.343, 0.344" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.7, 0.701, 0.702, 0.703, 0.704", \
            "0.71, 0.711, 0.712, 0.713, 0.714", \
            "0.72, 0.721, 0.722, 0.723, 0.724", \
            "0.73, 0.731, 0.732, 0.733, 0.734", \
            "0.74, 0.741, 0.742, 0.743, 0.744" \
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
            "0.9, 0.901, 0.902, 0.903, 0.904", \
            "0.91, 0.911, 0.912, 0.913, 0.914", \
            "0.92, 0.921, 0.922, 0.923, 0.924", \
            "0.93, 0.931, 0.932, 0.933, 0.934", \
            "0.94, 0.941, 0.942, 0.943, 0.944" \
          );
        }
      }
    }
  }
}
