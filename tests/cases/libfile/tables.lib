/* three tables of one arc: a good one, one a row short and one with a word among its values */
library (cases) {
  cell (inv_1) {
    pin (Y) {
      timing () {
        related_pin : "A";
        cell_rise (delay) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.1, 0.2", "0.3, 0.4");
        }
        cell_fall (delay) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.1, 0.2");
        }
        rise_transition (delay) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.1, 0.2", "0.3, fast");
        }
      }
    }
  }
}
