/* hand-written test case: stage rises in 0.1 ns and falls in 0.3 ns */
library (nokit_fall_slower) {
  cell (stage) {
    pin (A) { direction : "input"; capacitance : 0.002; }
    pin (Y) {
      direction : "output";
      timing () { related_pin : "A"; timing_sense : positive_unate;
        cell_rise (t) { values ("0.1, 0.1", "0.1, 0.1"); } rise_transition (t) { values ("0.1, 0.1", "0.1, 0.1"); }
        cell_fall (t) { values ("0.3, 0.3", "0.3, 0.3"); } fall_transition (t) { values ("0.1, 0.1", "0.1, 0.1"); } }
    }
  }
}
