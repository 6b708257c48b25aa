/* ---------------------------------------------------------------------------
   verilog_inv.lib    inverter and tap with distinct table entries
   --------------------------------------------------------------------------- */

library (verilog_inv) {
  time_unit : "1ns";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);

  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.03, 0.1, 0.3, 1, 3");
    index_2 ("0.002, 0.006, 0.02, 0.05, 0.12");
  }

  cell (nelo_inv_1) {
    area : 7.2576;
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
        timing_type : combinational;
        cell_rise (delay_5x5) {
          values ("0.2, 0.21, 0.22, 0.23, 0.24", \
                  "0.3, 0.31, 0.32, 0.33, 0.34", \
                  "0.4, 0.41, 0.42, 0.43, 0.44", \
                  "0.5, 0.51, 0.52, 0.53, 0.54", \
                  "0.6, 0.61, 0.62, 0.63, 0.64");
        }
        rise_transition (delay_5x5) {
          values ("0.502, 0.512, 0.522, 0.532, 0.542", \
                  "0.602, 0.612, 0.622, 0.632, 0.642", \
                  "0.702, 0.712, 0.722, 0.732, 0.742", \
                  "0.802, 0.812, 0.822, 0.832, 0.842", \
                  "0.902, 0.912, 0.922, 0.932, 0.942");
        }
        cell_fall (delay_5x5) {
          values ("0.105, 0.115, 0.125, 0.135, 0.145", \
                  "0.205, 0.215, 0.225, 0.235, 0.245", \
                  "0.305, 0.315, 0.325, 0.335, 0.345", \
                  "0.405, 0.415, 0.425, 0.435, 0.445", \
                  "0.505, 0.515, 0.525, 0.535, 0.545");
        }
        fall_transition (delay_5x5) {
          values ("0.403, 0.413, 0.423, 0.433, 0.443", \
                  "0.503, 0.513, 0.523, 0.533, 0.543", \
                  "0.603, 0.613, 0.623, 0.633, 0.643", \
                  "0.703, 0.713, 0.723, 0.733, 0.743", \
                  "0.803, 0.813, 0.823, 0.833, 0.843");
        }
      }
    }
  }

  cell (nelo_tap) {
    area : 7.2576;
  }
}
