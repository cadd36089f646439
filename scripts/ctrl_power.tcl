# OpenSTA: controller power from the gate-level activity of a stimulus run (typical Liberty, 1.2 V).
# Environment: PDK_ROOT, CTRL_NET (netlist), CTRL_VCD (VCD of ctrl_power_tb), CTRL_PERIOD (ns).
set lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_liberty $lib
read_verilog $::env(CTRL_NET)
link_design ctrl
create_clock -name clk -period $::env(CTRL_PERIOD) [get_ports CLK]
set_input_transition 0.1 [all_inputs]
# each output drives one drv input (a few fF)
set_load 0.005 [all_outputs]
read_vcd -scope ctrl_power_tb/dut $::env(CTRL_VCD)
report_power -digits 6
