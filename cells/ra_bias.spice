* ra_bias: constant-gm bias of the residue amplifier (always on while VDD is up).
* Beta multiplier with PMOS ratio devices of the RA pair's type, length and current density:
*   I_B = n V_T ln(K) / R_B,  gm(MP1) = ln(K) / R_B  in weak inversion (K = 4); here MP1 sits
*   near moderate inversion
* so the pair, run at the same density, has gm proportional to 1/R_B and G = gm R_L is a ratio
* of two rhigh resistors and of device sizes. I_B (so the RA's current) moves 0.6x .. 1.8x over
* the corners with R_B and temperature; that is the point of the bias.
* VB: gate of the tail mirror (ra_trim), from its own diode MP3 at the tail devices' L and density.
* Current: 0.2 uA (MP1) + 0.2 uA (MP2) + 0.2 uA (MP3) + start-up leak: < 1 uW at 1.2 V.
.subckt ra_bias VB VDD VSS
* ---- core
* MP1: diode at the RA pair's inversion level (0.2 uA in W/L = 4.5, as the pair's 40 uA in 900);
* 9u/2u rather than 2.25u/0.5u: sigma(VT) 0.5 mV against the ~50 mV across R_B (2 mV gave ~4.5 %
* of I_B and of the gain from sample to sample)
XMP1 VP VP VDD VDD sg13_lv_pmos w=9u l=2u ng=2
* MP2: K = 4 units of MP1, source on R_B, bulk on its own source (no body effect in the ratio)
XMP2 X VP RS RS sg13_lv_pmos w=36u l=2u ng=8
* R_B: ~240 kohm rhigh, sets I_B = 0.2 uA at tt (same material as R_L: G tracks R_L / R_B)
XRB VDD RS VSS rhigh w=1u l=170u b=0
* NMOS mirror (4u/6u: sigma(VT) 0.8 mV, ~2 % of current), cascoded: MN2C (diode on MN2) sets X = VBN + VGS, and the cascodes MN1C, MN3C hold
* the drains of MN1, MN3 at ~VBN, so all three carry the same current (plain, the drains at VP
* ~0.85 V and VBN ~0.26 V made the currents differ by 17 % even at L = 6u, and by an amount that
* moved with temperature: gm(MP1) R_B fell 6.6 % from 0 to 70 C at ff).
XMN1 Y VBN VSS VSS sg13_lv_nmos w=4u l=6u ng=1
XMN1C VP X Y VSS sg13_lv_nmos w=1u l=1u ng=1
XMN2 VBN VBN VSS VSS sg13_lv_nmos w=4u l=6u ng=1
XMN2C X X VBN VSS sg13_lv_nmos w=1u l=1u ng=1
* ---- tail-mirror reference: I_B into the diode MP3 at the tail units' L and density
XMN3 Z VBN VSS VSS sg13_lv_nmos w=4u l=6u ng=1
XMN3C VB X Z VSS sg13_lv_nmos w=1u l=1u ng=1
* MP3: one 0.25u/1u finger = 1/9 of a tail unit (nine such fingers) at 0.2 uA: a unit carries
* ~1.8 uA. Its mismatch scales the whole tail: L = 1u (gm/ID ~11, sigma(VT) 4.4 mV) keeps that
* near 5 %; at 0.5u it was ~9 % and the untrimmed gain spread 10 % sigma.
XMP3 VB VB VDD VDD sg13_lv_pmos w=0.25u l=1u ng=1
* No decoupling capacitor on VB. Each enable moves the tail devices' drain-side channel charge onto
* VB; a reservoir (an 800 um2 PMOS gate was tried) keeps that kick small, but VB then recovers with
* C/gm(MP3) of several conversions, so its average fell 44 mV over the first ten conversions after
* reset and the two calibration passes saw different gains at the same code (cal bench, ss_cold:
* pass A ended at 29, pass B at 19). Without it VB's only load is the tail gates, it recovers within
* a fraction of a conversion, and every store sees the same periodic kick, which the trim absorbs.
* ---- start-up: while VBN is low, SU is high and MS2 pulls current from VP into VBN
* MS0: weak pull-up, tens of nA (long L, gate at VSS): the only current the start-up draws
XMS0 SU VSS VDD VDD sg13_lv_pmos w=0.15u l=100u ng=1
* MS1: pulls SU down once VBN has risen (bias running)
XMS1 SU VBN VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1
* MS2: the kick path VP -> X; off (VGS < 0) once SU is low
XMS2 VP SU X VSS sg13_lv_nmos w=0.3u l=0.5u ng=1
.ends ra_bias
