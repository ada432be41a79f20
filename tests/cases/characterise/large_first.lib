/* hand-written test case: a static cell with two arcs, worst edge 0.3 ns */
library (nokit_large_first) {
  lu_table_template (t) { variable_1 : input_net_transition; index_1 ("0.1, 0.2"); }
  cell (two_arcs) {
    pin (Y) {
      direction : "output";
      timing () { related_pin : "A"; cell_rise (t) { values ("0.3, 0.05", "0.05, 0.05"); } cell_fall (t) { values ("0.02, 0.02", "0.02, 0.02"); } }
      timing () { related_pin : "B"; cell_rise (t) { values ("0.02, 0.02", "0.02, 0.02"); } cell_fall (t) { values ("0.1, 0.05", "0.05, 0.05"); } }
    }
  }
}
