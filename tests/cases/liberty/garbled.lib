/* Test case: an attribute without its colon. */
library (garbled) {
  time_unit : "1ns";
  cell (fc_inv_1) {
    area 11.2896;
  }
}
