* ra: residue amplifier of nova-hush. Open-loop PMOS differential pair with rhigh loads.
* OUTP - OUTN = +G (INP - INN): OUTP is the drain of the INN device.
* Inputs sit on the top plates at VCMT = 0.3 V, so the pair is PMOS. G = gm R_out with gm set by the
* tail (ra_trim, a ratio of the constant-gm current of ra_bias), so G is a ratio of rhigh resistors
* and device sizes. The loads see the loop-filter store of 3 C_LF = 7.8 pF a side (Cu = 1.3 pF;
* C_L ~8.3 pF with the store switches and wiring).
* Linear range (design review F3): the compression of a pair at +-s is set by its gm/ID alone
* (simulated for L = 0.25u..1u: 1.4 % at gm/ID 22, 1.8 % at 24.4, 2.1 % at 26.5, s = 22.7 mV);
* the pair runs in moderate inversion, gm/ID ~22 at tt (~24 at ss_cold), which holds the stored
* compression near 2 % at every corner. That costs current: the same gain at gm/ID 27 would take
* about 20 % less (nova-hush design notes, section residue amplifier: the power trade-off).
* Common mode: the loads R_L meet at M, and M drives the gates of two NMOS sinks at the outputs.
* For the common mode the sinks are diodes (all drain current flows in them); for the difference M
* is a virtual ground and the sinks are their output resistance. No bias node from outside.
.subckt ra INP INN OUTP OUTN TAIL VDD VSS
* input pair: 150u/0.35u per side at ~60 uA (tt): ~0.4 uA/um, gm/ID ~22. L = 0.35u rather than
* 0.5u: the same compression at the same gm/ID (it depends on gm/ID only) with 30 % less gate
* area, so less top-plate load (C_p) and less gate charge pulled off the floating top plates.
* W L = 52 um2: sigma(VT) 0.30 mV. Bulk at VDD: body effect raises VSG, more room for the outputs.
XM1 OUTN INP TAIL VDD sg13_lv_pmos w=150u l=0.35u ng=30
XM2 OUTP INN TAIL VDD sg13_lv_pmos w=150u l=0.35u ng=30
* loads: R_L ~13 kohm each (2u x 19.3u), output to M. With the output resistances of pair and
* sinks R_out ~11 kohm; tau = (R_out + R_switch) C_L ~77 ns at tt: 3.1 tau in the store, 2.06 at
* ss_cold (rhigh +25 %, cap_cmim +10 %), settled fraction 0.87 .. 0.997 over the corners.
XR1 OUTP M VSS rhigh w=2u l=19.3u b=0
XR2 OUTN M VSS rhigh w=2u l=19.3u b=0
* CM sinks, gate on M. The output common mode (~0.36 V) is VGS of a sink plus I R_S; it is a
* compromise: lower and the sinks leave saturation at the low output at ff_hot (80u sinks, common
* mode 0.29 V: 3.2 % compression there), higher and the NMOS store switches lose overdrive at the
* high output at ss_cold. 40u/2u: 100 um2, sigma(VT) 0.39 mV; R_S ~430 ohm (4u x 1.2u) divides
* a sink's contribution to the offset by ~1.5.
XM3 OUTP M SP VSS sg13_lv_nmos w=40u l=2u ng=4
XM4 OUTN M SN VSS sg13_lv_nmos w=40u l=2u ng=4
XRS3 SP VSS VSS rhigh w=4u l=1.2u b=0
XRS4 SN VSS VSS rhigh w=4u l=1.2u b=0
* M to VSS: defines M (and the outputs) while the RA is off; ~1 uA while on
XR0 M VSS VSS rhigh w=0.5u l=110u b=0
* cross-coupled caps (input to in-phase output): cancel the pair's gate-drain overlap times (1 + G)
* and the gate charge that the pair takes from the floating top plates when it turns on. 7u x 7u
* (~75 fF) puts the top-plate attenuation during the store at 0.999 (tt), 1.002 (ss_cold),
* 0.994 (ff_hot) (benches/ra_store.sp, topplate_atten). Linear: it moves only the gain.
XCN1 INP OUTP cap_cmim w=7u l=7u
XCN2 INN OUTN cap_cmim w=7u l=7u
.ends ra
