# ORFS PRE_CTS_TCL (flow/config.mk): the controller's clock tree, built here by hand.
#
# The clock is 4.096 MHz (244 ns period): skew costs nothing but hold, which the flow repairs, and
# every buffer on the free clock switches 8.2 million times a second. TritonCTS's trees (an H-tree
# under each net with a root and two levels of buffers even for three flip-flops, delay buffers and
# dummy loads for latency balancing) drew most of the routed controller's power in the first cuts
# (docs/design-notes.md, Controller flow). The tree here is flat: each clock net with more than 8
# loads (the kit's fanout limit; since the gate tree of rtl/ctrl.sv, CLK has 7 and only gn_e4,
# with 11, needs them) gets ceil(loads / 8) buffers
# (sg13g2_buf_1) in parallel, each placed at the centre of its group of loads, loads grouped by x;
# every other clock net is left as it is. TritonCTS then finds no net to build (all are skipped).
#
# The one-cell clock gates (u_*/u_g) carry dont_touch from flow/pre_floorplan.tcl; a buffer put
# on the net they drive or read reconnects their pins, which dont_touch forbids (ODB-0370): they are
# released here and flow/post_cts.tcl sets dont_touch again before the timing repair.
set gates [concat [get_cells -hierarchical -filter "ref_name == sg13g2_nor2b_1" u_*/u_g] \
    [get_cells -hierarchical -filter "ref_name == sg13g2_and2_1" u_*/u_g] \
    [get_cells -hierarchical -filter "ref_name == sg13g2_nand2_1" u_*/u_g]]
if {[llength $gates] != 21} { error "pre_cts: found [llength $gates] clock gates u_*/u_g, not 21" }
unset_dont_touch $gates

# the negative-edge registers' clock inverters cloned next to each register first (cts.tcl does it
# again after this script, then with nothing left to clone), so that the load counts below are final
repair_clock_inverters

proc ctrl_flat_buffer {net_name} {
  set net [get_nets $net_name]
  set loads [get_pins -of_objects $net -filter "direction == input"]
  set n [llength $loads]
  if {$n <= 8} { return 0 }
  set pts {}
  foreach p $loads {
    set loc [[[sta::sta_to_db_pin $p] getInst] getLocation]
    lappend pts [list [lindex $loc 0] [lindex $loc 1] $p]
  }
  set pts [lsort -integer -index 0 $pts]
  set ng [expr {($n + 7) / 8}]
  set per [expr {($n + $ng - 1) / $ng}]
  set dbu [[ord::get_db_block] getDbUnitsPerMicron]
  for {set g 0} {$g < $ng} {incr g} {
    set grp [lrange $pts [expr {$g * $per}] [expr {($g + 1) * $per - 1}]]
    set sx 0
    set sy 0
    set pins {}
    foreach e $grp {
      set sx [expr {$sx + [lindex $e 0]}]
      set sy [expr {$sy + [lindex $e 1]}]
      lappend pins [lindex $e 2]
    }
    set x [expr {double($sx) / [llength $grp] / $dbu}]
    set y [expr {double($sy) / [llength $grp] / $dbu}]
    insert_buffer -buffer_cell sg13g2_buf_1 -net $net_name -load_pins $pins -location [list $x $y] \
        -buffer_name "clkflat_[string map {[ _ ] _} $net_name]_$g"
  }
  puts "pre_cts: $net_name: $n loads, $ng buffers"
  return $ng
}

set nbuf [ctrl_flat_buffer CLK]
foreach g $gates {
  set net [get_nets -of_objects [get_pins -of_objects $g -filter "direction == output"]]
  incr nbuf [ctrl_flat_buffer [get_name $net]]
}
puts "pre_cts: $nbuf clock buffers by hand"
# TritonCTS: nothing left to build (the root net and every net under it are skipped)
set_cts_config -skip_nets CLK
