/* ---------------------------------------------------------------------------
   datasheet_kit_new.lib    kit-like buffer, ties and fillers at 1.2 V
   --------------------------------------------------------------------------- */

library (sg13g2_stdcell_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_temperature : 25;
  nom_voltage : 1.2;

  lu_table_template (TIMING_DELAY_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.174, 0.3294");
    index_2 ("0.001, 0.0234");
  }

  cell (sg13g2_buf_2) {
    area : 9.072;
    cell_leakage_power : 181;
    pin (X) {
      direction : "output";
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_2x2) {
          values ("0.2, 0.3", "0.4, 0.8");
        }
        rise_transition (TIMING_DELAY_2x2) {
          values ("0.1, 0.2", "0.2, 0.4");
        }
        cell_fall (TIMING_DELAY_2x2) {
          values ("0.1, 0.15", "0.2, 0.4");
        }
        fall_transition (TIMING_DELAY_2x2) {
          values ("0.05, 0.1", "0.1, 0.2");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0029;
    }
  }

  cell (sg13g2_tiehi) {
    area : 7.2576;
    cell_footprint : "tiehi";
    cell_leakage_power : 58;
    pin (L_HI) {
      direction : "output";
      function : "1";
    }
  }

  cell (sg13g2_tielo) {
    area : 7.2576;
    cell_footprint : "tielo";
    cell_leakage_power : 57;
    pin (L_LO) {
      direction : "output";
      function : "0";
    }
  }

  cell (sg13g2_fill_1) {
    area : 1.8144;
    cell_footprint : "fill";
    cell_leakage_power : 0;
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
  }

  cell (sg13g2_fill_2) {
    area : 3.6288;
    cell_footprint : "fill";
    cell_leakage_power : 0;
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
  }
}
