/* a Liberty file that holds a cell, but not icvara_inv_1 */

library (char_other_cell) {
  time_unit : "1ns";
  cell (icvara_buf_1) {
    area : 10.8864;
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "A";
    }
  }
}
