nova-hush dc: after the start-up trim, the mean of 16 words at a DC differential input (TEST = 00)
* Row dc_error (dc.err_lsb), one input per run (signoff sets vin). The supplies are up from the start;
* reset is held 3 us (the operating point starts the bias) and released; the bench clock starts 1 us before. The first
* 16 words after DVALID (the loop filter is flushed before it rises) are averaged by benches/dc_post.py:
* err_lsb = mean - (vin / LSB + 15.5), LSB = 2 vref / 32. The run ends 2.6 phases after the last word's middle
* (29 conversions; the first cut dropped 4 more words and ran 34: design review F5).
.include benches/converter.inc
.param vin = 0.03
.param tck = 244.140625n
.param t_rel = {3u + tck/4}
.param t_stop = {t_rel + 29 * 8 * tck}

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
* TEST = 00
VT1 test1 0 0
VT0 test0 0 0
VTR4 trim4 0 {vdd}
VTR3 trim3 0 0
VTR2 trim2 0 0
VTR1 trim1 0 0
VTR0 trim0 0 0

.options method=gear abstol=1e-10 chgtol=1e-13 cshunt=1e-16
.save v(vtp) v(vtn) v(rstn) v(c_sto1) v(dvalid) v(caldone) v(calfail) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(c_t4) v(c_t3) v(c_t2) v(c_t1) v(c_t0)
+ v(xdut.c1p) v(xdut.c1n) v(xdut.c2p) v(xdut.c2n) v(xdut.c3p) v(xdut.c3n)
.tran 20n {t_stop}
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wave.txt v(vtp) v(vtn) v(rstn) v(c_sto1) v(dvalid) v(caldone) v(calfail) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(c_t4) v(c_t3) v(c_t2) v(c_t1) v(c_t0)
+ v(xdut.c1p) v(xdut.c1n) v(xdut.c2p) v(xdut.c2n) v(xdut.c3p) v(xdut.c3n)
.endc
.end
