* ra: residue amplifier of nova-hush. Open-loop PMOS differential pair with rhigh loads.
* OUTP - OUTN = +G (INP - INN): OUTP is the drain of the INN device.
* Inputs sit on the top plates at VCMT = 0.3 V, so the pair is PMOS. G = gm R_out with gm set by the
* tail (ra_trim, a ratio of the constant-gm current of ra_bias), so G is a ratio of rhigh resistors
* and device sizes. The loads see the loop-filter store of 3 C_LF = 7.8 pF a side (Cu = 1.3 pF;
* C_L ~8.8 pF with the store switches, wiring and the RA's own ~0.6 pF).
* Power (specification, power row): a store costs E = 2 N_tau G C_L VDD / (gm/ID), so at this load
* only a pair in weak inversion fits the converter's 25 uW. The pair runs at gm/ID ~28.5 (tt); the
* RA and its bias take 14.75 uW at tt (the moderate-inversion pair of gm/ID 21 took 18.85 uW).
* Linear range: the compression of a pair at +-s is set by its gm/ID (1.4 % at 21, ~2.5 % at 28.5,
* s = 22.7 mV); at 2.45 / 3.39 / 3.10 % (tt / ss_cold / ff_hot) it misses the plan's 2 % line, which
* gives way to the binding power row (listed as unmet with its figure).
* Common mode: the loads R_L meet at M, and M drives the gates of two NMOS sinks at the outputs.
* For the common mode the sinks are diodes (all drain current flows in them); for the difference M
* is a virtual ground and the sinks are their output resistance. No bias node from outside.
.subckt ra INP INN OUTP OUTN TAIL VDD VSS
* input pair: 600u/0.25u per side at ~47 uA (tt): ~0.08 uA/um, weak inversion, gm/ID ~28.5.
* Width: gm/ID rises with W (27.7 at 450u, 28.4 at 600u, 28.9 at 800u at 0.25u) while the output
* load grows ~0.9 fF/um (gate-drain overlap 0.39 fF/um, the cross cap that cancels it, drain
* junction); the store energy C_L / (gm/ID) is flat from ~600u on. L = 0.25u: the same gm/ID as
* 0.35u with half the gate area, so a smaller cross cap, less C_p and less gate charge off the top
* plates (0.35u: 1.2 % more store energy). W L = 150 um2: sigma(VT) 0.18 mV a device.
* Bulk at VDD: body effect raises VSG, more room for the outputs.
XM1 OUTN INP TAIL VDD sg13_lv_pmos w=600u l=0.25u ng=60
XM2 OUTP INN TAIL VDD sg13_lv_pmos w=600u l=0.25u ng=60
* loads: R_L ~12 kohm each (2u x 16.6u), output to M. With the output resistances of pair and
* sinks (~35 kohm) R_out ~8.9 kohm; tau = (R_out + R_switch) C_L ~79 ns at tt: ~3.05 tau in the
* store, ~2.0 at ss_cold (rhigh +25 %, cap_cmim +10 %, slower store switches), which sets R_L.
XR1 OUTP M VSS rhigh w=2u l=16.6u b=0
XR2 OUTN M VSS rhigh w=2u l=16.6u b=0
* CM sinks, gate on M. The output common mode (~0.36 V at tt) is VGS of a sink plus I R_S; it is
* a compromise: lower and the sinks leave saturation at the low output at ff_hot (80u/2u sinks with
* 4u x 1.2u: common mode 0.28 V there, 5.8 % compression), higher and the NMOS store switches lose
* overdrive at the high output at ss_cold and the pair's VSD shrinks. 40u/2.7u (W/L 15 for the
* ~47 uA a side of the weak-inversion pair): 108 um2, sigma(VT) 0.38 mV; R_S ~590 ohm (4u x 1.6u)
* divides a sink's contribution to the offset by ~1.4 (input-referred ~0.12 mV a sink).
XM3 OUTP M SP VSS sg13_lv_nmos w=40u l=2.7u ng=4
XM4 OUTN M SN VSS sg13_lv_nmos w=40u l=2.7u ng=4
XRS3 SP VSS VSS rhigh w=4u l=1.6u b=0
XRS4 SN VSS VSS rhigh w=4u l=1.6u b=0
* M to VSS: defines M (and the outputs) while the RA is off; ~1 uA while on
XR0 M VSS VSS rhigh w=0.5u l=110u b=0
* cross-coupled caps (input to in-phase output): cancel the pair's gate-drain overlap times (1 + G)
* (~0.23 pF a side at 600u) and the gate charge that the pair takes from the floating top plates
* when it turns on. 12.65u x 12.65u (~0.24 pF) puts the top-plate attenuation during the store at
* 0.997 (tt), 1.007 (ss_cold), 0.982 (ff_hot) (benches/ra_store.sp, topplate_atten). Linear: it
* moves only the gain.
XCN1 INP OUTP cap_cmim w=12.65u l=12.65u
XCN2 INN OUTN cap_cmim w=12.65u l=12.65u
.ends ra
