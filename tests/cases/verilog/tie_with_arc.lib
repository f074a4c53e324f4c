/* a tie cell with a timing group on HI, which its function does not give */
library (cases) {
  cell (tiehilo) {
    pin (HI) {
      direction : output;
      function : "1";
      timing () {
        related_pin : "LO";
        cell_rise (scalar) {
          values ("0.1");
        }
        cell_fall (scalar) {
          values ("0.1");
        }
      }
    }
    pin (LO) {
      direction : output;
      function : "0";
    }
  }
}
