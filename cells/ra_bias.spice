*==============================================================================
* ra_bias.spice  constant-gm bias of the residue amplifier
*==============================================================================
* I_B = n V_T ln(K) / R_B from a beta multiplier whose PMOS ratio devices run near the RA pair's
* inversion level, so the pair's gm follows 1/R_B and G = gm R_L is a ratio of two rhigh resistors
* and of device sizes. I_B moves 0.6x .. 1.8x over the corners with R_B and temperature: that is
* the point of the bias. VB is the gate of the tail mirror (ra_trim, through its hold switch),
* set by diode-connected stacks of the tail's own finger.
.subckt ra_bias VB VDD VSS

*---- core --------------------------------------------------------------------
XMP1  VP   VP   VDD  VDD  sg13_lv_pmos  w=9u    l=2u    ng=2   ; 0.2 uA in W/L 4.5, near the pair's inversion level; 18 um2: sigma(VT) 0.5 mV against ~50 mV on R_B
XMP2  X    VP   RS   RS   sg13_lv_pmos  w=36u   l=2u    ng=8   ; K = 4 units of MP1, bulk on source: no body effect in the ratio
XRB   VDD  RS   VSS       rhigh         w=1u    l=170u  b=0    ; ~240 kohm, the R_L material: G tracks R_L / R_B

* The cascodes hold the drains of MN1 and MN3 at VBN, so the three sinks carry exactly their size
* ratio (plain, VP at ~0.85 V against VBN at ~0.26 V made MN1 and MN2 differ by 17 %, and by an
* amount that moved with temperature)
XMN1  Y    VBN  VSS  VSS  sg13_lv_nmos  w=4u    l=6u    ng=1   ; 24 um2: sigma(VT) 0.8 mV, ~2 % of I_B
XMN1C VP   X    Y    VSS  sg13_lv_nmos  w=1u    l=1u    ng=1
XMN2  VBN  VBN  VSS  VSS  sg13_lv_nmos  w=4u    l=6u    ng=1
XMN2C X    X    VBN  VSS  sg13_lv_nmos  w=1u    l=1u    ng=1   ; diode: X = VBN + VGS biases both cascodes

*---- tail-mirror reference: 2 I_B into four stacks MR at VB -------------------
XMN3  Z    VBN  VSS  VSS  sg13_lv_nmos  w=8u    l=6u    ng=2   ; two MN2 units: 2 I_B
XMN3C VB   X    Z    VSS  sg13_lv_nmos  w=2u    l=1u    ng=1   ; MN1C's density at twice its current

