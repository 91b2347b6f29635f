set root [file normalize [file join [file dirname [info script]] .. ..]]
set out [expr {[info exists ::env(PROBE_OUT)] ? $::env(PROBE_OUT) : "$root/build/probe"}]
file mkdir $out
set_thread_count 2

# LIBRARY AND NETLIST
read_lef $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
read_lef $root/lef/unitiv.lef
foreach cell {iv_inv_1 iv_schmitt_1 iv_tap_1} {
  read_lef $root/lef/$cell.lef
}
read_verilog $root/block/probe/probe.v
link_design probe

# FLOORPLAN
# Core of 65 sites by 13 rows, offset by whole sites and rows so that the
# met1 tracks at 0.34 um stay on the rows.
set site_width 0.46
set row_height 2.38
set core_x [expr {10 * $site_width}]
set core_y [expr {2 * $row_height}]
set core_top_x [expr {$core_x + 65 * $site_width}]
set core_top_y [expr {$core_y + 13 * $row_height}]
initialize_floorplan -site unitiv \
  -die_area [list 0 0 [expr {$core_top_x + $core_x}] [expr {$core_top_y + $core_y}]] \
  -core_area [list $core_x $core_y $core_top_x $core_top_y]

# PLACE AND ROUTE
source $root/block/probe/place_route.tcl
