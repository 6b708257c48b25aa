/* ---------------------------------------------------------------------------
   flow_cells.lib    every row cell, functions and areas only
   --------------------------------------------------------------------------- */

/* The LECTOR cells are given less area than their plain twins, so that ABC
   maps onto them whenever they are not barred. */

library (flow_cells) {
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);

  cell (nelo_inv_1) {
    area : 7.2576;
    pin (A) {
      direction : input;
      capacitance : 0.005;
    }
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }

  cell (nelo_inv_lc_1) {
    area : 5.0;
    pin (A) {
      direction : input;
      capacitance : 0.005;
    }
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }

  cell (nelo_inv_lci_1) {
    area : 50.8032;
    pin (A) {
      direction : input;
      capacitance : 0.005;
    }
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }

  cell (nelo_nand2_1) {
    area : 12.096;
    pin (A) {
      direction : input;
      capacitance : 0.005;
    }
    pin (B) {
      direction : input;
      capacitance : 0.005;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
    }
  }

  cell (nelo_nand2_lc_1) {
    area : 10.0;
    pin (A) {
      direction : input;
      capacitance : 0.005;
    }
    pin (B) {
      direction : input;
      capacitance : 0.005;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
    }
  }

  cell (nelo_nand2_lci_1) {
    area : 79.8336;
    pin (A) {
      direction : input;
      capacitance : 0.005;
    }
    pin (B) {
      direction : input;
      capacitance : 0.005;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
    }
  }

  cell (nelo_dlhq_1) {
    area : 55.6416;
    latch (IQ, IQN) {
      enable : "GATE";
      data_in : "D";
    }
    pin (D) {
      direction : input;
      capacitance : 0.005;
    }
    pin (GATE) {
      direction : input;
      capacitance : 0.005;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
  }

  cell (nelo_dlhq_lc_1) {
    area : 40.0;
    latch (IQ, IQN) {
      enable : "GATE";
      data_in : "D";
    }
    pin (D) {
      direction : input;
      capacitance : 0.005;
    }
    pin (GATE) {
      direction : input;
      capacitance : 0.005;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
  }

  cell (nelo_tap) {
    area : 7.2576;
    dont_touch : true;
    dont_use : true;
  }

  cell (nelo_buf_2) {
    area : 16.9344;
    pin (A) {
      direction : input;
      capacitance : 0.005;
    }
    pin (X) {
      direction : output;
      function : "A";
    }
  }

  cell (nelo_tiehi) {
    area : 12.096;
    pin (L_HI) {
      direction : output;
      function : "1";
    }
  }

  cell (nelo_tielo) {
    area : 12.096;
    pin (L_LO) {
      direction : output;
      function : "0";
    }
  }

  cell (nelo_fill_1) {
    area : 2.4192;
    dont_touch : true;
    dont_use : true;
  }

  cell (nelo_fill_2) {
    area : 4.8384;
    dont_touch : true;
    dont_use : true;
  }

  cell (nelo_fill_4) {
    area : 9.6768;
    dont_touch : true;
    dont_use : true;
  }
}
