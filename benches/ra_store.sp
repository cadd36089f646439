* ra_store: the residue amplifier (ra, ra_trim, ra_bias) storing into the loop-filter capacitors
* (lf_caps) through lf_switch (design review R2, R3, F1, F2, F3).
* Prints: the DC gain (operating point, tail at its ratio current, +-0.5 mV); the stored gain at +-s
* and at +-s/4, the compression between them; the small-signal store extrapolated to full settling
* (single pole through three samples) and its difference from the DC gain; the settled fraction
* and number of time constants of the +-s store; the largest excursion of the tail's held gate VBH
* and of the bias node VB during a store; the top-plate attenuation while the RA is on (its gate
* charge comes off the floating DAC); the input-referred offset of a store; the energy of one
* store, the RA's and the bias's power at 512 kS/s; output levels; the hold droop of a stored Cr2
* over two conversions; gain against trim code 0..31 (sweep = 1): range against code 16, largest
* and smallest step between adjacent codes in % of the code-16 gain, monotonic.
* The top plates are stood in for by 20.8 pF (C_DAC = 16 Cu, Cu = 1.3 pF) a side, set to VCMT +- u/2
* by ideal bench switches that open before the store: the RA inputs float on the DAC as in the
* converter. Timing (docs/interfaces.md): LR at P6 fall (+3 ns make) to P7 rise (+0.5 ns break);
* STO and the RA enable from P7 rise (+3 ns) to the next P0 rise (+0.5 ns). Conversions 1, 3 store
* -u, 2 stores +u into Cr1 and Cr2; conversion 4 stores -u into Cr1 and Cr3, and Cr2 holds.
* EN and ENB are complements in the transient; for the DC operating point both are at VDD, which
* ra_trim reads as "tail on, hold switch closed" (the tail at its ratio current).

.param tc = 244.140625n
.param tconv = '8*tc'
.param s = 22.7m
.param u = 22.7m
.param code = 16
* sweep = 0 leaves out the code sweep (a quick run: signoff sim ... --at sweep=0)
.param sweep = 1
BSWEEP nsweep 0 v = {sweep}

* supplies: the RA and its trim on VDDA, the bias on VDDB (each measured alone)
VDDA vdda 0 {vdd}
VDDB vddb 0 {vdd}
VCMT vcmt 0 0.3

* ---- top plates: 20.8 pF each, set through ideal switches while SET is high
CTP vtp 0 20.8p
CTN vtn 0 20.8p
VUP up 0 dc 0.3 pwl(0 '0.3-u/2' '2*tconv' '0.3-u/2' '2*tconv+1n' '0.3+u/2' '3*tconv' '0.3+u/2'
+ '3*tconv+1n' '0.3-u/2')
VUN un 0 dc 0.3 pwl(0 '0.3+u/2' '2*tconv' '0.3+u/2' '2*tconv+1n' '0.3-u/2' '3*tconv' '0.3-u/2'
+ '3*tconv+1n' '0.3+u/2')
SSP up vtp set 0 swm
SSN un vtn set 0 swm
.model swm sw vt=0.5 vh=0.1 ron=10 roff=1e12
* SET high from P0 to 6.4 tc (the DAC settles), low to the end of P7
VSET set 0 dc 1 pulse(1 0 '6.4*tc' 0.2n 0.2n '1.6*tc-0.4n' tconv)

* ---- switch gates (0 / vdd), edges 0.2 ns; the DC values serve the operating point: RA on,
* outputs free, capacitor nodes reset to VCMT
VLR lr 0 dc {vdd} pulse(0 {vdd} '6.5*tc+3n' 0.2n 0.2n '0.5*tc-2.5n' tconv)
VSTO1 sto1 0 dc 0 pulse(0 {vdd} '7*tc+3n' 0.2n 0.2n 'tc-2.5n' tconv)
* Cr2 stores in conversions 0..3, Cr3 in conversion 4 (Cr2 then holds)
VSTO2 sto2 0 dc 0 pulse(0 {vdd} '7*tc+3n' 0.2n 0.2n 'tc-2.5n' tconv 4)
VSTO3 sto3 0 dc 0 pulse(0 {vdd} '4*tconv+7*tc+3n' 0.2n 0.2n 'tc-2.5n' tconv)
VLR2 lr2 0 dc {vdd} pulse(0 {vdd} '6.5*tc+3n' 0.2n 0.2n '0.5*tc-2.5n' tconv 4)
VLR3 lr3 0 dc {vdd} pulse(0 {vdd} '4*tconv+6.5*tc+3n' 0.2n 0.2n '0.5*tc-2.5n' tconv)
VEN en 0 dc {vdd} pulse(0 {vdd} '7*tc+3n' 0.2n 0.2n 'tc-2.5n' tconv)
VENB enb 0 dc {vdd} pulse({vdd} 0 '7*tc+3n' 0.2n 0.2n 'tc-2.5n' tconv)
VOFF off 0 0

