/* ---------------------------------------------------------------------------
   liberty_inv_pins.lib    supply groups and the head of an input pin
   --------------------------------------------------------------------------- */

    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
