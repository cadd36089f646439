* ra: residue amplifier of nova-hush. Open-loop PMOS differential pair with rhigh loads.
* OUTP - OUTN = +G (INP - INN): OUTP is the drain of the INN device.
* Inputs sit on the top plates at VCMT = 0.3 V, so the pair is PMOS; it runs in weak inversion
* (gm/ID about 27 /V at tt) so that its gain follows the tail current that ra_trim sets.
* G = gm R_eff; gm tracks 1/R_B of ra_bias (same rhigh), so G is set mostly by ratios.
* The loads see the loop-filter store of 3 C_LF = 6 pF a side (C_L ~6.5 pF with parasitics).
* Common mode: the loads R_L meet at M, and M drives the gates of two NMOS sinks at the outputs.
* For the common mode the sinks are diodes (all drain current flows in them, VOCM ~ 0.33 V at every
* corner, following the tail code only weakly); for the difference M is a virtual ground and the
* sinks are their output resistance. The pair stays in saturation at ff_hot, the NMOS store
* switches conduct at ss_cold, and nothing is biased from outside (no bias node to kick).
.subckt ra INP INN OUTP OUTN TAIL VDD VSS
* input pair: 450u/0.5u per side at ~40 uA: ~0.09 uA/um, weak inversion (gm/ID ~27 at tt; at
* 300u the gain at code 31 fell short of +20 % at ff_hot); W L = 225 um2: sigma(VT) = 0.15 mV.
* Bulk at VDD: body effect raises VSG by ~80 mV, more room under the source for the outputs.
XM1 OUTN INP TAIL VDD sg13_lv_pmos w=450u l=0.5u ng=45
XM2 OUTP INN TAIL VDD sg13_lv_pmos w=450u l=0.5u ng=45
* loads: R_L ~14 kohm each, output to M (the differential virtual ground); with the output
* resistances of pair and sinks R_eff ~12 kohm, R_eff C_L ~78 ns at tt (3.1 tau in the store,
* 2.0 at ss_cold: rhigh +33 %, cap_cmim +10 %)
XR1 OUTP M VSS rhigh w=2u l=20u b=0
XR2 OUTN M VSS rhigh w=2u l=20u b=0
* CM sinks: gate on M. At the low end of the output swing (VOCM - G s / 2) a sink has
* VDS = VGS - G s / 2 whatever R_S is, so VGS must exceed ~0.28 V: W/L = 25 (VGS ~0.31 V at tt; at
* W/L = 50 the sinks fell into triode at ff_hot and the gain compressed 5.8 % at s; at W/L = 10 the
* common mode rose to 0.42 V and the pair's high side left saturation). 2u long:
* small gate area on M, the common mode settles in ~10 ns at each enable.
* Degeneration R_S ~1.1 kohm (4u x 3.2u: at 2u x 1.6u its mismatch gave ~0.5 mV of offset):
* output resistance ~2 r_o >> R_L, so that G follows the tail code;
* VOCM = VGS + I R_S ~ 0.35 V.
XM3 OUTP M SP VSS sg13_lv_nmos w=50u l=2u ng=5
XM4 OUTN M SN VSS sg13_lv_nmos w=50u l=2u ng=5
XRS3 SP VSS VSS rhigh w=4u l=3.2u b=0
XRS4 SN VSS VSS rhigh w=4u l=3.2u b=0
* M to VSS: defines M (and the outputs) while the RA is off; ~1 uA while on
XR0 M VSS VSS rhigh w=0.5u l=110u b=0
* cross-coupled caps: the pair's gate-drain overlap (~0.12 pF) times (1 + G) would pull ~7 % of
* the residue off the floating top plates while the RA is on, and the pair's gate charge, which
* grows when it turns on, takes another ~5 %. A cap_cmim from each input to the in-phase output
* (INP-OUTP, INN-OUTN) cancels the first and, at ~0.2 pF, most of the second: charge C_N G u/2
* comes back onto each plate as the outputs rise (a weak positive feedback through the plates,
* loop gain ~0.05). Linear, so it moves only the gain, which the trim absorbs.
XCN1 INP OUTP cap_cmim w=11.5u l=11.5u
XCN2 INN OUTN cap_cmim w=11.5u l=11.5u
.ends ra
