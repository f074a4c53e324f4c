/* a tie cell and a filler, neither of which has an arc */
library (cases) {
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
