nova-hush sine: robustness run of the converter, a -2 dBFS coherent sine after the start-up trim (TEST = 00)
* Design review F4 and F7: a run of a few hundred conversions that must go through at both maximum steps,
* and the harmonics 2 and 3 and the in-band SNDR of its words (benches/sine_post.py, 4-term
* Blackman-Harris window). Block bench, not a sign-off row: signoff/blocks.toml, bench sine.
*   signoff sim signoff/blocks.toml sine --corner tt                  (maximum step 20 ns, as dc)
*   signoff sim signoff/blocks.toml sine --corner tt --at tstep=5n    (maximum step 5 ns)
*   signoff sim signoff/blocks.toml sine --corner tt --at mode=1,trimin=16  (TEST = 01: no calibration,
*                                                                   trim = TRIM_IN = trimin)
* nwords words are read after DVALID; the sine makes ncycles whole cycles in them (coherent):
* fin = ncycles * 512 kHz / nwords (384 words, 1 cycle: 1.333 kHz, harmonics 2 and 3 in band).
.include benches/converter.inc
.param tstep = 20n
.param nwords = 384
.param ncycles = 1
.param tck = 244.140625n
.param t_rel = {3u + tck/4}
* DVALID rises at P0 of conversion 13; one conversion more so that the last word is read in its middle
.param t_stop = {t_rel + (14 + nwords) * 8 * tck}
.param fin = {ncycles / (nwords * 8 * tck)}
.param amp = {0.7943282 * vref}
* mode 0: TEST = 00 (calibrate, then convert); mode 1: TEST = 01 (trim = TRIM_IN = trimin, no calibration)
.param mode = 0
.param trimin = 16
* for benches/sine_post.py
.csparam nwords = {nwords}
.csparam ncycles = {ncycles}

VDDA vdda 0 {vdd}
VDDC vddc 0 {vdd}
VDDD vddd 0 {vdd}
VREFP vrefp 0 {vref}
VCM vcm 0 0.5
VCMT vcmt 0 0.3
* -2 dBFS of the +-vref differential full scale (peak amp), around VCM, through the 100-ohm source
VINP vinps 0 sin(0.5 {amp/2} {fin} {t_rel})
VINN vinns 0 sin(0.5 {-amp/2} {fin} {t_rel})
RINP vinps vinp 100
RINN vinns vinn 100
VCLK clk 0 pulse(0 {vdd} {t_rel - 1u} 1n 1n {tck/2 - 1n} {tck})
VRST rstn 0 pwl(0 0 {t_rel} 0 {t_rel + 100p} {vdd})
* TEST = 0 mode; TRIM_IN = trimin (read in TEST = 01 only)
VT1 test1 0 0
VT0 test0 0 {mode * vdd}
VTR4 trim4 0 {vdd * (floor(trimin / 16) - 2 * floor(trimin / 32))}
VTR3 trim3 0 {vdd * (floor(trimin / 8) - 2 * floor(trimin / 16))}
VTR2 trim2 0 {vdd * (floor(trimin / 4) - 2 * floor(trimin / 8))}
VTR1 trim1 0 {vdd * (floor(trimin / 2) - 2 * floor(trimin / 4))}
VTR0 trim0 0 {vdd * (trimin - 2 * floor(trimin / 2))}

.options method=gear abstol=1e-10 chgtol=1e-13 cshunt=1e-16
.save v(rstn) v(dvalid) v(caldone) v(calfail) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(c_t4) v(c_t3) v(c_t2) v(c_t1) v(c_t0)
.tran {tstep} {t_stop}
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wave.txt v(rstn) v(dvalid) v(caldone) v(calfail) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(c_t4) v(c_t3) v(c_t2) v(c_t1) v(c_t0)
echo "nwords = $&nwords" > params.txt
echo "ncycles = $&ncycles" >> params.txt
.endc
.end
