# Yosys (yosys -c): synthesise rtl/ctrl.sv onto sg13g2_stdcell, typical corner.
# Environment: PDK_ROOT, CTRL_OUT (output directory). Writes ctrl_net.v (hierarchical),
# ctrl_flat.json (flattened, for counting) and ctrl_out.json (the output decode, for the hazard
# check), stat.txt.
yosys -import
set lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out $::env(CTRL_OUT)
set root [file normalize [file dirname [info script]]/..]
read_liberty -lib $lib
# keep the hierarchy: the output decode (ctrl_out) and the CLK-qualified gates (ctrl_ckand) keep
# the structure written in the RTL, gate for gate; only the counters' logic (ctrl) is optimised
read_slang $root/rtl/ctrl.sv --top ctrl --keep-hierarchy
hierarchy -check -top ctrl
synth -top ctrl -noabc
dfflibmap -liberty $lib
abc -liberty $lib -dont_use sg13g2_mux* ctrl
techmap -map $root/flow/ctrl_gates_map.v ctrl_out* ctrl_ckand*
opt_clean
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean
# every cell must be a kit cell now
select -assert-none t:\$*
tee -o $out/stat.txt stat -liberty $lib
write_verilog -noattr -noexpr $out/ctrl_net.v
write_json -selected $out/ctrl_all.json
flatten
opt_clean
write_json $out/ctrl_flat.json