* ---- trim code: Tk = bit k of code, TkB its complement
VT4 t4 0 {vdd*floor(code/16)}
VT3 t3 0 {vdd*(floor(code/8)-2*floor(code/16))}
VT2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
VT1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
VT0 t0 0 {vdd*(code-2*floor(code/2))}
VT4B t4b 0 {vdd*(1-floor(code/16))}
VT3B t3b 0 {vdd*(1-floor(code/8)+2*floor(code/16))}
VT2B t2b 0 {vdd*(1-floor(code/4)+2*floor(code/8))}
VT1B t1b 0 {vdd*(1-floor(code/2)+2*floor(code/4))}
VT0B t0b 0 {vdd*(1-code+2*floor(code/2))}

* ---- device under test
XB vb vddb 0 ra_bias
XT t4 t4b t3 t3b t2 t2b t1 t1b t0 t0b en enb vb tail vdda 0 ra_trim
XA vtp vtn rap ran tail vdda 0 ra
XS vtp vtn rap ran c1p c1n j1 c2p c2n j2 c3p c3n j3 off off off off sto1 sto2 sto3 lr lr2 lr3
+ vcmt vdda 0 lf_switch
XC c1p c1n j1 c2p c2n j2 c3p c3n j3 lf_caps

.options method=gear reltol=1e-4
.control
set num_threads=1
let vddv = @VDDA[dc]
set vdd_v = "$&vddv"
* (values are carried across analyses in shell variables: each analysis opens a new plot)
let tcv = 1.953125e-6
let tc = tcv/8
let x = 2*tcv + 60e-9
set tr1 = "$&x"
let x = 3*tcv + 60e-9
set tr2 = "$&x"
let x = 4*tcv + 60e-9
set tr3 = "$&x"
let x = 6*tcv + 60e-9
set th = "$&x"
let x = 3*tcv - 3e-9
set tm1 = "$&x"
let x = 2*tcv + 7*tc + 100e-9
set tm2 = "$&x"
* the +s store of conversion 2: 10 ns before it, and its window to 100 ns after it
let x = 2*tcv + 7*tc - 10e-9
set tpre = "$&x"
let x = 2*tcv + 7*tc
set tst = "$&x"
let x = 3*tcv + 100e-9
set tpost = "$&x"
* settling of the +s store of conversion 2: three samples 80 ns apart from its start (+3 ns)
let x = 2*tcv + 7*tc + 83e-9
set ts1 = "$&x"
let x = 2*tcv + 7*tc + 163e-9
set ts2 = "$&x"
let x = 2*tcv + 7*tc + 243e-9
set ts3 = "$&x"

* ---- 1. DC gain, RA on, outputs unloaded (operating point), +-0.5 mV on each top plate
alter VUP dc = 0.3005
alter VUN dc = 0.2995
op
let vop = v(rap) - v(ran)
set vop = "$&vop"
let x = (v(rap) + v(ran))/2
set vocm_dc = "$&x"
alter VUP dc = 0.2995
alter VUN dc = 0.3005
op
let g_dc = ($vop - (v(rap) - v(ran))) / 2e-3
set g_dc = "$&g_dc"
let x = v(nsweep)
set sweep_v = "$&x"

* ---- 2. stored gain at +-s, energy, power, droop, node excursions (code as set)
save c1p c1n c2p c2n vtp vtn rap ran vb xt.vbh vdda#branch vddb#branch
tran 0.5n 11.8e-6 0 2n
let s = 22.7e-3
let dc1 = v(c1p) - v(c1n)
let dc2 = v(c2p) - v(c2n)
let dtp = v(vtp) - v(vtn)
meas tran d1 find dc1 at=$tr1
meas tran d2 find dc1 at=$tr2
meas tran d3 find dc1 at=$tr3
meas tran h0 find dc2 at=$tr3
meas tran h1 find dc2 at=$th
meas tran ua find dtp at=$tm2
meas tran opmax max v(rap) from=$tm2 to=$tm1
meas tran onmin min v(ran) from=$tm2 to=$tm1
meas tran s1 find dc1 at=$ts1
meas tran s2 find dc1 at=$ts2
meas tran s3 find dc1 at=$ts3
meas tran qa integ i(VDDA) from=$tr1 to=$tr2
meas tran qb integ i(VDDB) from=$tr1 to=$tr2
meas tran vbh0 find v(xt.vbh) at=$tpre
meas tran vbhmin min v(xt.vbh) from=$tst to=$tpost
meas tran vbhmax max v(xt.vbh) from=$tst to=$tpost
meas tran vbhmid find v(xt.vbh) at=$ts2
meas tran vbhend find v(xt.vbh) at=$tpost
meas tran vb0 find v(vb) at=$tpre
meas tran vbmin min v(vb) from=$tst to=$tpost
meas tran vbmax max v(vb) from=$tst to=$tpost
let g_s = (d2 - (d1 + d3)/2) / (2*s)
set g_s = "$&g_s"
* final value of a single-pole settling through three equally spaced samples, and the fraction
* of it reached when the store opens
let vinf = (s2*s2 - s1*s3) / (2*s2 - s1 - s3)
let x = s3 / vinf
set settled = "$&x"
let x = -ln(1 - s3/vinf)
set ntau = "$&x"
* input-referred offset of the store (RA offset, switch charge injection): half the sum of a +s
* and a -s store, over the stored gain
let x = 1e3 * ((d2 + (d1 + d3)/2)/2) / g_s
set vos_mv = "$&x"
let x = ua / s
set atten = "$&x"
let x = -qa * $vdd_v * 1e12
set e_store_pj = "$&x"
let x = -qa * $vdd_v / tcv * 1e6
set p_ra_uw = "$&x"
let x = -qb * $vdd_v / tcv * 1e6
set p_bias_uw = "$&x"
let x = (h0 - h1) * 1e3
set droop_mv = "$&x"
let x = abs(h0 - h1) / 8 / 62.5e-3
set droop_in_lsb = "$&x"
set out_max = "$&opmax"
set out_min = "$&onmin"
* held gate: its step while the store runs, its largest excursion, and what is left after the store
let x = 1e3 * (vbhmid - vbh0)
set vbh_step_mv = "$&x"
let x = 1e3 * max(abs(vbhmax - vbh0), abs(vbhmin - vbh0))
set vbh_exc_mv = "$&x"
let x = 1e3 * (vbhend - vbh0)
set vbh_after_mv = "$&x"
let x = 1e3 * max(abs(vbmax - vb0), abs(vbmin - vb0))
set vb_exc_mv = "$&x"

