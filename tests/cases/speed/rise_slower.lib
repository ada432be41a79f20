/* hand-written test case: stage rises in 0.3 ns and falls in 0.1 ns; entry is timed by pin and side state */
library (nokit_rise_slower) {
  cell (stage) {
    pin (A) { direction : "input"; capacitance : 0.002; }
    pin (Y) {
      direction : "output";
      timing () { related_pin : "A"; timing_sense : positive_unate;
        cell_rise (t) { values ("0.3, 0.3", "0.3, 0.3"); } rise_transition (t) { values ("0.1, 0.1", "0.1, 0.1"); }
        cell_fall (t) { values ("0.1, 0.1", "0.1, 0.1"); } fall_transition (t) { values ("0.1, 0.1", "0.1, 0.1"); } }
    }
  }
  cell (entry) {
    pin (A) { direction : "input"; capacitance : 0.002; }
    pin (B) { direction : "input"; capacitance : 0.002; }
    pin (S) { direction : "input"; capacitance : 0.002; }
    pin (Y) {
      direction : "output";
      timing () { related_pin : "A"; timing_sense : positive_unate; when : "S";
        cell_rise (t) { values ("0.1, 0.1", "0.1, 0.1"); } rise_transition (t) { values ("0.1, 0.1", "0.1, 0.1"); }
        cell_fall (t) { values ("0.1, 0.1", "0.1, 0.1"); } fall_transition (t) { values ("0.1, 0.1", "0.1, 0.1"); } }
      timing () { related_pin : "A"; timing_sense : positive_unate; when : "!S";
        cell_rise (t) { values ("0.2, 0.2", "0.2, 0.2"); } rise_transition (t) { values ("0.1, 0.1", "0.1, 0.1"); }
        cell_fall (t) { values ("0.1, 0.1", "0.1, 0.1"); } fall_transition (t) { values ("0.1, 0.1", "0.1, 0.1"); } }
      timing () { related_pin : "B"; timing_sense : positive_unate;
        cell_rise (t) { values ("0.4, 0.4", "0.4, 0.4"); } rise_transition (t) { values ("0.1, 0.1", "0.1, 0.1"); }
        cell_fall (t) { values ("0.1, 0.1", "0.1, 0.1"); } fall_transition (t) { values ("0.1, 0.1", "0.1, 0.1"); } }
    }
  }
}
