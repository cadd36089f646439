* drv_late: switch driver for SMP (the VIN transmission gates of both CDAC sides). Same make as drv
* (about 4 to 5 ns after IN rises), but its break also waits: the first inverter's PMOS is weak too, so
* SMP opens 1.5 to 2.1 ns after the top-plate reset (driven by drv) has opened, which makes the sampling
* instant the top plates' (bottom-plate sampling), and 0.8 ns or more before any VCM switch makes
* (benches/drv_timing.sp, three corners). Output stage sized for SMP of both sides (~0.3 pF of NMOS and
* ~0.3 pF of PMOS gate): about 1 ns edges.
.subckt drv_late IN OUT OUTB VDD VSS
XA1P a IN VDD VDD sg13_lv_pmos w=0.15u l=0.6u ng=1    ; weak: slow rise of a = the late break (~1.7 ns more)
XA1N a IN VSS VSS sg13_lv_nmos w=0.15u l=6u ng=1      ; weak: slow fall of a = the make delay, as drv
XA2P b a VDD VDD sg13_lv_pmos w=0.6u l=1u ng=1        ; the capacitance a charges and discharges
XA2N b a VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1
XBP OUTB b VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2     ; OUTB rise: PMOS halves of the TGs break, ~0.5 ns
XBN OUTB b VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XOP OUT OUTB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2   ; OUT: NMOS halves, ~1 ns into ~0.3 pF
XON OUT OUTB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
.ends drv_late
