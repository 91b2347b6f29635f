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
source $root/block/probe/floorplan.tcl
probe_floorplan 65 13

# PLACE AND ROUTE
source $root/block/probe/place_route.tcl
