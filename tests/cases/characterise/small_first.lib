/* hand-written test case: a static cell with two arcs, worst edge 0.3 ns */
library (nokit_small_first) {
  cell (two_arcs) {
    pin (A) { direction : "input"; capacitance : 0.001; }
    pin (B) { direction : "input"; capacitance : 0.001; }
    pin (Y) {
      direction : "output";
      timing () { related_pin : "A"; timing_sense : positive_unate;
        cell_rise (t) { values ("0.1, 0.05", "0.05, 0.05"); } rise_transition (t) { values ("0.1, 0.1", "0.1, 0.1"); }
        cell_fall (t) { values ("0.02, 0.02", "0.02, 0.02"); } fall_transition (t) { values ("0.1, 0.1", "0.1, 0.1"); } }
      timing () { related_pin : "B"; timing_sense : positive_unate;
        cell_rise (t) { values ("0.02, 0.02", "0.02, 0.02"); } rise_transition (t) { values ("0.1, 0.1", "0.1, 0.1"); }
        cell_fall (t) { values ("0.3, 0.05", "0.05, 0.05"); } fall_transition (t) { values ("0.1, 0.1", "0.1, 0.1"); } }
    }
  }
}
