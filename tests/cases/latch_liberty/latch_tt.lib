/* ---------------------------------------------------------------------------
   latch_tt.lib    plain D latch at tt in the characteriser's form
   --------------------------------------------------------------------------- */

library (nelo_tt_3p30V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_temperature : 25;
  nom_voltage : 3.3;
  voltage_map (VDD, 3.3);
  voltage_map (VSS, 0);

  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.03, 0.3, 3");
    index_2 ("0.002, 0.02, 0.12");
  }
  power_lut_template (energy_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.03, 0.3, 3");
    index_2 ("0.002, 0.02, 0.12");
  }
  lu_table_template (constraint_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.03, 3");
    index_2 ("0.03, 3");
  }
  lu_table_template (width_2) {
    variable_1 : related_pin_transition;
    index_1 ("0.03, 3");
  }

  cell (nelo_dlhq_1) {
    area : 55.6416;
    cell_leakage_power : 2.49333;
    leakage_power () {
      when : "!D&!GATE&!Q";
      value : 2.41;
    }
    leakage_power () {
      when : "!D&!GATE&Q";
      value : 2.67;
    }
    leakage_power () {
      when : "!D&GATE&!Q";
      value : 2.18;
    }
    leakage_power () {
      when : "D&!GATE&!Q";
      value : 2.83;
    }
    leakage_power () {
      when : "D&!GATE&Q";
      value : 2.52;
    }
    leakage_power () {
      when : "D&GATE&Q";
      value : 2.35;
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    latch (IQ, IQN) {
      enable : "GATE";
      data_in : "D";
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0041;
      rise_capacitance : 0.0042;
      fall_capacitance : 0.004;
      max_transition : 3;
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (constraint_2x2) {
          values ( \
            "0.182, 0.131", \
            "0.604, 0.528" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
            "0.214, 0.167", \
            "0.655, 0.571" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (constraint_2x2) {
          values ( \
            "-0.121, -0.062", \
            "-0.498, -0.405" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
            "-0.143, -0.085", \
            "-0.537, -0.449" \
          );
        }
      }
    }
    pin (GATE) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 0.0056;
      rise_capacitance : 0.0058;
      fall_capacitance : 0.0054;
      max_transition : 3;
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (width_2) {
          values ( \
            "0.412, 2.386" \
          );
        }
      }
    }
    pin (Q) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "IQ";
      max_capacitance : 0.12;
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
            "0.262, 0.348, 0.791", \
            "0.301, 0.387, 0.83", \
            "0.512, 0.601, 1.046" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.071, 0.204, 0.952", \
            "0.074, 0.207, 0.955", \
            "0.093, 0.221, 0.969" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.231, 0.302, 0.655", \
            "0.268, 0.339, 0.692", \
            "0.447, 0.52, 0.874" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.058, 0.166, 0.741", \
            "0.061, 0.169, 0.744", \
            "0.08, 0.183, 0.76" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          values ( \
            "0.245, 0.331, 0.774", \
            "0.279, 0.365, 0.808", \
            "0.468, 0.556, 1.001" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.07, 0.203, 0.951", \
            "0.073, 0.206, 0.954", \
            "0.089, 0.218, 0.966" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.219, 0.29, 0.643", \
            "0.251, 0.322, 0.675", \
            "0.412, 0.485, 0.839" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.057, 0.165, 0.74", \
            "0.06, 0.168, 0.743", \
            "0.076, 0.18, 0.757" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_3x3) {
          values ( \
            "0.0912, 0.0935, 0.0951", \
            "0.0968, 0.0974, 0.0983", \
            "0.2416, 0.2287, 0.2104" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
            "0.0784, 0.0791, 0.0803", \
            "0.0839, 0.0842, 0.0851", \
            "0.2193, 0.2075, 0.1912" \
          );
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (energy_3x3) {
          values ( \
            "0.1043, 0.1062, 0.1078", \
            "0.1101, 0.1109, 0.1117", \
            "0.2688, 0.2551, 0.2359" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
            "0.0897, 0.0905, 0.0916", \
            "0.0951, 0.0956, 0.0964", \
            "0.2432, 0.2306, 0.2131" \
          );
        }
      }
    }
  }
}
