# PRE_FLOORPLAN_TCL hook of the llsc block flow (block/platform.py names it in build/block/config.mk).
# The block's netlist is placed and routed as written. Without this, floorplan's unused-logic removal
# deleted all but one 3-state driver of a shared net and the run still ended clean, and the resizer may
# remove or resize buffers. Here, before anything changes the netlist:
#   - every net named in LLSC_BITLINE_NETS must exist, have at least two drivers, and is set dont_touch;
#   - every instance and every signal net of the netlist (at this point only the source's) is set dont_touch.
# A missing bit-line net is an error (the flow stops).
# The supply connections are made first (the platform's global_connect.tcl): global_connect skips
# instances that are dont_touch.
source $::env(PLATFORM_DIR)/global_connect.tcl
set llsc_bl_count 0
foreach name $::env(LLSC_BITLINE_NETS) {
  set net [get_nets -quiet $name]
  if { [llength $net] != 1 } {
    error "LLSC: bit-line net $name not found in the netlist"
  }
  set drivers 0
  foreach pin [get_pins -quiet -of_objects $net] {
    if { [get_property $pin direction] != "input" } {
      incr drivers
    }
  }
  if { $drivers < 2 } {
    error "LLSC: bit-line net $name has $drivers driver(s), expected at least 2"
  }
  set_dont_touch $net
  incr llsc_bl_count
  puts "LLSC: dont_touch bit-line $name ($drivers drivers)"
}
set llsc_cells [get_cells *]
# signal nets only: the supply nets must stay open for the PDN and for the tap and fill cells added later
set llsc_nets {}
foreach n [get_nets *] {
  set dbn [[ord::get_db_block] findNet [get_full_name $n]]
  if { $dbn != "NULL" && [lsearch {POWER GROUND} [$dbn getSigType]] >= 0 } {
    continue
  }
  lappend llsc_nets $n
}
set_dont_touch $llsc_cells
set_dont_touch $llsc_nets
puts "LLSC: dont_touch $llsc_bl_count bit-line nets, [llength $llsc_cells] instances, [llength $llsc_nets] nets"
