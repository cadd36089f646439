nova-hush untrimmed: the loop gain g = G/G0 at the mid trim code, no calibration (TEST = 01, TRIM_IN = trim_in)
* Row ra_gain_untrimmed (untrimmed.gain_err_pct, reported). Normal conversions of a DC input (0.03 V,
* between two code centres, so the residues spread). benches/untrimmed_post.py regresses the top-plate
* difference after the share (before the first decision) on 2 u[n-1] - u[n-2], the residues held during
* the previous stores: the slope is g, from node voltages; the half-LSB step at P6 gives G0.
* 14 conversions: 13 stores end within the run (conversion 0 starts at the first CLK rise after release)
* and the post needs 12, so it regresses over 10 points (24 conversions gave 20 points; at tt 5.17 % with
* 24 against 4.99 % with 16 on a trial branch whose drivers differed; CPU 572 s against 292 s with 16:
* design review F5).
.include benches/converter.inc
.param vin = 0.03
.param tck = 244.140625n
.param t_rel = {3u + tck/4}
.param t_stop = {t_rel + 14 * 8 * tck}

VDDA vdda 0 {vdd}
VDDC vddc 0 {vdd}
VDDD vddd 0 {vdd}
VREFP vrefp 0 {vref}
VCM vcm 0 0.5
VCMT vcmt 0 0.3
VINP vinps 0 {0.5 + vin/2}
VINN vinns 0 {0.5 - vin/2}
RINP vinps vinp 100
RINN vinns vinn 100
VCLK clk 0 pulse(0 {vdd} {t_rel - 1u} 1n 1n {tck/2 - 1n} {tck})
VRST rstn 0 pwl(0 0 {t_rel} 0 {t_rel + 100p} {vdd})
* TEST = 01, TRIM_IN = trim_in: 16 (mid code) for the row; another code (`--at trim_in=T`) runs a trim
* found elsewhere, as the converter-level drift check does (calibrate at one temperature, convert here)
.param trim_in = 16
VT1 test1 0 0
VT0 test0 0 {vdd}
VTR4 trim4 0 {vdd*floor(trim_in/16)}
VTR3 trim3 0 {vdd*(floor(trim_in/8)-2*floor(trim_in/16))}
VTR2 trim2 0 {vdd*(floor(trim_in/4)-2*floor(trim_in/8))}
VTR1 trim1 0 {vdd*(floor(trim_in/2)-2*floor(trim_in/4))}
VTR0 trim0 0 {vdd*(trim_in-2*floor(trim_in/2))}

.options method=gear abstol=1e-10 chgtol=1e-13 cshunt=1e-16
.save v(vtp) v(vtn) v(rstn) v(c_sto1) v(dvalid) v(c_t4) v(c_t3) v(c_t2) v(c_t1) v(c_t0)
.tran 20n {t_stop}
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wave.txt v(vtp) v(vtn) v(rstn) v(c_sto1) v(dvalid) v(c_t4) v(c_t3) v(c_t2) v(c_t1) v(c_t0)
.endc
.end
