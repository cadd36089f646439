* ra_trim: tail current of the residue amplifier, a 5-bit binary current DAC mirrored from VB.
* Tail = (20 + code) units of ~1.8 uA: code 16 = 36 units (nominal), code 0 = 0.56, 31 = 1.42 of it.
* The gain follows the tail to the 0.6..0.8 power (gm/ID falls as the density rises, the output
* resistances fall with current). With eleven-finger units and a decoupled VB the stored gain ran
* -38/+28 % (tt) around code 16 (benches/ra_store.sp); once VB lost its decoupling capacitor, each
* store's kick raised the gain at code 16 by about 22 % in the converter (untrimmed bench, tt: +24 %)
* and calibration ended at code 8: the unit is now nine fingers (x 0.82 of the current), which brings
* code 16 back near G0 and keeps both ends of the range for corners and mismatch.
* Each bit is its own device (own mismatch draw, no m=). Unit = nine 0.25u/1u fingers, the
* finger of the reference diode in ra_bias (equal narrow-width effects: with 1u units and a 0.16u
* diode the mirror ratio moved -26 % / +31 % over the corners); bit k = 2^k units.
* Short L, ~0.8 uA/um: the drain-side channel charge that each enable moves onto VB stays small
* (2u-long units at 0.6 uA/um pulled VB down 65 mV at each enable).
* TkB low selects bit k (PMOS switch); ENB low enables the whole tail (fast enable: the mirror
* gate VB stays biased, only the drains switch). EN is not used inside (kept for the interface).
.subckt ra_trim T4 T4B T3 T3B T2 T2B T1 T1B T0 T0B EN ENB VB TAIL VDD VSS
* ---- fixed part: 20 units as 16 + 4-unit devices (sigma(VT) 1.3 mV a unit, ~1.5 %)
XMF0 TS VB VDD VDD sg13_lv_pmos w=36u l=1u ng=144
XMF1 TS VB VDD VDD sg13_lv_pmos w=9u l=1u ng=36
* ---- binary part, code units
XMB4 D4 VB VDD VDD sg13_lv_pmos w=36u l=1u ng=144
XMB3 D3 VB VDD VDD sg13_lv_pmos w=18u l=1u ng=72
XMB2 D2 VB VDD VDD sg13_lv_pmos w=9u l=1u ng=36
XMB1 D1 VB VDD VDD sg13_lv_pmos w=4.5u l=1u ng=18
XMB0 D0 VB VDD VDD sg13_lv_pmos w=2.25u l=1u ng=9
* dummies at the array ends (off: gate at VDD)
XMD0 VDD VDD VDD VDD sg13_lv_pmos w=2.25u l=1u ng=9
XMD1 VDD VDD VDD VDD sg13_lv_pmos w=2.25u l=1u ng=9
* ---- bit switches (static during operation): width ~ current, drop < 10 mV
XS4 TS T4B D4 VDD sg13_lv_pmos w=4u l=0.13u ng=2
XS3 TS T3B D3 VDD sg13_lv_pmos w=2u l=0.13u ng=1
XS2 TS T2B D2 VDD sg13_lv_pmos w=1u l=0.13u ng=1
XS1 TS T1B D1 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XS0 TS T0B D0 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
* ---- enable switch: ~100 uA at < 15 mV drop
XSEN TAIL ENB TS VDD sg13_lv_pmos w=24u l=0.13u ng=4
.ends ra_trim
