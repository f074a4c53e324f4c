/* a cell_leakage_power that is not a number */
library (cases) {
  cell (tiehilo) {
    cell_leakage_power : "thirty";
  }
}
