nova-hush coef: loop-filter coefficients from node voltages around the CDAC code steps (TEST = 11)
* Row lf_coefficients (coef.coef_err_pct). The controller calibrates exactly as in TEST 00 (conversions
* 0..10), then converts; every 8th normal conversion (18, 26) leaves the half-LSB unit's step out
* (both half-LSB units to VREFP at P6: a residue step of one unit, design review R9). benches/coef_post.py
* fits v[n] = c + a1 u[n-1] + a2 u[n-2] from the top plates after the share and the residues stored on
* the loop-filter capacitors, and compares (a1, a2) with model/charge_sharing.py at G and C_p measured in
* this run.
* Input: DC, 0.03 V (between two code centres, as the dc bench's middle input): the input term is one
* constant of the fit, and with the loop's error feedback and the steps u[n-1] and u[n-2] stay far from
* collinear (an ideal-loop trial of the same sequence: correlation -0.2, condition number about 4).
* 30 whole conversions: normal conversions 12..29 give 18 fit points (conversion 11 shares Cr3 from its
* reset state), and both steps' residues enter the fit as u[n-1] and as u[n-2]; the run ends in
* conversion 30, after the last word has reached DOUT. On a first run of 36 conversions (tt, ss_cold) the
* fitted coefficients moved by at most 0.1 % when cut after 28 to 36 (0.13 % at 26, tt).
.include benches/converter.inc
.param vin = 0.03
.param tck = 244.140625n
.param t_rel = {3u + tck/4}
.param t_stop = {t_rel + (30 * 8 + 5) * tck}

VDDA vdda 0 {vdd}
VDDC vddc 0 {vdd}
VDDD vddd 0 {vdd}
VREFP vrefp 0 {vref}
VCM vcm 0 0.5
VCMT vcmt 0 0.3
* the input around VCM, through the 100-ohm source of the plan's settling budget
VINP vinps 0 {0.5 + vin/2}
VINN vinns 0 {0.5 - vin/2}
RINP vinps vinp 100
RINN vinns vinn 100
VCLK clk 0 pulse(0 {vdd} {t_rel - 1u} 1n 1n {tck/2 - 1n} {tck})
VRST rstn 0 pwl(0 0 {t_rel} 0 {t_rel + 100p} {vdd})
* TEST = 11; TRIM_IN is not read in this mode (set to 16)
VT1 test1 0 {vdd}
VT0 test0 0 {vdd}
VTR4 trim4 0 {vdd}
VTR3 trim3 0 0
VTR2 trim2 0 0
VTR1 trim1 0 0
VTR0 trim0 0 0

* One unit capacitor like the CDAC's (cells/cdac.spice), outside the converter, to give C_p in pF at this
* corner: 0.2 V/us from 0.5 to 1.5 us (before reset release), C_u = -i(VCU) / (dV/dt). It only sets the
* unit of the printed C_p; the coefficients use capacitance ratios and the measured step.
VCU cu 0 pwl(0 0.2 0.5u 0.2 1.5u 0.4)
XCU cu 0 cap_cmim w=29.39u l=29.39u

* The outer plates' own capacitance C_o and the capacitors Cr1, Cr2, Cr3, measured here, not read from the
* capacitor list: a second lf_caps (the same drawn, extracted block as the converter's) with a second
* lf_switch, outside the converter, all switches in the hold state (every gate at 0 V), their far terminals
* (VTP, VTN, OUTP, OUTN, VCMT) on one fixed level, the N plates on another. Each pair's P plate and its
* joined node J have separate sources. Pair k in its own 0.8 us slot before reset release:
*   A (0.4 us): P ramps 0.35 -> 0.43 V, J held:         charge into P's source / dV = Cr + C_o
*   B (0.4 us): P 0.43 -> 0.35 V and J 0.35 -> 0.27 V:  Cr sees no change, charge / dV = C_o
* Levels as the plates see them in the converter (RA outputs 0.21 .. 0.48 V). C_o is what holds still
* while the plate moves: the plate's substrate capacitance, the off switches' junctions and overlaps, and
* the coupling to the other plates (all held here). benches/coef_post.py reads the mean current over the
* middle 0.2 us of each half slot.
VLMF lm_f 0 0.3
VLMO lm_o 0 0.35
VLM1N lm1n 0 0.35
VLM2N lm2n 0 0.35
VLM3N lm3n 0 0.35
VLM1P lm1p 0 pwl(0 0.35 0.2u 0.35 0.6u 0.43 1.0u 0.35)
VLM1J lmj1 0 pwl(0 0.35 0.6u 0.35 1.0u 0.27 1.4u 0.35)
VLM2P lm2p 0 pwl(0 0.35 1.0u 0.35 1.4u 0.43 1.8u 0.35)
VLM2J lmj2 0 pwl(0 0.35 1.4u 0.35 1.8u 0.27 2.2u 0.35)
VLM3P lm3p 0 pwl(0 0.35 1.8u 0.35 2.2u 0.43 2.6u 0.35)
VLM3J lmj3 0 pwl(0 0.35 2.2u 0.35 2.6u 0.27 2.9u 0.35)
XLMC lm1p lm1n lmj1 lm2p lm2n lmj2 lm3p lm3n lmj3 lf_caps
XLMS lm_f lm_f lm_o lm_o lm1p lm1n lmj1 lm2p lm2n lmj2 lm3p lm3n lmj3
+ 0 0 0 0 0 0 0 0 0 0 lm_f vdda 0 lf_switch

.options method=gear abstol=1e-10 chgtol=1e-13 cshunt=1e-16
.save v(vtp) v(vtn) v(rstn) v(c_sto1) v(c_sto2) v(c_sto3) v(c_sh1) v(c_sh2x) v(c_sh3x) v(c_pd) v(c_nd)
+ v(dvalid) v(caldone) v(calfail) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
+ v(c_t4) v(c_t3) v(c_t2) v(c_t1) v(c_t0) v(vinps) v(vinns) i(vcu)
+ i(vlm1p) i(vlm2p) i(vlm3p)
+ v(xdut.c1p) v(xdut.c1n) v(xdut.c2p) v(xdut.c2n) v(xdut.c3p) v(xdut.c3n)
.tran 20n {t_stop}
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wave.txt v(vtp) v(vtn) v(rstn) v(c_sto1) v(c_sto2) v(c_sto3) v(c_sh1) v(c_sh2x) v(c_sh3x) v(c_pd) v(c_nd)
+ v(dvalid) v(caldone) v(calfail) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
+ v(c_t4) v(c_t3) v(c_t2) v(c_t1) v(c_t0) v(vinps) v(vinns) i(vcu)
+ i(vlm1p) i(vlm2p) i(vlm3p)
+ v(xdut.c1p) v(xdut.c1n) v(xdut.c2p) v(xdut.c2n) v(xdut.c3p) v(xdut.c3n)
.endc
.end
