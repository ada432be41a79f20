# Only the domino CLK driver is kept. A dont-touch on a cell with a CLK pin stops CTS (ODB-0370).
set driver [[ord::get_db_block] findInst u_dclk]

# global_connect passes over a dont-touch instance, so its supply pins are joined first
if { [[$driver findITerm VDD] getNet] eq "NULL" } {
  add_global_connection -net VDD -inst_pattern {^u_dclk$} -pin_pattern {^VDD$} -power
  add_global_connection -net VSS -inst_pattern {^u_dclk$} -pin_pattern {^VSS$} -ground
  global_connect
}

set_dont_touch [get_cells u_dclk]
