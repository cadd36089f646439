# ORFS PRE_FLOORPLAN_TCL (flow/config.mk): keep the controller's one-cell clock gates as they are.
# The gate tree of rtl/ctrl.sv (Clocking): first level ctrl_ckand, one sg13g2_nor2b_1 each
# (Y = ~CLK & EN, 7), second level ctrl_gand, one sg13g2_and2_1 (9), and ctrl_gnand, one
# sg13g2_nand2_1 (5), all named u_*/u_g: resizing, buffering inside or removing one would let the
# clock meet other logic. There are 21.
set gates [concat [get_cells -hierarchical -filter "ref_name == sg13g2_nor2b_1" u_*/u_g] \
    [get_cells -hierarchical -filter "ref_name == sg13g2_and2_1" u_*/u_g] \
    [get_cells -hierarchical -filter "ref_name == sg13g2_nand2_1" u_*/u_g]]
if {[llength $gates] != 21} {
  error "pre_floorplan: found [llength $gates] clock gates u_*/u_g, not 21"
}
set_dont_touch $gates
puts "pre_floorplan: dont_touch on [llength $gates] clock gates"
