* ra_repeat: 102 stores in a row after the supply becomes valid (design review F2: the first store
* after reset must store what the hundredth does).
* The RA (ra, ra_trim, ra_bias) stores into Cr1 and Cr2 (lf_caps through lf_switch) in every
* conversion, alternating +s and -s as the calibration passes and the converter's residues do,
* with the timing of benches/ra_store.sp (LR at P6 fall +3 ns to P7 rise, STO and the RA enable
* from P7 rise +3 ns to the next P0 rise). The top plates are 20.8 pF a side, set to VCMT +- s/2 by
* ideal bench switches that open before each store.
* tramp > 0: VDD ramps from 0 in tramp and the first conversion starts tdelay after the end of the
* ramp (the bias's start-up limit is 10 us after a valid supply at ss_cold); tramp = 0: the supply
* is valid from the operating point on, which is how the converter benches start (reset release).
* Store n (n = 0..101) is read 60 ns after its break; its gain is g_n = +-(v(C1P) - v(C1N)) / s
* (even n: +s). Prints the first and the 101st store's gain (both +s), the second and the 100th
* (both -s), their differences in %, and the largest difference of any store from the last store
* of its sign, in %.

.param tc = 244.140625n
.param tconv = '8*tc'
.param s = 22.7m
.param code = 16
.param tramp = 10u
.param tdelay = 10u
.param tfirst = 'tramp + tdelay'
BTF ntf 0 v = {tfirst}

VDDA vdda 0 pwl(0 '(tramp > 0) ? 0 : vdd' '(tramp > 0) ? tramp : 1n' {vdd})
VCMT vcmt 0 0.3

* ---- top plates: 20.8 pF each, set through ideal switches while SET is high (P0 .. 6.4 tc)
CTP vtp 0 20.8p
CTN vtn 0 20.8p
VUP up 0 pulse('0.3+s/2' '0.3-s/2' 'tfirst+tconv' 1n 1n 'tconv-1n' '2*tconv')
VUN un 0 pulse('0.3-s/2' '0.3+s/2' 'tfirst+tconv' 1n 1n 'tconv-1n' '2*tconv')
SSP up vtp set 0 swm
SSN un vtn set 0 swm
.model swm sw vt=0.5 vh=0.1 ron=10 roff=1e12
VSET set 0 dc 1 pulse(1 0 'tfirst+6.4*tc' 0.2n 0.2n '1.6*tc-0.4n' tconv)

* ---- switch gates: 0/1 pulses (edges 0.2 ns) times the supply, so the gates follow the ramp.
* Before t0: RA off (EN low, ENB high), capacitors in reset (LR high).
VPLR plr 0 pulse(1 0 'tfirst+7*tc+0.5n' 0.2n 0.2n '7.5*tc+2.5n' tconv)
VPST pst 0 pulse(0 1 'tfirst+7*tc+3n' 0.2n 0.2n 'tc-2.5n' tconv)
BLR lr 0 v = v(vdda)*v(plr)
BSTO sto 0 v = v(vdda)*v(pst)
BEN en 0 v = v(vdda)*v(pst)
BENB enb 0 v = v(vdda)*(1 - v(pst))
VOFF off 0 0

* ---- trim code: Tk = bit k of code, TkB its complement (levels follow the supply)
BT4 t4 0 v = v(vdda)*{floor(code/16)}
BT3 t3 0 v = v(vdda)*{floor(code/8)-2*floor(code/16)}
BT2 t2 0 v = v(vdda)*{floor(code/4)-2*floor(code/8)}
BT1 t1 0 v = v(vdda)*{floor(code/2)-2*floor(code/4)}
BT0 t0 0 v = v(vdda)*{code-2*floor(code/2)}
BT4B t4b 0 v = v(vdda)*{1-floor(code/16)}
BT3B t3b 0 v = v(vdda)*{1-floor(code/8)+2*floor(code/16)}
BT2B t2b 0 v = v(vdda)*{1-floor(code/4)+2*floor(code/8)}
BT1B t1b 0 v = v(vdda)*{1-floor(code/2)+2*floor(code/4)}
BT0B t0b 0 v = v(vdda)*{1-code+2*floor(code/2)}

* ---- device under test (bias on the same supply)
XB vb vdda 0 ra_bias
XT t4 t4b t3 t3b t2 t2b t1 t1b t0 t0b en enb vb tail vdda 0 ra_trim
XA vtp vtn rap ran tail vdda 0 ra
XS vtp vtn rap ran c1p c1n j1 c2p c2n j2 c3p c3n j3 off off off off sto sto off lr lr off
+ vcmt vdda 0 lf_switch
XC c1p c1n j1 c2p c2n j2 c3p c3n j3 lf_caps

.options method=gear reltol=1e-4
.control
set num_threads=1
let tconv = 1.953125e-6
let s = 22.7e-3
op
let x = v(ntf)
set tf = "$&x"
let x = $tf + 103*tconv
set tstop = "$&x"
save c1p c1n
tran 0.5n $tstop 0 2n
let dc1 = v(c1p) - v(c1n)
* gain of store n, read 60 ns after its break (the start of conversion n + 1)
set glist = ( )
set n = 0
while $n < 102
  let x = $tf + ($n + 1)*tconv + 60e-9
  set tr = "$&x"
  meas tran dn find dc1 at=$tr
  let sg = 1 - 2*($n - 2*floor($n/2))
  let gn = sg * dn / s
  set glist = ( $glist "$&gn" )
  let nn = $n + 1
  set n = "$&nn"
end
* elements are 1-based: store n is element n + 1
set gfirst = $glist[1]
set gsecond = $glist[2]
set g100 = $glist[100]
set g101 = $glist[101]
echo "g_first_pos = $gfirst"
echo "g_101_pos = $g101"
echo "g_second_neg = $gsecond"
echo "g_100_neg = $g100"
let x = 100*($gfirst/$g101 - 1)
echo "first_vs_101_pct = $&x"
let x = 100*($gsecond/$g100 - 1)
echo "second_vs_100_pct = $&x"
* largest difference of any store from the last store of its sign (101 for +s, 100 for -s)
set dmax = 0
set n = 1
while $n < 102
  let odd = $n - 2*floor($n/2)
  if odd > 0.5
    let d = abs(100*($glist[$n]/$g101 - 1))
  else
    let d = abs(100*($glist[$n]/$g100 - 1))
  end
  if d > $dmax
    set dmax = "$&d"
  end
  let nn = $n + 1
  set n = "$&nn"
end
echo "max_dev_pct = $dmax"
.endc
.end
