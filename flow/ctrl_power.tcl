# OpenSTA: controller power from the gate-level activity of a stimulus run (typical Liberty, 1.2 V).
# Environment: PDK_ROOT, CTRL_NET (netlist), CTRL_VCD (VCD of ctrl_power_tb), CTRL_PERIOD (ns);
# optional CTRL_SPEF: the routed netlist's parasitics (flow/flow.sh), else wires count as zero.
set lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_liberty $lib
read_verilog $::env(CTRL_NET)
link_design ctrl
# A virtual clock (no source pin): read_vcd needs a clock's period, and a clock on CLK would make
# OpenSTA give every pin it reaches, the gated clock nets behind the one-cell gates too, the full
# clock activity in place of the VCD's (seen on the routed netlist, docs/design-notes.md). With
# the virtual clock every pin's activity is the gate-level run's.
create_clock -name clk -period $::env(CTRL_PERIOD)
set_input_transition 0.1 [all_inputs]
# each output drives one drv input (a few fF)
set_load 0.005 [all_outputs]
if {[info exists ::env(CTRL_SPEF)]} {
  read_spef $::env(CTRL_SPEF)
  report_parasitic_annotation
}
read_vcd -scope ctrl_power_tb/dut $::env(CTRL_VCD)
report_activity_annotation
report_power -digits 6
