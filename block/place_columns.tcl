# POST_TAPCELL_TCL hook of the llsc block flow (block/platform.py names it in build/block/config.mk).
# Each read bit-line is kept short by placing its drivers and its reader as one column: the instances of
# each list in LLSC_COLUMNS (bottom to top: the latches of words 0, 1, ... of that bit, then the bit's read
# buffer; block/gen.py column_instances) go into consecutive rows, left-aligned at one x, in the rows' own
# orientation, with placement status FIRM (the global and detailed placers keep them). The columns sit in
# the middle rows of the core, side by side from the left edge, each at the first x where every one of its
# cells fits in its own row between the tap cells placed before this hook; the next column starts past the
# widest of them. A column that does not fit or a
# row count too small is an error (the flow stops). An instance no longer in the netlist (removed before this
# hook) is named in the log and its row left empty: block/run.py then fails on the missing instance.
set llsc_block [ord::get_db_block]
set llsc_rows {}
foreach r [$llsc_block getRows] {
  set bb [$r getBBox]
  lappend llsc_rows [list [$bb yMin] [$bb yMax] [$bb xMin] [$bb xMax] [$r getOrient] [$r getSpacing]]
}
set llsc_rows [lsort -integer -index 0 $llsc_rows]
set llsc_cols $::env(LLSC_COLUMNS)
set llsc_h 0
foreach col $llsc_cols {
  if { [llength $col] > $llsc_h } { set llsc_h [llength $col] }
}
if { $llsc_h == 0 || $llsc_h > [llength $llsc_rows] } {
  error "LLSC: columns of $llsc_h instances, [llength $llsc_rows] rows"
}
set llsc_r0 [expr {([llength $llsc_rows] - $llsc_h) / 2}]
# blocked x intervals of each row used: every instance already placed there (the tap cells)
proc llsc_blocked { block ylo yhi } {
  set out {}
  foreach inst [$block getInsts] {
    if { ![$inst isPlaced] } { continue }
    set bb [$inst getBBox]
    if { [$bb yMin] < $yhi && [$bb yMax] > $ylo } {
      lappend out [list [$bb xMin] [$bb xMax]]
    }
  }
  return $out
}
proc llsc_free { blocked x w } {
  foreach iv $blocked {
    if { $x < [lindex $iv 1] && $x + $w > [lindex $iv 0] } { return 0 }
  }
  return 1
}
set llsc_x [lindex [lindex $llsc_rows $llsc_r0] 2]
foreach col $llsc_cols {
  set insts {}
  set llsc_ws {}
  set w 0
  foreach name $col {
    set inst [$llsc_block findInst $name]
    if { $inst == "NULL" } {
      puts "LLSC: column instance $name not in the netlist"
      lappend insts NULL
      lappend llsc_ws 0
      continue
    }
    set cw [[$inst getMaster] getWidth]
    if { $cw > $w } { set w $cw }
    lappend insts $inst
    lappend llsc_ws $cw
  }
  set found 0
  while { !$found } {
    set ok 1
    for { set i 0 } { $i < [llength $insts] } { incr i } {
      set row [lindex $llsc_rows [expr {$llsc_r0 + $i}]]
      if { $llsc_x + $w > [lindex $row 3] } { error "LLSC: column {$col} does not fit in the core" }
      set iw [lindex $llsc_ws $i]
      if { $iw == "" } { set iw $w }
      if { ![llsc_free [llsc_blocked $llsc_block [lindex $row 0] [lindex $row 1]] $llsc_x $iw] } {
        set ok 0
        break
      }
    }
    if { $ok } {
      set found 1
    } else {
      incr llsc_x [lindex [lindex $llsc_rows $llsc_r0] 5]
    }
  }
  for { set i 0 } { $i < [llength $insts] } { incr i } {
    set row [lindex $llsc_rows [expr {$llsc_r0 + $i}]]
    set inst [lindex $insts $i]
    if { $inst == "NULL" } { continue }
    $inst setOrient [lindex $row 4]
    $inst setLocation $llsc_x [lindex $row 0]
    $inst setPlacementStatus FIRM
    puts "LLSC: column place [$inst getName] at [expr {$llsc_x / 1000.0}] [expr {[lindex $row 0] / 1000.0}] [lindex $row 4]"
  }
  incr llsc_x $w
}
puts "LLSC: [llength $llsc_cols] bit-line columns placed"
