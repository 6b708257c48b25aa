/* ---------------------------------------------------------------------------
   liberty_tielo.lib    tie-low group that char/liberty.py must write
   --------------------------------------------------------------------------- */

  cell (nelo_tielo) {
    area : 12.096;
    cell_leakage_power : 3.4e-05;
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
