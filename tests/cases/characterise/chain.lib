/* hand-written test case: two inverting stages; worst path is first fall then second rise, 0.45 ns */
library (nokit_chain) {
  cell (first) {
    pin (A) { direction : "input"; capacitance : 0.1; }
    pin (Y) {
      direction : "output";
      timing () { related_pin : "A"; timing_sense : negative_unate;
        cell_rise (t) { values ("0.2, 0.2", "0.2, 0.2"); } rise_transition (t) { values ("0.1, 0.1", "0.1, 0.1"); }
        cell_fall (t) { values ("0.05, 0.05", "0.05, 0.05"); } fall_transition (t) { values ("0.1, 0.1", "0.1, 0.1"); } }
    }
  }
  cell (second) {
    pin (A) { direction : "input"; capacitance : 0.1; }
    pin (Y) {
      direction : "output";
      timing () { related_pin : "A"; timing_sense : negative_unate;
        cell_rise (t) { values ("0.4, 0.4", "0.4, 0.4"); } rise_transition (t) { values ("0.1, 0.1", "0.1, 0.1"); }
        cell_fall (t) { values ("0.1, 0.1", "0.1, 0.1"); } fall_transition (t) { values ("0.1, 0.1", "0.1, 0.1"); } }
    }
  }
}
