/* an inverter whose timing group names no related pin */
library (cases) {
  cell (inv_1) {
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        cell_rise (scalar) {
          values ("0.1");
        }
        cell_fall (scalar) {
          values ("0.1");
        }
      }
    }
  }
}
