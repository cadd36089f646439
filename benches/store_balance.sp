* store_balance: the gains that Cr1 and Cr2 take from one store of the residue amplifier, together.
* Why it matters: calibration shares Cr1 and Cr2 straight and reads (2 G1 + G2)/3 at +-s; a normal
* conversion shares Cr1 straight and Cr_k crossed, so its loop gain at DC is 2 G1 - G2 (architecture,
* "Loop"). Any G2 /= G1 moves the loop 4/3 (G1 - G2)/G0 away from what calibration set, and that
* leaks unshaped quantization noise into the band (design notes, cal_aim).
* Prints g1_s, g2_s (stored gains of Cr1, Cr2 at +-s), g1_q, g2_q (at +-s/4), ratio_s = g2_s/g1_s,
* ratio_q = g2_q/g1_q, and comp1_pct / comp2_pct (each capacitor's compression from s/4 to s).
* Set-up as benches/ra_store.sp: the top plates are 20.8 pF a side set to VCMT +- u/2 by ideal
* switches that open before the store; conversions 0, 1, 3 store -u and 2 stores +u into Cr1 and
* Cr2 at once (as calibration does); each gain is (V(2) - (V(1) + V(3))/2) over the same difference
* of the top plates 3 ns before each store ends, the capacitors read 60 ns after it.
*   signoff sim signoff/blocks.toml store_balance --corner ss_cold [--at code=25]

.param tc = 244.140625n
.param tconv = '8*tc'
.param u = 22.7m
.param code = 16

VDDA vdda 0 {vdd}
VDDB vddb 0 {vdd}
VCMT vcmt 0 0.3

* ---- top plates: 20.8 pF each (C_DAC = 16 Cu), set through ideal switches while SET is high
CTP vtp 0 20.8p
CTN vtn 0 20.8p
VUP up 0 dc 0.3 pwl(0 '0.3-u/2' '2*tconv' '0.3-u/2' '2*tconv+1n' '0.3+u/2' '3*tconv' '0.3+u/2'
+ '3*tconv+1n' '0.3-u/2')
VUN un 0 dc 0.3 pwl(0 '0.3+u/2' '2*tconv' '0.3+u/2' '2*tconv+1n' '0.3-u/2' '3*tconv' '0.3-u/2'
+ '3*tconv+1n' '0.3+u/2')
SSP up vtp set 0 swm
SSN un vtn set 0 swm
.model swm sw vt=0.5 vh=0.1 ron=10 roff=1e12
VSET set 0 dc 1 pulse(1 0 '6.4*tc' 0.2n 0.2n '1.6*tc-0.4n' tconv)

* ---- switch gates (docs/interfaces.md timing): LR from P6 fall + 3 ns to P7 rise, STO and the RA
* enable from P7 rise + 3 ns to the next P0 rise; Cr1 and Cr2 store together, Cr3 stays off
VLR lr 0 dc {vdd} pulse(0 {vdd} '6.5*tc+3n' 0.2n 0.2n '0.5*tc-2.5n' tconv)
VSTO sto 0 dc 0 pulse(0 {vdd} '7*tc+3n' 0.2n 0.2n 'tc-2.5n' tconv)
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
XS vtp vtn rap ran c1p c1n j1 c2p c2n j2 c3p c3n j3 off off off off sto sto off lr lr off
+ vcmt vdda 0 lf_switch
XC c1p c1n j1 c2p c2n j2 c3p c3n j3 lf_caps

.options method=gear reltol=1e-4
.control
set num_threads=1
* stores end at (k + 1) tconv: tops read 3 ns before, capacitors 60 ns after (held)
let ta1 = 2*1.953125e-6 + 60e-9
let ta2 = 3*1.953125e-6 + 60e-9
let ta3 = 4*1.953125e-6 + 60e-9
let tu1 = 2*1.953125e-6 - 3e-9
let tu2 = 3*1.953125e-6 - 3e-9
let tu3 = 4*1.953125e-6 - 3e-9
set ta1 = "$&ta1"
set ta2 = "$&ta2"
set ta3 = "$&ta3"
set tu1 = "$&tu1"
set tu2 = "$&tu2"
set tu3 = "$&tu3"
* ---- +-s
save c1p c1n c2p c2n vtp vtn
tran 0.5n 8.0e-6 0 2n
let dc1 = v(c1p) - v(c1n)
let dc2 = v(c2p) - v(c2n)
let dtp = v(vtp) - v(vtn)
meas tran a1 find dc1 at=$ta1
meas tran a2 find dc1 at=$ta2
meas tran a3 find dc1 at=$ta3
meas tran b1 find dc2 at=$ta1
meas tran b2 find dc2 at=$ta2
meas tran b3 find dc2 at=$ta3
meas tran u1 find dtp at=$tu1
meas tran u2 find dtp at=$tu2
meas tran u3 find dtp at=$tu3
let du = u2 - (u1 + u3)/2
let g1 = (a2 - (a1 + a3)/2) / du
let g2 = (b2 - (b1 + b3)/2) / du
set g1_s = "$&g1"
set g2_s = "$&g2"
* ---- +-s/4
alterparam u = 5.675m
reset
save c1p c1n c2p c2n vtp vtn
tran 0.5n 8.0e-6 0 2n
let dc1 = v(c1p) - v(c1n)
let dc2 = v(c2p) - v(c2n)
let dtp = v(vtp) - v(vtn)
meas tran a1 find dc1 at=$ta1
meas tran a2 find dc1 at=$ta2
meas tran a3 find dc1 at=$ta3
meas tran b1 find dc2 at=$ta1
meas tran b2 find dc2 at=$ta2
meas tran b3 find dc2 at=$ta3
meas tran u1 find dtp at=$tu1
meas tran u2 find dtp at=$tu2
meas tran u3 find dtp at=$tu3
let du = u2 - (u1 + u3)/2
let g1 = (a2 - (a1 + a3)/2) / du
let g2 = (b2 - (b1 + b3)/2) / du
set g1_q = "$&g1"
set g2_q = "$&g2"
echo "g1_s = $g1_s"
echo "g2_s = $g2_s"
echo "g1_q = $g1_q"
echo "g2_q = $g2_q"
let x = $g2_s / $g1_s
echo "ratio_s = $&x"
let x = $g2_q / $g1_q
echo "ratio_q = $&x"
let x = 100 * (1 - $g1_s / $g1_q)
echo "comp1_pct = $&x"
let x = 100 * (1 - $g2_s / $g2_q)
echo "comp2_pct = $&x"
.endc
.end
