# Plain tap columns. Every row gets keel_hv_tap_1 at its start and every 36 um
# along it, and one more at its end where the last stretch is over 18 um, so
# no cell lies more than 18 um from a tap in its own row (LU.a, LU.b).
set block [ord::get_db_block]
set master [[ord::get_db] findMaster keel_hv_tap_1]
set pitch [ord::microns_to_dbu 36.0]
set reach [ord::microns_to_dbu 18.0]
set width [$master getWidth]
set count 0

foreach row [$block getRows] {
  set box [$row getBBox]
  set site [[$row getSite] getWidth]
  if { $pitch % $site != 0 } {
    error "tap pitch is not a whole number of sites"
  }
  set places {}
  for { set x [$box xMin] } { $x + $width <= [$box xMax] } { incr x $pitch } {
    lappend places $x
  }
  if { [llength $places] == 0 } {
    error "row [$row getName] is narrower than keel_hv_tap_1"
  }
  if { [$box xMax] - ([lindex $places end] + $width) > $reach } {
    lappend places [expr { [$box xMax] - $width }]
  }
  foreach x $places {
    set inst [odb::dbInst_create $block $master "TAP_[$row getName]_$count"]
    $inst setOrient [$row getOrient]
    $inst setLocation $x [$box yMin]
    $inst setPlacementStatus LOCKED
    incr count
  }
}
puts "Inserted $count keel_hv_tap_1 taps"
