/* hand-written test case: base.lib with the timing group of Z not closed */
library (case_tt) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  voltage_unit : "1V";
  nom_voltage : 1.2;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.2");
    index_2 ("0.001, 0.03");
  }
  power_lut_template (energy_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.2");
    index_2 ("0.001, 0.03");
  }
  cell (ocd_case_1) {
    area : 10.8864;
    cell_leakage_power : 120;
    leakage_power () { value : 0; when : "!CLK&!A"; }
    leakage_power () { value : 240; when : "CLK&A"; }
    pin (CLK) {
      direction : "input";
      clock : true;
      min_pulse_width_high : 0.05;
      min_pulse_width_low : 0.08;
      capacitance : 0.0019;
    }
    pin (A) {
      direction : "input";
      capacitance : 0.001;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (scalar) { values ("-0.05"); }
      }
    }
    pin (Z) {
      direction : "output";
      function : "CLK&A";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        cell_rise (delay_2x2) { values ("0.100, 0.300", "0.010, 0.400"); }
        rise_transition (delay_2x2) { values ("0.020, 0.100", "0.030, 0.120"); }
      internal_power () {
        related_pin : "A";
        rise_power (energy_2x2) { values ("0.0100, 0.0150", "0.0120, 0.0170"); }
      }
    }
  }
}
