/* hand-written test case: the kit's header, but a delay table with three rows on two slews */
library (nokit_garbled_table) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  cell (sg13g2_a21o_1) {
    pin (A1) { direction : "input"; capacitance : 0.0027; }
    pin (A2) { direction : "input"; capacitance : 0.0028; }
    pin (B1) { direction : "input"; capacitance : 0.0026; }
    pin (X) {
      direction : "output";
      timing () { related_pin : "A1"; timing_sense : positive_unate; timing_type : combinational;
        cell_rise (t) { index_1 ("0.0186, 0.174"); index_2 ("0.001, 0.039"); values ("0.08, 0.19", "0.14, 0.25", "0.2, 0.3"); }
        rise_transition (t) { index_1 ("0.0186, 0.174"); index_2 ("0.001, 0.039"); values ("0.02, 0.17", "0.03, 0.17"); }
        cell_fall (t) { index_1 ("0.0186, 0.174"); index_2 ("0.001, 0.039"); values ("0.09, 0.19", "0.14, 0.24"); }
        fall_transition (t) { index_1 ("0.0186, 0.174"); index_2 ("0.001, 0.039"); values ("0.02, 0.13", "0.02, 0.13"); } }
    }
  }
  cell (sg13g2_xor2_1) {
    pin (A) { direction : "input"; capacitance : 0.0057; }
    pin (B) { direction : "input"; capacitance : 0.0051; }
  }
}
