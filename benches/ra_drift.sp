* ra_drift: gain drift after trim with temperature (second review, case 1)
* A part trimmed at one temperature and then warmed or cooled without a new trim: at the corner's
* temperature, the code whose stored gain at +-s is nearest G0 is found (all 32 codes); the same
* code is then run at the other end of 0..70 C (70 C from a corner at 0 C, 0 C from one at 70 C),
* supply and process kept. Prints the code, both gains and the drift in %.
* Circuit and timing as benches/ra_store.sp.

.param tc = 244.140625n
.param tconv = '8*tc'
.param s = 22.7m
.param u = 22.7m
.param code = 16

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
* the circuit temperature as a node voltage (1 V per degree C)
BTEMP tnode 0 v = temper
.control
set num_threads=1
* G0 ~11.35: 11 + 8 C_p / C_DAC with C_DAC = 20.8 pF and C_p ~0.45 pF (an estimate: the RA's own
* share of C_p is 0.27 pF, benches/ra_cp.sp); the drift in % hardly depends on it
set g0v = 11.35
let s = 22.7e-3
let tcv = 1.953125e-6
let x = 2*tcv + 60e-9
set tr1 = "$&x"
let x = 3*tcv + 60e-9
set tr2 = "$&x"
let x = 4*tcv + 60e-9
set tr3 = "$&x"
op
let t1 = v(tnode)
set t1 = "$&t1"
if t1 < 35
  set t2 = 70
else
  set t2 = 0
end
* ---- trim at the corner's temperature: code nearest G0
set best = 16
set gbest = 0
set dbest = 1e9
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
  let dk = abs(gk - $g0v)
  if dk < $dbest
    set dbest = "$&dk"
    set best = $k
    set gbest = "$&gk"
  end
  let kk = $k + 1
  set k = "$&kk"
end
* ---- same code at the other temperature
alterparam code = $best
reset
option temp = $t2
op
let t2 = v(tnode)
set t2n = "$&t2"
save c1p c1n
tran 0.5n 8.0e-6 0 2n
let s = 22.7e-3
let dc1 = v(c1p) - v(c1n)
meas tran f1 find dc1 at=$tr1
meas tran f2 find dc1 at=$tr2
meas tran f3 find dc1 at=$tr3
let g2 = (f2 - (f1 + f3)/2) / (2*s)
echo "temp_trim = $t1"
echo "code_trim = $best"
echo "g_trim = $gbest"
echo "temp_run = $t2n"
echo "g_run = $&g2"
let x = 100*(g2/$gbest - 1)
echo "drift_pct = $&x"
.endc
.end
