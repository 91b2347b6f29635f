# Core of the given sites and rows, offset by whole sites and rows so that the
# met1 tracks at 0.34 um stay on the rows.
proc probe_floorplan {sites rows args} {
  set site_width 0.46
  set row_height 2.38
  set core_x [expr {10 * $site_width}]
  set core_y [expr {2 * $row_height}]
  set core_top_x [expr {$core_x + $sites * $site_width}]
  set core_top_y [expr {$core_y + $rows * $row_height}]
  initialize_floorplan -site unitiv {*}$args \
    -die_area [list 0 0 [expr {$core_top_x + $core_x}] [expr {$core_top_y + $core_y}]] \
    -core_area [list $core_x $core_y $core_top_x $core_top_y]
}
