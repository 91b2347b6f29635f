set root [file normalize [file join [file dirname [info script]] .. ..]]
set out [expr {[info exists ::env(PROBE_OUT)] ? $::env(PROBE_OUT) : "$root/build/probe_dbl"}]
file mkdir $out
set_thread_count 2
# the routed study layout that make router writes, unless another two-row LEF is given
set double_lef [expr {[info exists ::env(PROBE_DOUBLE_LEF)] ? [file normalize $::env(PROBE_DOUBLE_LEF)] \
  : "$root/build/router_study/rows/2r_d/iv_dedfxtp_1.lef"}]

# LIBRARY
read_lef $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
read_lef $root/lef/unitiv.lef
foreach cell {iv_inv_1 iv_schmitt_1 iv_tap_1} {
  read_lef $root/lef/$cell.lef
}
read_lef $double_lef

# TWO-ROW MACRO
set double_cell {}
foreach lib [[ord::get_db] getLibs] {
  foreach master [$lib getMasters] {
    set site [$master getSite]
    if {$site ne "NULL" && [$site getName] eq "unitivdbl"} {
      lappend double_cell [$master getName]
    }
  }
}
if {[llength $double_cell] != 1} {
  puts "probe: expected one macro on unitivdbl, found '$double_cell'"
  exit 1
}

# NETLIST
# The netlist's dual_edge_ff is renamed to the macro found above, so that
# the stub and the drawn cell differ only in double_lef.
set source [open $root/block/probe/probe_dbl.v r]
set netlist [read $source]
close $source
regsub -all {\mdual_edge_ff\M} $netlist $double_cell netlist
set target [open $out/probe_dbl.v w]
puts -nonewline $target $netlist
close $target
read_verilog $out/probe_dbl.v
link_design probe_dbl

# FLOORPLAN
source $root/block/probe/floorplan.tcl
probe_floorplan 65 14 -additional_sites unitivdbl

# RAILS OF THE TWO-ROW SITE
# Every unitivdbl row must start on an R0 unitiv row, whose bottom rail is
# VGND. Neither initialize_floorplan nor check_placement compares the two
# sites, and -flip_sites unitiv would flip only the unitiv rows.
set vgnd_rows {}
foreach row [[ord::get_db_block] getRows] {
  if {[[$row getSite] getName] eq "unitiv" && [$row getOrient] eq "R0"} {
    lappend vgnd_rows [$row getOrigin]
  }
}
foreach row [[ord::get_db_block] getRows] {
  if {[[$row getSite] getName] eq "unitivdbl"} {
    puts "probe: [$row getName] unitivdbl [$row getOrient] at [$row getOrigin]"
    if {[$row getOrigin] ni $vgnd_rows} {
      puts "probe: [$row getName] does not start on a VGND rail"
      exit 1
    }
  }
}

# PLACE AND ROUTE
source $root/block/probe/place_route.tcl

# TWO-ROW PLACEMENT
foreach inst [[ord::get_db_block] getInsts] {
  if {[[$inst getMaster] getName] eq $double_cell} {
    puts "probe: $double_cell [$inst getName] [$inst getOrient] at [$inst getLocation]"
  }
}
