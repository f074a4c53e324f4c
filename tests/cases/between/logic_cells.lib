/* an inverter with its four tables, inv_4 without its fall_transition, a tie cell and a filler */
library (cases) {
  cell (inv_1) {
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (t) {
          index_1 ("0.01, 0.03");
          index_2 ("0.001, 0.004");
          values ("0.05, 0.06", "0.05, 0.06");
        }
        rise_transition (t) {
          index_1 ("0.01, 0.03");
          index_2 ("0.001, 0.004");
          values ("0.05, 0.06", "0.05, 0.06");
        }
        cell_fall (t) {
          index_1 ("0.01, 0.03");
          index_2 ("0.001, 0.004");
          values ("0.05, 0.06", "0.05, 0.06");
        }
        fall_transition (t) {
          index_1 ("0.01, 0.03");
          index_2 ("0.001, 0.004");
          values ("0.05, 0.06", "0.05, 0.06");
        }
      }
    }
  }
  cell (inv_4) {
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (t) {
          index_1 ("0.01, 0.03");
          index_2 ("0.001, 0.004");
          values ("0.05, 0.06", "0.05, 0.06");
        }
        rise_transition (t) {
          index_1 ("0.01, 0.03");
          index_2 ("0.001, 0.004");
          values ("0.05, 0.06", "0.05, 0.06");
        }
        cell_fall (t) {
          index_1 ("0.01, 0.03");
          index_2 ("0.001, 0.004");
          values ("0.05, 0.06", "0.05, 0.06");
        }
      }
    }
  }
  cell (tiehilo) {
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