* ---- 3. stored gain at +-s/4 (small signal), its settling, compression
alterparam u = 5.675m
reset
save c1p c1n
tran 0.5n 8.0e-6 0 2n
let s = 22.7e-3
let dc1 = v(c1p) - v(c1n)
meas tran e1 find dc1 at=$tr1
meas tran e2 find dc1 at=$tr2
meas tran e3 find dc1 at=$tr3
meas tran r1 find dc1 at=$ts1
meas tran r2 find dc1 at=$ts2
meas tran r3 find dc1 at=$ts3
let g_small = (e2 - (e1 + e3)/2) / (2*s/4)
set g_small = "$&g_small"
let vinf = (r2*r2 - r1*r3) / (2*r2 - r1 - r3)
let x = r3 / vinf
set settled_small = "$&x"
let x = g_small / (r3 / vinf)
set g_ext = "$&x"

echo "g_dc = $g_dc"
echo "g_store_s = $g_s"
echo "g_store_small = $g_small"
echo "g_store_ext = $g_ext"
let x = 100 * ($g_ext / $g_dc - 1)
echo "store_vs_dc_pct = $&x"
echo "settled_fraction = $settled"
echo "store_ntau = $ntau"
echo "vbh_step_mv = $vbh_step_mv"
echo "vbh_exc_mv = $vbh_exc_mv"
echo "vbh_after_mv = $vbh_after_mv"
echo "vb_exc_mv = $vb_exc_mv"
echo "vos_mv = $vos_mv"
echo "topplate_atten = $atten"
let x = 100 * (1 - $g_s / $g_small)
echo "compression_pct = $&x"
echo "vocm_dc = $vocm_dc"
echo "out_max = $out_max"
echo "out_min = $out_min"
echo "e_store_pj = $e_store_pj"
echo "p_ra_uw = $p_ra_uw"
echo "p_bias_uw = $p_bias_uw"
let x = $p_ra_uw + $p_bias_uw
echo "p_ra_bias_uw = $&x"
echo "droop_mv = $droop_mv"
echo "droop_in_lsb = $droop_in_lsb"

* ---- 4. stored gain at +-s against trim code (list glist: code k is element k + 1)
if $sweep_v > 0.5
alterparam u = 22.7m
set glist = ( )
set k = 0
while $k < 32
  alterparam code = $k
  reset
  save c1p c1n
  tran 0.5n 8.0e-6 0 2n
  let s = 22.7e-3
  let dc1 = v(c1p) - v(c1n)
  meas tran f1 find dc1 at=$tr1
  meas tran f2 find dc1 at=$tr2
  meas tran f3 find dc1 at=$tr3
  let gk = (f2 - (f1 + f3)/2) / (2*s)
  echo "g_code_$k = $&gk"
  set glist = ( $glist "$&gk" )
  let kk = $k + 1
  set k = "$&kk"
end
* steps between adjacent codes, in % of the code-16 gain
set g16 = $glist[17]
set mono = 1
set smax = -1e9
set smin = 1e9
set k = 2
while $k < 33
  let km = $k - 1
  set km = "$&km"
  let st = 100 * ($glist[$k] - $glist[$km]) / $g16
  if st <= 0
    set mono = 0
  end
  if st > $smax
    set smax = "$&st"
  end
  if st < $smin
    set smin = "$&st"
  end
  let kk = $k + 1
  set k = "$&kk"
end
let x = 100*($glist[1]/$g16 - 1)
echo "trim_lo_pct = $&x"
let x = 100*($glist[32]/$g16 - 1)
echo "trim_hi_pct = $&x"
echo "step_max_pct = $smax"
echo "step_min_pct = $smin"
echo "monotonic = $mono"
end
.endc
.end
