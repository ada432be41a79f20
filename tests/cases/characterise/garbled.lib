/* hand-written test case: a cell group that is never closed */
library (nokit_garbled) {
  time_unit : "1ns";
  cell (broken) {
    area : 1;
