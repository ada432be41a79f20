/* hand-written test case: delay in ns equals the load in pF */
library (nokit_load_slope) {
  cell (slope) {
    pin (A) { direction : "input"; capacitance : 0.002; }
    pin (Y) {
      direction : "output";
      timing () { related_pin : "A"; timing_sense : positive_unate;
        cell_rise (t) { values ("0.0, 0.1", "0.0, 0.1"); } rise_transition (t) { values ("0.1, 0.1", "0.1, 0.1"); }
        cell_fall (t) { values ("0.0, 0.1", "0.0, 0.1"); } fall_transition (t) { values ("0.1, 0.1", "0.1, 0.1"); } }
    }
  }
}
