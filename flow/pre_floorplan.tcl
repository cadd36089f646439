# ORFS PRE_FLOORPLAN_TCL (flow/config.mk): keep the controller's one-cell clock gates as they are.
# Each ctrl_ckand is one sg13g2_nor2b_1 (Y = ~CLK & EN) named u_*/u_g: resizing, buffering inside
# or removing it would let the clock meet other logic (rtl/ctrl.sv, Clocking). There are 14.
set gates [get_cells -hierarchical -filter "ref_name == sg13g2_nor2b_1" u_*/u_g]
if {[llength $gates] != 14} {
  error "pre_floorplan: found [llength $gates] clock gates u_*/u_g, not 14"
}
set_dont_touch $gates
puts "pre_floorplan: dont_touch on [llength $gates] clock gates"
