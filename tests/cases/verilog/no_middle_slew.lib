/* receiver.lib with every slew index 0.12 ns in place of 0.1 ns, so no table has the middle slew */
library (cases) {
  lu_table_template (t) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03, 0.12, 0.3, 1");
    index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
  }
  cell (tap_1) {
    area : 14.5152;
  }
  cell (rx_dmc_sl_1) {
    pin (Y) {
      direction : output;
      function : "A&!SLEEP";
      timing () {
        related_pin : "A";
        cell_rise (t) {
          index_1 ("0.01, 0.03, 0.12, 0.3, 1");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.1, 0.2, 0.3, 0.4, 0.5", "0.2, 0.3, 0.4, 0.5, 0.6", "0.3, 0.4, 0.5, 0.6, 0.7", "0.4, 0.5, 0.6, 0.7, 0.8", "0.5, 0.6, 0.7, 0.8, 0.9");
        }
        cell_fall (t) {
          index_1 ("0.01, 0.03, 0.12, 0.3, 1");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.1, 0.2, 0.3, 0.4, 0.5", "0.2, 0.3, 0.4, 0.5, 0.6", "0.3, 0.4, 0.6, 0.6, 0.7", "0.4, 0.5, 0.6, 0.7, 0.8", "0.5, 0.6, 0.7, 0.8, 0.9");
        }
      }
      timing () {
        related_pin : "SLEEP";
        cell_rise (t) {
          index_1 ("0.01, 0.03, 0.12, 0.3, 1");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.1, 0.2, 0.3, 0.4, 0.5", "0.2, 0.3, 0.4, 0.5, 0.6", "0.3, 0.4, 0.7, 0.6, 0.7", "0.4, 0.5, 0.6, 0.7, 0.8", "0.5, 0.6, 0.7, 0.8, 0.9");
        }
        cell_fall (t) {
          index_1 ("0.01, 0.03, 0.12, 0.3, 1");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.1, 0.2, 0.3, 0.4, 0.5", "0.2, 0.3, 0.4, 0.5, 0.6", "0.3, 0.4, 0.3, 0.6, 0.7", "0.4, 0.5, 0.6, 0.7, 0.8", "0.5, 0.6, 0.7, 0.8, 0.9");
        }
      }
    }
  }
}
