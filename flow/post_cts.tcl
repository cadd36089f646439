# ORFS POST_CTS_TCL (flow/config.mk; SKIP_CTS_REPAIR_TIMING = 1): the clock gates kept again,
# then the timing repair after the tree (both Liberty corners) and legal placement.
set gates [concat [get_cells -hierarchical -filter "ref_name == sg13g2_nor2b_1" u_*/u_g] \
    [get_cells -hierarchical -filter "ref_name == sg13g2_and2_1" u_*/u_g] \
    [get_cells -hierarchical -filter "ref_name == sg13g2_nand2_1" u_*/u_g]]
if {[llength $gates] != 21} { error "post_cts: found [llength $gates] clock gates u_*/u_g, not 21" }
set_dont_touch $gates
set ::clock_tree_built 1
repair_timing_helper
detailed_placement
check_placement -verbose
