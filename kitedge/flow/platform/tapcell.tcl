# Kitedge taps: TAP (2 sites) at the start and the end of every row (end caps) and every
# TAP_PITCH_SITES sites in between, in columns aligned over all rows.
# kitedge/template/template.yaml: tap_gap_sites 63 (the longest gap Magic's LU.2/LU.3
# allow), tap_pitch 29.9 um = 65 sites. OpenROAD's `tapcell` places a checkerboard
# (alternate rows offset by half a pitch): TAPs then meet diagonally at row edges and
# their nsdm/psdm stripes touch corner to corner (nsdm.1/psdm.1 in the kit deck), so the
# columns are placed here instead; a TAP over a TAP is the template's array case.
set tap_pitch_sites 65
set block [ord::get_db_block]
set master [[ord::get_db] findMaster $::env(TAP_CELL_NAME)]
if { $master == "NULL" } { error "tap cell $::env(TAP_CELL_NAME) not in the LEF" }
set tap_w [$master getWidth]
set n 0
foreach row [$block getRows] {
  set site_w [[$row getSite] getWidth]
  set orient [$row getOrient]
  set x0 [lindex [$row getOrigin] 0]
  set y0 [lindex [$row getOrigin] 1]
  set nsites [$row getSiteCount]
  set last [expr { $nsites - $tap_w / $site_w }]
  set xs {}
  for { set s 0 } { $s < $last } { incr s $tap_pitch_sites } { lappend xs $s }
  # the end cap; drop a periodic TAP that would overlap it
  if { [expr { $last - [lindex $xs end] }] < [expr { $tap_w / $site_w }] } {
    set xs [lrange $xs 0 end-1]
  }
  lappend xs $last
  foreach s $xs {
    set inst [odb::dbInst_create $block $master "TAP_[incr n]"]
    $inst setOrient $orient
    $inst setLocation [expr { $x0 + $s * $site_w }] $y0
    $inst setPlacementStatus LOCKED
  }
}
puts "Kitedge tapcell: $n TAP instances (pitch $tap_pitch_sites sites, end caps at both row ends)"
