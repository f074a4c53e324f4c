/* an inverter whose middle table points are 0.08 and 0.07 ns, a tie cell, a filler, and inv_4 with no arc */
library (cases) {
  lu_table_template (t) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03, 0.1, 0.3, 1");
    index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
  }
  cell (inv_1) {
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (t) {
          index_1 ("0.01, 0.03, 0.1, 0.3, 1");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.01, 0.02, 0.03, 0.04, 0.05", "0.02, 0.03, 0.04, 0.05, 0.06", "0.03, 0.04, 0.08, 0.06, 0.07", "0.04, 0.05, 0.06, 0.07, 0.08", "0.05, 0.06, 0.07, 0.08, 0.09");
        }
        cell_fall (t) {
          index_1 ("0.01, 0.03, 0.1, 0.3, 1");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.01, 0.02, 0.03, 0.04, 0.05", "0.02, 0.03, 0.04, 0.05, 0.06", "0.03, 0.04, 0.07, 0.06, 0.07", "0.04, 0.05, 0.06, 0.07, 0.08", "0.05, 0.06, 0.07, 0.08, 0.09");
        }
      }
    }
  }
  cell (inv_4) {
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }
  cell (tiehilo) {
    cell_leakage_power : 36.7;
    pin (HI) {
      direction : output;
      function : "1";
    }
    pin (LO) {
      direction : output;
      function : "0";
    }
  }
  cell (fill_1) {
    area : 2.4192;
  }
}
