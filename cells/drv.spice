* drv: switch driver, one channel. IN (logic 0/VDD from a bridge) -> OUT (NMOS gates), OUTB (PMOS gates).
* Four inverters. The first has a long, narrow NMOS: when IN rises its output a falls slowly into the
* second inverter's gate, so OUT rises (the switch makes) about 3.2 to 4.0 ns after IN; when IN falls,
* a rises at once through a normal PMOS and OUT falls (the switch breaks) within 0.3 to 0.8 ns
* (benches/drv_timing.sp; break before make, R1). The delay comes from MOS current alone: no resistor,
* so a channel is 8 devices (the converter transient carries 47 of them; the earlier RC version with
* 14 devices and two rhigh made each conversion take twice as long to simulate).
* Largest loads: RST of both sides (2 x 16u NMOS, ~36 fF) on OUT, RA_EN (24u PMOS) on OUTB; sized for
* <= 60 fF with sub-ns edges. Idle: no static current.
.subckt drv IN OUT OUTB VDD VSS
XA1P a IN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1    ; fast rise of a: the break path starts here
XA1N a IN VSS VSS sg13_lv_nmos w=0.15u l=6u ng=1      ; weak (W/L = 1/40): slow fall of a = the make delay
XA2P b a VDD VDD sg13_lv_pmos w=0.6u l=1u ng=1        ; 0.6 um2 + 0.3 um2 of gate: the capacitance a
XA2N b a VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1        ; discharges; long L keeps the crowbar on a's ramp small
XBP OUTB b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1     ; OUTB rise = PMOS-switch break: < 0.6 ns into 60 fF
XBN OUTB b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1   ; OUTB fall = PMOS-switch make (late anyway)
XOP OUT OUTB VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 ; OUT rise = NMOS-switch make, ~0.5 ns into 60 fF
XON OUT OUTB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; OUT fall = NMOS-switch break, < 0.3 ns after OUTB
.ends drv
