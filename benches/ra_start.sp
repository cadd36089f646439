nova-hush ra_start: residue-amplifier bias start-up after a supply ramp
*==============================================================================
* ra_start.sp  RA tail current settling after a supply ramp
*==============================================================================
* EN = ENB = VDD is the state ra_trim reads as "tail on, hold switch closed", so the held gate VBH
* follows VB as it does while reset is held. Figures are times after the end of the ramp.

*---- supply and controls -----------------------------------------------------
.param tramp = 10u
VDDA  vdda   0      pwl(0 0 {tramp} {vdd})
BTR   ntramp 0      v = {tramp}
BEN   en     0      v = v(vdda)
BENB  enb    0      v = v(vdda)

*---- trim code 16 ------------------------------------------------------------
BT4   t4     0      v = v(vdda)
VT4B  t4b    0      0
VLO   lo     0      0
BHI   hi     0      v = v(vdda)

*---- RA inputs on the top-plate reset level ----------------------------------
VTP   vtp    0      0.3
VTN   vtn    0      0.3

*---- bias, trim branch, amplifier; the tail current through VTAIL -------------
XB    vb     vdda   0      ra_bias
XT    t4 t4b lo hi lo hi lo hi lo hi en enb vb tailt vdda 0 ra_trim
VTAIL tailt  taila  0
XA    vtp vtn rap ran taila vdda 0 ra

.options method=gear reltol=1e-4

.control
set num_threads=1
save vtail#branch vb xt.vbh ntramp
tran 20n 300u 0 20n uic

* final values: the last 10 us
let it = i(VTAIL)
meas tran ifin   avg it       from=290u to=300u
meas tran vbfin  avg v(vb)    from=290u to=300u
meas tran vbhfin avg v(xt.vbh) from=290u to=300u
let tr = v(ntramp)[0]
let y = ifin*1e6
echo "i_tail_final_ua = $&y"

* tail within 0.5 % of its final value
let late = (abs(it - ifin)/abs(ifin) gt 0.005) * time
let x = (vecmax(late) - tr)*1e6
echo "t_settle_tail_us = $&x"

* VB and the held gate within 1 mV
let late = (abs(v(vb) - vbfin) gt 1e-3) * time
let x = (vecmax(late) - tr)*1e6
echo "t_settle_vb_us = $&x"
let late = (abs(v(xt.vbh) - vbhfin) gt 1e-3) * time
let x = (vecmax(late) - tr)*1e6
echo "t_settle_vbh_us = $&x"
.endc
.end
