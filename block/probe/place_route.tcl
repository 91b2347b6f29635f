# TRACKS AND PINS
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
write_def $out/[[ord::get_db_block] getName].def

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
