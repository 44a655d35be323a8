/* characteriser test: a table group that is never closed */
library (broken) {
  cell (upclat_buf_1) {
    pin (Y) {
      direction : output;
      timing () {
        cell_rise (upclat_delay_5x5) {
          values ("1, 2, 3");
    }
  }
