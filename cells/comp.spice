* comp: StrongARM comparator with PMOS input (input common mode VCMT = 0.3 V) and a set/reset output latch.
* CLK high evaluates, CLK low resets the StrongARM (x1, x2, o1, o2 to VSS) while the output latch holds.
* o1/o2 reach the output latch through equal inverters.
* OUTP = 1 when V(INP) > V(INN): INP higher -> M1 carries less -> x2/o2 win -> o2 sets the latch.
* Fully dynamic: no static current; VB (bias for an optional preamplifier) is not used in this cut.
* Offset (tt, from gate-offset sensitivities): the input pair's sigma(dVt) = 2.2 mV*um*sqrt(2)/sqrt(W*L)
* = 0.78 mV at 16u x 1u comes in whole; the PMOS latch pair's (1.8 mV raw) times ~0.32 and the NMOS latch
* pair's (2.25 mV raw) times ~0.19 (the integration gain of the pair). Bigger latch devices cut these
* further but load o1/o2, whose swing is most of the energy a decision; this is the balance at ~1 mV, ~1.2 uW.
.subckt comp INP INN CLK OUTP OUTN VB VDD VSS
* --- clock buffer (counted in the comparator's power): ckb low = evaluate
XCKP ckb CLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1   ; drives tail + 4 reset gates (~5 fF), sub-ns edge
XCKN ckb CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* --- tail: a switch with long L, which sets the evaluation current and so gm/I of the pair
XMT ts ckb VDD VDD sg13_lv_pmos w=0.5u l=2u ng=1     ; long-L switch: sets ~15 uA at tt, decision ~20 ns
* --- input pair, bulk on its source node (no body effect: headroom at 1.08 V / 0 C with inputs at 0.3 V)
XM1 x1 INP ts ts sg13_lv_pmos w=16u l=1u ng=4          ; W*L = 16 um2: 0.78 mV sigma; ~0.2 mV rms noise (est.)
XM2 x2 INN ts ts sg13_lv_pmos w=16u l=1u ng=4
* --- latch: PMOS cross pair (sources on x1/x2), NMOS cross pair to VSS
XM3 o1 o2 x1 VDD sg13_lv_pmos w=3u l=1u ng=1           ; 3 um2: 1.8 mV raw sigma, x ~0.32 at the input
XM4 o2 o1 x2 VDD sg13_lv_pmos w=3u l=1u ng=1
XM5 o1 o2 VSS VSS sg13_lv_nmos w=4u l=1.5u ng=1         ; 6 um2: 2.25 mV raw sigma, x ~0.19 at the input
XM6 o2 o1 VSS VSS sg13_lv_nmos w=4u l=1.5u ng=1
* --- reset switches: x1, x2, o1, o2 to VSS while CLK is low
XR1 x1 ckb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1     ; small: 10 fF nodes reset in well under 1 ns
XR2 x2 ckb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XR3 o1 ckb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XR4 o2 ckb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* --- o1/o2 buffered by equal inverters: both start low every cycle, so o1 and o2 always see the same load
*     whatever the latch holds (a latch input straight on o1/o2 loads it by its state: hysteresis)
XI1P o1b o1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1    ; small load on o1/o2; drives one 1u gate
XI1N o1b o1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XI2P o2b o2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XI2N o2b o2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* --- output latch: two cross-coupled inverters, set and reset by a PMOS each (ratioed, no series stack).
*     o2b low pulls OUTP up (OUTP = 1), o1b low pulls OUTN up (OUTP = 0); both high (reset phase): hold.
*     The first cut's NAND SR latch had a two-NMOS stack whose middle node (a few tenths of a fF) floated
*     and was kicked about 0.23 V below VSS by both gates falling when OUTP rose; the converter transient
*     stopped there ("timestep too small", cause unrecorded, 12 ns after COMP_CLK rose at a 196 mV
*     decision; design review F4). This latch has no node that floats.
XS1 OUTP o2b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1     ; set: outdrives XL1N (W/L 7.7 against 0.6)
XS2 OUTN o1b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1     ; reset
XL1P OUTP OUTN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ; hold OUTP high
XL1N OUTP OUTN VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1  ; hold OUTP low: weak (long) so that XS1 overrides it
XL2P OUTN OUTP VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XL2N OUTN OUTP VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1
.ends comp
