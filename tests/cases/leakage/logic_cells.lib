/* a tie cell with its one leakage figure as cell_leakage_power, an inverter, and a filler with none */
library (cases) {
  cell (tiehilo) {
    area : 9.6768;
    cell_leakage_power : 36.7;
  }
  cell (inv_1) {
    area : 7.2576;
    cell_leakage_power : 60;
    leakage_power () {
      when : "!A";
      value : 40;
    }
    leakage_power () {
      when : "A";
      value : 80;
    }
  }
  cell (fill_1) {
    area : 2.4192;
  }
}
