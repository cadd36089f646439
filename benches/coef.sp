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

.options method=gear abstol=1e-10 chgtol=1e-13 cshunt=1e-16
.save v(vtp) v(vtn) v(rstn) v(c_sto1) v(c_sto2) v(c_sto3) v(c_sh1) v(c_sh2x) v(c_sh3x) v(c_pd) v(c_nd)
+ v(dvalid) v(caldone) v(calfail) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
+ v(c_t4) v(c_t3) v(c_t2) v(c_t1) v(c_t0) v(vinps) v(vinns) i(vcu)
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
+ v(xdut.c1p) v(xdut.c1n) v(xdut.c2p) v(xdut.c2n) v(xdut.c3p) v(xdut.c3n)
.endc
.end
