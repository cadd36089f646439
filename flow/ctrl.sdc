# nova-hush controller (rtl/ctrl.sv): timing constraints of the converter around it.
# Read by the ORFS flow (flow/config.mk) and by the flow bench's own sign-off timing
# (flow/ctrl_sta.tcl), one Liberty corner at a time. Times in ns, capacitances in pF.
#
# Clocking (see rtl/ctrl.sv's header): CLK is the free 4.096 MHz clock. No register runs on it:
# every register sits behind a one-cell gate (instances u_*/u_g) whose enable moves only while CLK
# is high. CLK drives seven first-level gates g = ~CLK & en (sg13g2_nor2b_1, CLK on A): the four
# Johnson bits' and three window gates (g_a, g_b, g_c), which drive the second level, g1 & en
# (sg13g2_and2_1) or ~(g1 & en) (sg13g2_nand2_1). OpenSTA propagates CLK through each gate's clock
# pin and checks the enable at the other pin as a clock gate (setup to the CLK fall that opens it,
# hold after the CLK rise that closes it), so the gates need no generated clocks of their own: no
# gate divides the clock.
# The gate u_cc drives the comparator's clock COMP_CLK = g_b & ce = ~CLK & ce, which leaves the block; it
# is timed here as an output (CLK fall to COMP_CLK rise), and the comparator's decision COMP comes
# back timed from the CLK fall. (A generated clock on COMP_CLK with COMP's input delay referred to
# it crashes this OpenSTA, 3.1.0, in check_setup and report_checks.)

set period 244.140625
set half [expr {$period / 2.0}]

create_clock -name clk -period $period [get_ports CLK]

# tree jitter and margin: 0.2 ns for setup, 0.05 ns for hold
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
# on-chip variation: 5 % early and late on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Electrical: the kit's fanout limit of 8; inputs driven by a buffer-sized source; each output
# drives one drv input (0.94 um2 of gate, about 7 fF) or a trim_inv and an ra_trim bit switch,
# plus wiring: 10 fF.
set_max_fanout 8 [current_design]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# ---------------------------------------------------------------- inputs
# COMP: the comparator's OUTP. It moves only after a COMP_CLK rise (CLK low resets the
# StrongARM while its SR latch holds), and COMP_CLK rises at the CLK fall: the decision of a 1 mV
# input takes 17.3 to 26.2 ns over the nine crossed corners (docs/design_review.rst, comp_char);
# 30 ns after the CLK fall is budgeted for COMP_CLK's path (timed below as an output, a few ns)
# and the decision. The SR latch moves no earlier than 0.5 ns after the CLK fall. d[k] samples it
# through a latch open in the low half of Pk, closing at the next CLK rise (122 ns after the fall).
set_input_delay -clock clk -clock_fall -max 30.0 [get_ports COMP]
set_input_delay -clock clk -clock_fall -min 0.5 [get_ports COMP]
# The output decode reads d[k] only behind phase literals that are 0 while d[k]'s latch is open
# (PUP3 etc. need q1 or q3 for d1, q2 or q3 for d2, q3 for d3, n0 & q3 for d4, n1 & q3 for PD/ND
# from d5, and PM4/NM4 are held by their q1 product while d5 moves; flow/ctrl_hazards.py checks
# that no output moves): while a d latch is open, its changes reach no output port. The outputs
# take d[k] from the rise that closes its latch, timed from q. Paths from COMP and from the d
# latches into registers (T, DOUT) stay timed. The latches are found by their outputs d[1..5].
set d_latches [get_cells -of_objects [get_pins -of_objects [get_nets {d[1] d[2] d[3] d[4] d[5]}] \
    -filter "direction == output"]]
if {[llength $d_latches] != 5} { error "ctrl.sdc: found [llength $d_latches] d latches, not 5" }
set_false_path -from $d_latches -to [all_outputs]

# lr's latch (rtl/ctrl.sv: if (!RST_N) lr = 0; else if (g_lr) lr = ...) is mapped as a plain
# latch whose enable is g_lr | ~RST_N (one sg13g2_nand2b_1): RST_N there is the latch's
# asynchronous reset, not a clock enable, so the clock-gating check inferred on it is false
# (OpenSTA has no set_disable_clock_gating_check).
# While RST_N is low the latch is open with D = 0; at release it closes holding 0 (q = P0).
set lr_latch [get_cells -of_objects [get_pins -of_objects [get_nets lr] -filter "direction == output"]]
set lr_gate [get_cells -of_objects [get_pins -of_objects \
    [get_nets -of_objects [get_pins -of_objects $lr_latch -filter "is_clock"]] -filter "direction == output"]]
if {[llength $lr_gate] != 1} { error "ctrl.sdc: lr's enable gate not found" }
set_false_path -from [get_ports RST_N] -through [get_pins -of_objects $lr_gate -filter "direction == input"]

# RST_N, TEST, TRIM_IN: the system releases RST_N (and holds TEST, TRIM_IN) in step with CLK,
# 5 to 60 ns after a CLK rise (the converter benches release it 23.4 ns after one). The design
# tolerates an asynchronous release too: at release only run can see a clock edge, and the
# phase counter reads run a whole period later.
set_input_delay -clock clk -max 60.0 [get_ports {RST_N TEST[*] TRIM_IN[*]}]
set_input_delay -clock clk -min 5.0 [get_ports {RST_N TEST[*] TRIM_IN[*]}]

# ---------------------------------------------------------------- outputs
# Switch controls and the word: each must settle within 10 ns of the CLK edge that moves it
# (a rise for the phase, the flags at P0 rise and the registers; a fall for lr and the d
# latches), so that the drivers (make <= 5.0 ns) and the DAC's settling (to 0.1 LSB by the next
# edge, about 70 ns at ss_bcs) fit in the half period before the comparator decides. Against
# both edges, an output delay of half - 10 leaves a path launched at either edge 10 ns to the
# next edge (half a period later). COMP_CLK (the comparator's clock, CLK fall to its rise) alike.
# The drivers have no capture of their own: no hold requirement (min 0).
set outs [get_ports {RST SMP PM[*] PUP[*] PDN[*] PD NM[*] NUP[*] NDN[*] ND SH1 SH2X SH3X SH2S
    STO1 STO2 STO3 LR1 LR2 LR3 RA_EN COMP_CLK T[*] DOUT[*] DVALID CAL_DONE CAL_FAIL}]
set_output_delay -clock clk -max [expr {$half - 10.0}] $outs
set_output_delay -clock clk -min 0.0 $outs
set_output_delay -clock clk -clock_fall -max [expr {$half - 10.0}] -add_delay $outs
set_output_delay -clock clk -clock_fall -min 0.0 -add_delay $outs
