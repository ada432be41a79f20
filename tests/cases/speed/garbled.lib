/* hand-written test case: a cell group that is never closed */
library (nokit_garbled) {
  time_unit : "1ns";
  cell (sg13g2_a21o_1) {
    area : 12.7;
