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
source $root/lef/ivdex.tracks
place_pins -hor_layers met3 -ver_layers met2

# TAPS
tapcell -distance 14 -tapcell_master iv_tap_1

# POWER
add_global_connection -net VPWR -inst_pattern .* -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -inst_pattern .* -pin_pattern {^VPB$}
add_global_connection -net VGND -inst_pattern .* -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -inst_pattern .* -pin_pattern {^VNB$}
global_connect
set_voltage_domain -name CORE -power VPWR -ground VGND
define_pdn_grid -name grid -voltage_domains CORE -pins met5
add_pdn_stripe -grid grid -layer met1 -width 0.48 -followpins
add_pdn_stripe -grid grid -layer met4 -width 1.6 -pitch 27.14 -offset 13.57
add_pdn_stripe -grid grid -layer met5 -width 1.6 -pitch 27.2 -offset 13.6
add_pdn_connect -grid grid -layers {met1 met4}
add_pdn_connect -grid grid -layers {met4 met5}
pdngen

# PLACEMENT
global_placement -density 0.6
detailed_placement
# Every gap is filled because one to three empty sites leave the
# neighbouring n-wells closer than nwell.2a allows.
filler_placement iv_tap_1
check_placement -verbose

# ROUTING
set_routing_layers -signal met1-met5
set_global_routing_layer_adjustment met1-met5 0.2
global_route -congestion_report_file $out/grt_congestion.rpt
set drc_report $out/drt.rpt
file delete -force $drc_report
detailed_route -output_drc $drc_report -verbose 1
write_def $out/probe.def

# RESULT
if {![design_is_routed -verbose]} {
  puts "probe: unrouted nets"
  exit 1
}
if {![file exists $drc_report]} {
  puts "probe: drt report missing"
  exit 1
}
set violations 0
set report [open $drc_report r]
while {[gets $report line] >= 0} {
  if {[string match "violation type:*" $line]} {
    incr violations
  }
}
close $report
puts "probe: drt violations $violations"
