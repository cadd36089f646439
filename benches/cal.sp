nova-hush cal: start-up trim after a supply ramp, then the +-s probe conversions (TEST = 10)
* Row ra_gain_trimmed (cal.gain_err_pct) and cal_conversions (cal.cal_conversions).
* The supplies ramp from 0 in t_ramp; reset is released t_wait after they are valid (the minimum wait
* of the datasheet, set by the bias start-up). The controller calibrates (two passes of a 5-bit search
* on T), then repeats probe conversions at the final T: each stores +s or -s (the half-LSB unit) and the
* next shares it onto the top plates with three units switched back, leaving 3 (g - 1) s.
* benches/cal_post.py reads the top-plate voltages (g - 1 = (v+ - v-) / (3 (s+ - s-))) and the events.
.include benches/converter.inc
.param tck = 244.140625n
.param t_ramp = 10u
.param t_wait = 10u
.param t_rel = {t_ramp + t_wait + tck/4}
* 16 conversions: 11 calibrate, DVALID at 13, and the probe stores of conversions 11..14 give three
* store-share pairs (+s, -s, +s) for cal_post.py (the first cut ran 19: design review F5)
.param t_stop = {t_rel + 16 * 8 * tck}

VDDA vdda 0 pwl(0 0 {t_ramp} {vdd})
VDDC vddc 0 pwl(0 0 {t_ramp} {vdd})
VDDD vddd 0 pwl(0 0 {t_ramp} {vdd})
VREFP vrefp 0 {vref}
VCM vcm 0 0.5
VCMT vcmt 0 0.3
* zero input: calibration and probe conversions keep the bottoms on VCM anyway
VINP vinp 0 0.5
VINN vinn 0 0.5
VCLK clk 0 pulse(0 {vdd} {t_rel - 1u} 1n 1n {tck/2 - 1n} {tck})
VRST rstn 0 pwl(0 0 {t_rel} 0 {t_rel + 100p} {vdd})
* TEST = 10; TRIM_IN is not read in this mode (set to 16)
VT1 test1 0 {vdd}
VT0 test0 0 0
VTR4 trim4 0 {vdd}
VTR3 trim3 0 0
VTR2 trim2 0 0
VTR1 trim1 0 0
VTR0 trim0 0 0

.options method=gear abstol=1e-10 chgtol=1e-13 cshunt=1e-16
.save v(vtp) v(vtn) v(rstn) v(c_sto1) v(dvalid) v(caldone) v(calfail) v(c_t4) v(c_t3) v(c_t2) v(c_t1) v(c_t0)
.tran 20n {t_stop}
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wave.txt v(vtp) v(vtn) v(rstn) v(c_sto1) v(dvalid) v(caldone) v(calfail) v(c_t4) v(c_t3) v(c_t2) v(c_t1) v(c_t0)
.endc
.end