* MR: four parallel stacks of 14 tail fingers (0.35u x 0.35u, ra_trim's finger) in series, gates on
* VB. A stack of n fingers carries 1/n of a finger's current at the same VSG, so a tail finger
* carries 14 / 4 x 2 I_B = 7 I_B (~1.4 uA at tt): the mirror ratio is a count of identical fingers.
* 7 I_B puts the weak-inversion pair's ~94 uA at code 16 in 67 fingers, one finger a trim code.
* 2 I_B sets the stacks' 1/gm (~0.33 Mohm at ss_cold), which with ra_trim's hold switch charges the
* held gate's 2 pF after a supply ramp. 56 fingers, 6.9 um2: sigma(VT) ~0.8 mV.
XMR0_00 Q0_0  VB   VDD   VDD  sg13_lv_pmos  w=0.35u l=0.35u ng=1
XMR0_01 Q0_1  VB   Q0_0  VDD  sg13_lv_pmos  w=0.35u l=0.35u ng=1
XMR0_02 Q0_2  VB   Q0_1  VDD  sg13_lv_pmos  w=0.35u l=0.35u ng=1
XMR0_03 Q0_3  VB   Q0_2  VDD  sg13_lv_pmos  w=0.35u l=0.35u ng=1
XMR0_04 Q0_4  VB   Q0_3  VDD  sg13_lv_pmos  w=0.35u l=0.35u ng=1
XMR0_05 Q0_5  VB   Q0_4  VDD  sg13_lv_pmos  w=0.35u l=0.35u ng=1
XMR0_06 Q0_6  VB   Q0_5  VDD  sg13_lv_pmos  w=0.35u l=0.35u ng=1
XMR0_07 Q0_7  VB   Q0_6  VDD  sg13_lv_pmos  w=0.35u l=0.35u ng=1
XMR0_08 Q0_8  VB   Q0_7  VDD  sg13_lv_pmos  w=0.35u l=0.35u ng=1
XMR0_09 Q0_9  VB   Q0_8  VDD  sg13_lv_pmos  w=0.35u l=0.35u ng=1
XMR0_10 Q0_10 VB   Q0_9  VDD  sg13_lv_pmos  w=0.35u l=0.35u ng=1
XMR0_11 Q0_11 VB   Q0_10 VDD  sg13_lv_pmos  w=0.35u l=0.35u ng=1
XMR0_12 Q0_12 VB   Q0_11 VDD  sg13_lv_pmos  w=0.35u l=0.35u ng=1
XMR0_13 VB    VB   Q0_12 VDD  sg13_lv_pmos  w=0.35u l=0.35u ng=1
XMR1_00 Q1_0  VB   VDD   VDD  sg13_lv_pmos  w=0.35u l=0.35u ng=1
XMR1_01 Q1_1  VB   Q1_0  VDD  sg13_lv_pmos  w=0.35u l=0.35u ng=1
XMR1_02 Q1_2  VB   Q1_1  VDD  sg13_lv_pmos  w=0.35u l=0.35u ng=1
XMR1_03 Q1_3  VB   Q1_2  VDD  sg13_lv_pmos  w=0.35u l=0.35u ng=1
XMR1_04 Q1_4  VB   Q1_3  VDD  sg13_lv_pmos  w=0.35u l=0.35u ng=1
XMR1_05 Q1_5  VB   Q1_4  VDD  sg13_lv_pmos  w=0.35u l=0.35u ng=1
XMR1_06 Q1_6  VB   Q1_5  VDD  sg13_lv_pmos  w=0.35u l=0.35u ng=1
XMR1_07 Q1_7  VB   Q1_6  VDD  sg13_lv_pmos  w=0.35u l=0.35u ng=1
XMR1_08 Q1_8  VB   Q1_7  VDD  sg13_lv_pmos  w=0.35u l=0.35u ng=1
XMR1_09 Q1_9  VB   Q1_8  VDD  sg13_lv_pmos  w=0.35u l=0.35u ng=1
XMR1_10 Q1_10 VB   Q1_9  VDD  sg13_lv_pmos  w=0.35u l=0.35u ng=1
XMR1_11 Q1_11 VB   Q1_10 VDD  sg13_lv_pmos  w=0.35u l=0.35u ng=1
XMR1_12 Q1_12 VB   Q1_11 VDD  sg13_lv_pmos  w=0.35u l=0.35u ng=1
XMR1_13 VB    VB   Q1_12 VDD  sg13_lv_pmos  w=0.35u l=0.35u ng=1
XMR2_00 Q2_0  VB   VDD   VDD  sg13_lv_pmos  w=0.35u l=0.35u ng=1
XMR2_01 Q2_1  VB   Q2_0  VDD  sg13_lv_pmos  w=0.35u l=0.35u ng=1
XMR2_02 Q2_2  VB   Q2_1  VDD  sg13_lv_pmos  w=0.35u l=0.35u ng=1
XMR2_03 Q2_3  VB   Q2_2  VDD  sg13_lv_pmos  w=0.35u l=0.35u ng=1
XMR2_04 Q2_4  VB   Q2_3  VDD  sg13_lv_pmos  w=0.35u l=0.35u ng=1
XMR2_05 Q2_5  VB   Q2_4  VDD  sg13_lv_pmos  w=0.35u l=0.35u ng=1
XMR2_06 Q2_6  VB   Q2_5  VDD  sg13_lv_pmos  w=0.35u l=0.35u ng=1
XMR2_07 Q2_7  VB   Q2_6  VDD  sg13_lv_pmos  w=0.35u l=0.35u ng=1
XMR2_08 Q2_8  VB   Q2_7  VDD  sg13_lv_pmos  w=0.35u l=0.35u ng=1
XMR2_09 Q2_9  VB   Q2_8  VDD  sg13_lv_pmos  w=0.35u l=0.35u ng=1
XMR2_10 Q2_10 VB   Q2_9  VDD  sg13_lv_pmos  w=0.35u l=0.35u ng=1
XMR2_11 Q2_11 VB   Q2_10 VDD  sg13_lv_pmos  w=0.35u l=0.35u ng=1
XMR2_12 Q2_12 VB   Q2_11 VDD  sg13_lv_pmos  w=0.35u l=0.35u ng=1
XMR2_13 VB    VB   Q2_12 VDD  sg13_lv_pmos  w=0.35u l=0.35u ng=1
XMR3_00 Q3_0  VB   VDD   VDD  sg13_lv_pmos  w=0.35u l=0.35u ng=1
XMR3_01 Q3_1  VB   Q3_0  VDD  sg13_lv_pmos  w=0.35u l=0.35u ng=1
XMR3_02 Q3_2  VB   Q3_1  VDD  sg13_lv_pmos  w=0.35u l=0.35u ng=1
XMR3_03 Q3_3  VB   Q3_2  VDD  sg13_lv_pmos  w=0.35u l=0.35u ng=1
XMR3_04 Q3_4  VB   Q3_3  VDD  sg13_lv_pmos  w=0.35u l=0.35u ng=1
XMR3_05 Q3_5  VB   Q3_4  VDD  sg13_lv_pmos  w=0.35u l=0.35u ng=1
XMR3_06 Q3_6  VB   Q3_5  VDD  sg13_lv_pmos  w=0.35u l=0.35u ng=1
XMR3_07 Q3_7  VB   Q3_6  VDD  sg13_lv_pmos  w=0.35u l=0.35u ng=1
XMR3_08 Q3_8  VB   Q3_7  VDD  sg13_lv_pmos  w=0.35u l=0.35u ng=1
XMR3_09 Q3_9  VB   Q3_8  VDD  sg13_lv_pmos  w=0.35u l=0.35u ng=1
XMR3_10 Q3_10 VB   Q3_9  VDD  sg13_lv_pmos  w=0.35u l=0.35u ng=1
XMR3_11 Q3_11 VB   Q3_10 VDD  sg13_lv_pmos  w=0.35u l=0.35u ng=1
XMR3_12 Q3_12 VB   Q3_11 VDD  sg13_lv_pmos  w=0.35u l=0.35u ng=1
XMR3_13 VB    VB   Q3_12 VDD  sg13_lv_pmos  w=0.35u l=0.35u ng=1

* VB has no decoupling capacitor: the reservoir is C_R on the held node in ra_trim

*---- start-up ----------------------------------------------------------------
* While VBN is low, SU is high and MS2 pulls current from VP into X
XMS0  SU   VSS  VDD  VDD  sg13_lv_pmos  w=0.15u l=100u  ng=1   ; tens of nA, the only current the start-up draws
XMS1  SU   VBN  VSS  VSS  sg13_lv_nmos  w=4u    l=0.5u  ng=1   ; pulls SU down once the bias runs
XMS2  VP   SU   X    VSS  sg13_lv_nmos  w=0.3u  l=0.5u  ng=1   ; the kick path, off once SU is low
.ends ra_bias
