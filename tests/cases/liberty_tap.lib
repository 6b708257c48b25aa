/* ---------------------------------------------------------------------------
   liberty_tap.lib    tap group that char/liberty.py must write
   --------------------------------------------------------------------------- */

  cell (nelo_tap) {
    area : 7.2576;
    cell_footprint : "tap";
    cell_leakage_power : 0;
    dont_touch : true;
    dont_use : true;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
  }
