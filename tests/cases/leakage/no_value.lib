/* a leakage entry whose value is not a number */
library (cases) {
  cell (rx_dmc_sl_1) {
    leakage_power () {
      when : "A&SLEEP";
      value : "eighty";
    }
  }
}
