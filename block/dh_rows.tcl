# Double-height rows clear of the supply via stacks, all unflipped
#
# The Metal2 straps that cross the middle rail of ocd_modl4_1 come within Metal2 spacing (M2.b)
# of a Metal1 to TopMetal1 via stack on that rail, and the placer does not see the stacks. So we
# cut each ocdom_dh row around every stack on its middle rail. The pieces are made R0, because
# every such row starts on an unflipped CoreSite row, which puts VSS on both outer rails.

set block [ord::get_db_block]
set tech [ord::get_db_tech]
set metal2 [$tech findLayer Metal2]
set spacing [$metal2 getSpacing]

# via stacks through Metal2, as x intervals with their rail
set stacks {}
foreach net [$block getNets] {
  if { [$net getSigType] ni {POWER GROUND} } { continue }
  foreach swire [$net getSWires] {
    foreach sbox [$swire getWires] {
      if { ![$sbox isVia] } { continue }
      set via [$sbox getBlockVia]
      if { $via eq "NULL" } { set via [$sbox getTechVia] }
      lassign [$sbox getViaXY] via_x via_y
      foreach box [$via getBoxes] {
        if { [$box getTechLayer] eq $metal2 } {
          lappend stacks [list [expr { $via_x + [$box xMin] - $spacing }] \
            [expr { $via_x + [$box xMax] + $spacing }] $via_y]
        }
      }
    }
  }
}
set stacks [lsort -integer -index 0 [lsort -unique $stacks]]

# rows recut and recreated
set count 0
foreach row [$block getRows] {
  set site [$row getSite]
  if { [$site getName] ne "ocdom_dh" } { continue }
  set width [$site getWidth]
  lassign [$row getOrigin] x y
  set end [expr { $x + [$row getSiteCount] * $width }]
  set top [expr { $y + [$site getHeight] }]
  set name [$row getName]
  odb::dbRow_destroy $row

  set start $x
  set pieces {}
  foreach stack $stacks {
    lassign $stack left right rail
    if { $rail <= $y || $rail >= $top || $right <= $start || $left >= $end } { continue }
    set cut_left [expr { $x + (($left - $x) / $width) * $width }]
    set cut_right [expr { $x + (($right - $x + $width - 1) / $width) * $width }]
    if { $cut_left > $start } { lappend pieces [list $start $cut_left] }
    set start [expr { max($start, $cut_right) }]
  }
  if { $start < $end } { lappend pieces [list $start $end] }

  set part 0
  foreach piece $pieces {
    lassign $piece left right
    odb::dbRow_create $block ${name}_$part $site $left $y R0 HORIZONTAL \
      [expr { ($right - $left) / $width }] $width
    incr part
    incr count
  }
}
puts "ocdom_dh rows cut into $count pieces"
