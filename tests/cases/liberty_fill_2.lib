/* ---------------------------------------------------------------------------
   liberty_fill_2.lib    filler group that char/liberty.py must write
   --------------------------------------------------------------------------- */

  cell (nelo_fill_2) {
    area : 4.8384;
    cell_footprint : "fill";
    cell_leakage_power : 0;
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
  }
