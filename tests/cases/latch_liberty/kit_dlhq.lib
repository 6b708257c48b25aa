/* ---------------------------------------------------------------------------
   kit_dlhq.lib    kit-like latch, 4x4 tables linear in slew and load
   --------------------------------------------------------------------------- */

library (sg13g2_stdcell_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_temperature : 25;
  nom_voltage : 1.2;

  lu_table_template (TIMING_DELAY_4x4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.174, 0.6408, 2.5074");
    index_2 ("0.001, 0.0234, 0.108, 0.3");
  }
  lu_table_template (CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  lu_table_template (mpw_CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
  }

  cell (sg13g2_dlhq_1) {
    cell_leakage_power : 368.5;
    pin (Q) {
      direction : "output";
      function : "IQ";
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_4x4) {
          values ( \
            "0.15386, 0.19866, 0.36786, 0.75186", \
            "0.1694, 0.2142, 0.3834, 0.7674", \
            "0.21608, 0.26088, 0.43008, 0.81408", \
            "0.40274, 0.44754, 0.61674, 1.00074" \
          );
        }
        rise_transition (TIMING_DELAY_4x4) {
          values ( \
            "0.014372, 0.103972, 0.442372, 1.21037", \
            "0.01748, 0.10708, 0.44548, 1.21348", \
            "0.026816, 0.116416, 0.454816, 1.22282", \
            "0.064148, 0.153748, 0.492148, 1.26015" \
          );
        }
        cell_fall (TIMING_DELAY_4x4) {
          values ( \
            "0.143174, 0.176774, 0.303674, 0.591674", \
            "0.15716, 0.19076, 0.31766, 0.60566", \
            "0.199172, 0.232772, 0.359672, 0.647672", \
            "0.367166, 0.400766, 0.527666, 0.815666" \
          );
        }
        fall_transition (TIMING_DELAY_4x4) {
          values ( \
            "0.015279, 0.082479, 0.336279, 0.912279", \
            "0.01761, 0.08481, 0.33861, 0.91461", \
            "0.024612, 0.091812, 0.345612, 0.921612", \
            "0.052611, 0.119811, 0.373611, 0.949611" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_4x4) {
          values ( \
            "0.134232, 0.179032, 0.348232, 0.732232", \
            "0.15288, 0.19768, 0.36688, 0.75088", \
            "0.208896, 0.253696, 0.422896, 0.806896", \
            "0.432888, 0.477688, 0.646888, 1.03089" \
          );
        }
        rise_transition (TIMING_DELAY_4x4) {
          values ( \
            "0.014372, 0.103972, 0.442372, 1.21037", \
            "0.01748, 0.10708, 0.44548, 1.21348", \
            "0.026816, 0.116416, 0.454816, 1.22282", \
            "0.064148, 0.153748, 0.492148, 1.26015" \
          );
        }
        cell_fall (TIMING_DELAY_4x4) {
          values ( \
            "0.148546, 0.182146, 0.309046, 0.597046", \
            "0.16564, 0.19924, 0.32614, 0.61414", \
            "0.216988, 0.250588, 0.377488, 0.665488", \
            "0.422314, 0.455914, 0.582814, 0.870814" \
          );
        }
        fall_transition (TIMING_DELAY_4x4) {
          values ( \
            "0.015279, 0.082479, 0.336279, 0.912279", \
            "0.01761, 0.08481, 0.33861, 0.91461", \
            "0.024612, 0.091812, 0.345612, 0.921612", \
            "0.052611, 0.119811, 0.373611, 0.949611" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      capacitance : 0.00228;
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (CONSTRAINT_4x4) {
          values ( \
            "-0.091302, -0.076369, -0.05397, -0.016638", \
            "-0.141078, -0.126145, -0.103746, -0.066414", \
            "-0.215742, -0.200809, -0.17841, -0.141078", \
            "-0.340182, -0.325249, -0.30285, -0.265518" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          values ( \
            "-0.039814, 0.009962, 0.084626, 0.209066", \
            "-0.084612, -0.034836, 0.039828, 0.164268", \
            "-0.15181, -0.102034, -0.02737, 0.09707", \
            "-0.263806, -0.21403, -0.139366, -0.014926" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (CONSTRAINT_4x4) {
          values ( \
            "0.102232, 0.112187, 0.12712, 0.152008", \
            "0.152008, 0.161963, 0.176896, 0.201784", \
            "0.226672, 0.236627, 0.25156, 0.276448", \
            "0.351112, 0.361067, 0.376, 0.400888" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          values ( \
            "0.050558, 0.02567, -0.011662, -0.073882", \
            "0.090379, 0.065491, 0.028159, -0.034061", \
            "0.15011, 0.125222, 0.08789, 0.02567", \
            "0.249662, 0.224774, 0.187442, 0.125222" \
          );
        }
      }
    }
    pin (GATE) {
      clock : true;
      direction : "input";
      capacitance : 0.00228;
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4x4) {
          values ( \
            "0.10976, 0.906176, 2.1008, 4.09184" \
          );
        }
      }
    }
    latch (IQ,IQN) {
      data_in : "D";
      enable : "GATE";
    }
  }
}
