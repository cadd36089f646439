* ra_start: start-up of the RA bias (second review, case 2)
* VDD ramps from 0 to its value in 10 us; the RA is enabled throughout with its tail at the ratio
* current: EN and ENB both follow VDD, which ra_trim reads as "tail on, hold switch closed" (the
* tail's held gate VBH joined to VB, as between stores). Trim code 16, top plates at VCMT, outputs
* unloaded. The tail current is read through VTAIL. (Stores after a ramp: benches/ra_repeat.sp.)
* Prints the final tail current (mean of the last 10 us of 300 us), the time after the end of the
* ramp until the tail current stays within 0.5 % of it, and the same for VB and for the held gate
* VBH within 1 mV.
.param tramp = 10u
VDDA vdda 0 pwl(0 0 {tramp} {vdd})
BEN en 0 v = v(vdda)
BENB enb 0 v = v(vdda)
VCMT vcmt 0 0.3
VTP vtp 0 0.3
VTN vtn 0 0.3
BT4 t4 0 v = v(vdda)
VT4B t4b 0 0
VLO lo 0 0
BHI hi 0 v = v(vdda)
VTAIL tailt taila 0
XB vb vdda 0 ra_bias
XT t4 t4b lo hi lo hi lo hi lo hi en enb vb tailt vdda 0 ra_trim
XA vtp vtn rap ran taila vdda 0 ra
.options method=gear reltol=1e-4
.control
set num_threads=1
save vtail#branch vb xt.vbh
tran 20n 300u 0 20n uic
let it = i(VTAIL)
meas tran ifin avg it from=290u to=300u
meas tran vbfin avg v(vb) from=290u to=300u
let err = abs(it - ifin)/abs(ifin)
let late = (err gt 0.005) * time
let tlast = vecmax(late)
let x = (tlast - 10e-6)*1e6
let y = ifin*1e6
echo "i_tail_final_ua = $&y"
echo "t_settle_tail_us = $&x"
let errb = abs(v(vb) - vbfin)
let lateb = (errb gt 1e-3) * time
let tlb = vecmax(lateb)
let x = (tlb - 10e-6)*1e6
echo "t_settle_vb_us = $&x"
meas tran vbhfin avg v(xt.vbh) from=290u to=300u
let errh = abs(v(xt.vbh) - vbhfin)
let lateh = (errh gt 1e-3) * time
let tlh = vecmax(lateh)
let x = (tlh - 10e-6)*1e6
echo "t_settle_vbh_us = $&x"
.endc
.end
