/* Hand-written test case for tests/second/second_liberty.py, not a characterised library */
library (ocdom_tt_case) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_voltage : 1.2;
  nom_temperature : 25;
  power_lut_template (energy_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (ocd_dor4_1) {
    pin (A) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (scalar) {
          values ("-0.0700");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (scalar) {
          values ("0.0900");
        }
      }
    }
  }
  cell (ocd_dbuf_1) {
    area : 9.0720;
    pin (Z) {
      direction : output;
      function : "CLK & A";
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0999, 0.0999, 0.0999, 0.0999, 0.0999, 0.0999, 0.0999", \
            "0.0999, 0.0999, 0.0999, 0.0999, 0.0999, 0.0999, 0.0999", \
            "0.0999, 0.0999, 0.0999, 0.0999, 0.0999, 0.0999, 0.0999", \
            "0.0999, 0.0999, 0.0999, 0.0999, 0.0999, 0.0999, 0.0999", \
            "0.0999, 0.0999, 0.0999, 0.0999, 0.0999, 0.0999, 0.0999", \
            "0.0999, 0.0999, 0.0999, 0.0999, 0.0999, 0.0999, 0.0999", \
            "0.0999, 0.0999, 0.0999, 0.0999, 0.0999, 0.0999, 0.0999" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
          values ( \
            "0.0050, 0.0060, 0.0070, 0.0080, 0.0090, 0.0100, 0.0110", \
            "0.0051, 0.0061, 0.0071, 0.0081, 0.0091, 0.0101, 0.0111", \
            "0.0052, 0.0062, 0.0072, 0.0082, 0.0092, 0.0102, 0.0112", \
            "0.0053, 0.0063, 0.0073, 0.0083, 0.0093, 0.0103, 0.0113", \
            "0.0054, 0.0064, 0.0074, 0.0084, 0.0094, 0.0104, 0.0114", \
            "0.0055, 0.0065, 0.0075, 0.0085, 0.0095, 0.0105, 0.0115", \
            "0.0056, 0.0066, 0.0076, 0.0086, 0.0096, 0.0106, 0.0116" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00200, 0.00250, 0.00300, 0.00350, 0.00400, 0.00450, 0.00500", \
            "0.00210, 0.00260, 0.00310, 0.00360, 0.00410, 0.00460, 0.00510", \
            "0.00220, 0.00270, 0.00320, 0.00370, 0.00420, 0.00470, 0.00520", \
            "0.00230, 0.00280, 0.00330, 0.00380, 0.00430, 0.00480, 0.00530", \
            "0.00240, 0.00290, 0.00340, 0.00390, 0.00440, 0.00490, 0.00540", \
            "0.00250, 0.00300, 0.00350, 0.00400, 0.00450, 0.00500, 0.00550", \
            "0.00260, 0.00310, 0.00360, 0.00410, 0.00460, 0.00510, 0.00560" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.0012;
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (scalar) {
          values ("0.0630");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (scalar) {
          values ("-0.0480");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0015;
    }
  }
}
