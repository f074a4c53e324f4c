/* a cell group that never closes */
library (cases) {
  cell (rx_dmc_sl_1) {
    leakage_power () {
      when : "A&SLEEP";
      value : 80;
