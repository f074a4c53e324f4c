/* two cells with leakage entries, for the recompute's reader */
library (cases) {
  cell (tap_1) {
    area : 14.5152;
  }
  cell (rx_dmc_sl_1) {
    area : 104.0256;
    leakage_power () {
      when : "!A&!SLEEP";
      value : 4e+07;
    }
    leakage_power () {
      when : "A&SLEEP";
      value : 80;
    }
  }
}
