* ra_bias: constant-gm bias of the residue amplifier (always on while VDD is up).
* Beta multiplier with PMOS ratio devices of the RA pair's type, near its inversion level:
*   I_B = n V_T ln(K) / R_B,  gm(MP1) = ln(K) / R_B  in weak inversion (K = 4); here MP1 sits
*   near moderate inversion
* so the pair, run at the same density, has gm proportional to 1/R_B and G = gm R_L is a ratio
* of two rhigh resistors and of device sizes. I_B (so the RA's current) moves 0.6x .. 1.8x over
* the corners with R_B and temperature; that is the point of the bias.
* VB: gate of the tail mirror (ra_trim, through its hold switch), from its own diode-connected
* finger stacks MR at the tail fingers' L and density.
* Current: 0.2 uA (MP1) + 0.2 uA (MP2) + 0.2 uA (MR) + start-up leak: < 1 uW at 1.2 V.
.subckt ra_bias VB VDD VSS
* ---- core
* MP1: diode near the RA pair's inversion level (0.2 uA in W/L = 4.5; the weak-inversion pair runs
* at about half that density, 47 uA in 2400);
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
* ---- tail-mirror reference: I_B into the diode-connected stacks MR at VB
XMN3 Z VBN VSS VSS sg13_lv_nmos w=4u l=6u ng=1
XMN3C VB X Z VSS sg13_lv_nmos w=1u l=1u ng=1
* MR: three parallel stacks of 21 tail fingers (0.35u x 0.35u, the finger of ra_trim) in series,
* gates on VB. A stack of n identical fingers carries 1/n of one finger's current at the same VSG,
* so each finger of the tail carries 21 / 3 = 7 I_B (~1.4 uA at tt): the mirror ratio is a count of
* identical fingers (design review F1: the first cut's reference was one 0.25u x 1u finger, sigma(VT)
* 4.4 mV, ~5 % of the tail). 7 I_B rather than 12: the weak-inversion pair needs ~94 uA at code 16,
* and a trim of one finger a code needs ~67 fingers there. 63 fingers, 7.7 um2: sigma(VT) ~0.8 mV.
* VB feeds the tail only through the hold switch in ra_trim, which is open during every store: VB
* itself sees no store kick.
XMR0_00 Q0_0 VB VDD VDD sg13_lv_pmos w=0.35u l=0.35u ng=1
XMR0_01 Q0_1 VB Q0_0 VDD sg13_lv_pmos w=0.35u l=0.35u ng=1
XMR0_02 Q0_2 VB Q0_1 VDD sg13_lv_pmos w=0.35u l=0.35u ng=1
XMR0_03 Q0_3 VB Q0_2 VDD sg13_lv_pmos w=0.35u l=0.35u ng=1
XMR0_04 Q0_4 VB Q0_3 VDD sg13_lv_pmos w=0.35u l=0.35u ng=1
XMR0_05 Q0_5 VB Q0_4 VDD sg13_lv_pmos w=0.35u l=0.35u ng=1
XMR0_06 Q0_6 VB Q0_5 VDD sg13_lv_pmos w=0.35u l=0.35u ng=1
XMR0_07 Q0_7 VB Q0_6 VDD sg13_lv_pmos w=0.35u l=0.35u ng=1
XMR0_08 Q0_8 VB Q0_7 VDD sg13_lv_pmos w=0.35u l=0.35u ng=1
XMR0_09 Q0_9 VB Q0_8 VDD sg13_lv_pmos w=0.35u l=0.35u ng=1
XMR0_10 Q0_10 VB Q0_9 VDD sg13_lv_pmos w=0.35u l=0.35u ng=1
XMR0_11 Q0_11 VB Q0_10 VDD sg13_lv_pmos w=0.35u l=0.35u ng=1
XMR0_12 Q0_12 VB Q0_11 VDD sg13_lv_pmos w=0.35u l=0.35u ng=1
XMR0_13 Q0_13 VB Q0_12 VDD sg13_lv_pmos w=0.35u l=0.35u ng=1
XMR0_14 Q0_14 VB Q0_13 VDD sg13_lv_pmos w=0.35u l=0.35u ng=1
XMR0_15 Q0_15 VB Q0_14 VDD sg13_lv_pmos w=0.35u l=0.35u ng=1
XMR0_16 Q0_16 VB Q0_15 VDD sg13_lv_pmos w=0.35u l=0.35u ng=1
XMR0_17 Q0_17 VB Q0_16 VDD sg13_lv_pmos w=0.35u l=0.35u ng=1
XMR0_18 Q0_18 VB Q0_17 VDD sg13_lv_pmos w=0.35u l=0.35u ng=1
XMR0_19 Q0_19 VB Q0_18 VDD sg13_lv_pmos w=0.35u l=0.35u ng=1
XMR0_20 VB VB Q0_19 VDD sg13_lv_pmos w=0.35u l=0.35u ng=1
XMR1_00 Q1_0 VB VDD VDD sg13_lv_pmos w=0.35u l=0.35u ng=1
XMR1_01 Q1_1 VB Q1_0 VDD sg13_lv_pmos w=0.35u l=0.35u ng=1
XMR1_02 Q1_2 VB Q1_1 VDD sg13_lv_pmos w=0.35u l=0.35u ng=1
XMR1_03 Q1_3 VB Q1_2 VDD sg13_lv_pmos w=0.35u l=0.35u ng=1
XMR1_04 Q1_4 VB Q1_3 VDD sg13_lv_pmos w=0.35u l=0.35u ng=1
XMR1_05 Q1_5 VB Q1_4 VDD sg13_lv_pmos w=0.35u l=0.35u ng=1
XMR1_06 Q1_6 VB Q1_5 VDD sg13_lv_pmos w=0.35u l=0.35u ng=1
XMR1_07 Q1_7 VB Q1_6 VDD sg13_lv_pmos w=0.35u l=0.35u ng=1
XMR1_08 Q1_8 VB Q1_7 VDD sg13_lv_pmos w=0.35u l=0.35u ng=1
XMR1_09 Q1_9 VB Q1_8 VDD sg13_lv_pmos w=0.35u l=0.35u ng=1
XMR1_10 Q1_10 VB Q1_9 VDD sg13_lv_pmos w=0.35u l=0.35u ng=1
XMR1_11 Q1_11 VB Q1_10 VDD sg13_lv_pmos w=0.35u l=0.35u ng=1
XMR1_12 Q1_12 VB Q1_11 VDD sg13_lv_pmos w=0.35u l=0.35u ng=1
XMR1_13 Q1_13 VB Q1_12 VDD sg13_lv_pmos w=0.35u l=0.35u ng=1
XMR1_14 Q1_14 VB Q1_13 VDD sg13_lv_pmos w=0.35u l=0.35u ng=1
XMR1_15 Q1_15 VB Q1_14 VDD sg13_lv_pmos w=0.35u l=0.35u ng=1
XMR1_16 Q1_16 VB Q1_15 VDD sg13_lv_pmos w=0.35u l=0.35u ng=1
XMR1_17 Q1_17 VB Q1_16 VDD sg13_lv_pmos w=0.35u l=0.35u ng=1
XMR1_18 Q1_18 VB Q1_17 VDD sg13_lv_pmos w=0.35u l=0.35u ng=1
XMR1_19 Q1_19 VB Q1_18 VDD sg13_lv_pmos w=0.35u l=0.35u ng=1
XMR1_20 VB VB Q1_19 VDD sg13_lv_pmos w=0.35u l=0.35u ng=1
XMR2_00 Q2_0 VB VDD VDD sg13_lv_pmos w=0.35u l=0.35u ng=1
XMR2_01 Q2_1 VB Q2_0 VDD sg13_lv_pmos w=0.35u l=0.35u ng=1
XMR2_02 Q2_2 VB Q2_1 VDD sg13_lv_pmos w=0.35u l=0.35u ng=1
XMR2_03 Q2_3 VB Q2_2 VDD sg13_lv_pmos w=0.35u l=0.35u ng=1
XMR2_04 Q2_4 VB Q2_3 VDD sg13_lv_pmos w=0.35u l=0.35u ng=1
XMR2_05 Q2_5 VB Q2_4 VDD sg13_lv_pmos w=0.35u l=0.35u ng=1
XMR2_06 Q2_6 VB Q2_5 VDD sg13_lv_pmos w=0.35u l=0.35u ng=1
XMR2_07 Q2_7 VB Q2_6 VDD sg13_lv_pmos w=0.35u l=0.35u ng=1
XMR2_08 Q2_8 VB Q2_7 VDD sg13_lv_pmos w=0.35u l=0.35u ng=1
XMR2_09 Q2_9 VB Q2_8 VDD sg13_lv_pmos w=0.35u l=0.35u ng=1
XMR2_10 Q2_10 VB Q2_9 VDD sg13_lv_pmos w=0.35u l=0.35u ng=1
XMR2_11 Q2_11 VB Q2_10 VDD sg13_lv_pmos w=0.35u l=0.35u ng=1
XMR2_12 Q2_12 VB Q2_11 VDD sg13_lv_pmos w=0.35u l=0.35u ng=1
XMR2_13 Q2_13 VB Q2_12 VDD sg13_lv_pmos w=0.35u l=0.35u ng=1
XMR2_14 Q2_14 VB Q2_13 VDD sg13_lv_pmos w=0.35u l=0.35u ng=1
XMR2_15 Q2_15 VB Q2_14 VDD sg13_lv_pmos w=0.35u l=0.35u ng=1
XMR2_16 Q2_16 VB Q2_15 VDD sg13_lv_pmos w=0.35u l=0.35u ng=1
XMR2_17 Q2_17 VB Q2_16 VDD sg13_lv_pmos w=0.35u l=0.35u ng=1
XMR2_18 Q2_18 VB Q2_17 VDD sg13_lv_pmos w=0.35u l=0.35u ng=1
XMR2_19 Q2_19 VB Q2_18 VDD sg13_lv_pmos w=0.35u l=0.35u ng=1
XMR2_20 VB VB Q2_19 VDD sg13_lv_pmos w=0.35u l=0.35u ng=1
* No decoupling capacitor on VB: the reservoir is on the held node in ra_trim.
* ---- start-up: while VBN is low, SU is high and MS2 pulls current from VP into VBN
* MS0: weak pull-up, tens of nA (long L, gate at VSS): the only current the start-up draws
XMS0 SU VSS VDD VDD sg13_lv_pmos w=0.15u l=100u ng=1
* MS1: pulls SU down once VBN has risen (bias running)
XMS1 SU VBN VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1
* MS2: the kick path VP -> X; off (VGS < 0) once SU is low
XMS2 VP SU X VSS sg13_lv_nmos w=0.3u l=0.5u ng=1
.ends ra_bias
