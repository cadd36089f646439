* drv_timing: make and break delays of drv and drv_late and their order, and energy a cycle
* Each driver drives the largest gate load it meets in the top (cells/nova_hush.spice): drv_late the SMP
* gates (VIN TGs) of both cdac sides, drv the top-plate reset switches (RST, 16u NMOS) of both sides.
* IN: ideal logic edge (50 ps), rise at 10 ns, fall at 110 ns. Delays are 50 % to 50 % of VDD.
* make_ns / break_ns: OUT rise / fall after IN (NMOS gates); makeb_ns / breakb_ns: OUTB fall / rise
* (PMOS gates). The same for drv_late (late_*). order_ns = late break - drv break (about 1.5 ns wanted);
* gap_ns = the earliest make of either driver - the latest break of drv_late (> 0: break before make,
* e.g. SMP opens before Mk closes). e_smp_fj: energy from VDD of drv_late with its SMP load (both sides), one cycle;
* e_int_fj: energy of a drv with no load, one cycle (its own share, for the all-channel budget).
vdd vdd 0 {vdd}
vdl vdl 0 {vdd}
vdi vdi 0 {vdd}
vin in 0 pulse(0 {vdd} 10n 50p 50p 100n 400n)
vcm vcm 0 0.5
vcmt vcmt 0 0.3
vrefp vrefp 0 {vref}
vsig sig 0 0.55
vlo lo 0 0
vhi hi 0 {vdd}
xd in out outb vdd 0 drv
xl in lout loutb vdl 0 drv_late
xi in iout ioutb vdi 0 drv
* loads: two cdac sides each, all other controls off (NMOS gates low, PMOS gates high); OUTB of drv is open
xc1 vcmt sig vcm vrefp 0 vcmt out lo hi lo hi lo hi lo hi lo hi lo hi
+ lo hi lo hi lo hi lo hi lo hi lo hi lo hi lo hi lo hi vdd 0 cdac
xc2 vcmt sig vcm vrefp 0 vcmt lo lout loutb lo hi lo hi lo hi lo hi lo hi
+ lo hi lo hi lo hi lo hi lo hi lo hi lo hi lo hi lo hi vdd 0 cdac
xc3 vcmt sig vcm vrefp 0 vcmt out lo hi lo hi lo hi lo hi lo hi lo hi
+ lo hi lo hi lo hi lo hi lo hi lo hi lo hi lo hi lo hi vdd 0 cdac
xc4 vcmt sig vcm vrefp 0 vcmt lo lout loutb lo hi lo hi lo hi lo hi lo hi
+ lo hi lo hi lo hi lo hi lo hi lo hi lo hi lo hi lo hi vdd 0 cdac
.options method=gear reltol=1e-4
.control
save v(in) v(out) v(outb) v(lout) v(loutb) i(vdl) i(vdi) v(vdd)
tran 0.1n 400n
meas tran vddv find v(vdd) at=1n
let th = vddv/2
meas tran tin_r when v(in)=$&th rise=1
meas tran tin_f when v(in)=$&th fall=1
meas tran t_mk when v(out)=$&th rise=1
meas tran t_br when v(out)=$&th fall=1
meas tran t_mkb when v(outb)=$&th fall=1
meas tran t_brb when v(outb)=$&th rise=1
meas tran tl_mk when v(lout)=$&th rise=1
meas tran tl_br when v(lout)=$&th fall=1
meas tran tl_mkb when v(loutb)=$&th fall=1
meas tran tl_brb when v(loutb)=$&th rise=1
meas tran q_l integ i(vdl) from=5n to=395n
meas tran q_i integ i(vdi) from=5n to=395n
let make_ns = 1e9*(t_mk - tin_r)
let makeb_ns = 1e9*(t_mkb - tin_r)
let break_ns = 1e9*(t_br - tin_f)
let breakb_ns = 1e9*(t_brb - tin_f)
let late_make_ns = 1e9*(tl_mk - tin_r)
let late_makeb_ns = 1e9*(tl_mkb - tin_r)
let late_break_ns = 1e9*(tl_br - tin_f)
let late_breakb_ns = 1e9*(tl_brb - tin_f)
let order_ns = 1e9*(tl_br - t_br)
let mk_first = make_ns
if makeb_ns < mk_first
  let mk_first = makeb_ns
end
if late_make_ns < mk_first
  let mk_first = late_make_ns
end
if late_makeb_ns < mk_first
  let mk_first = late_makeb_ns
end
let br_last = late_break_ns
if late_breakb_ns > br_last
  let br_last = late_breakb_ns
end
let gap_ns = mk_first - br_last
let e_smp_fj = -1e15*vddv*q_l
let e_int_fj = -1e15*vddv*q_i
echo "make_ns = $&make_ns"
echo "makeb_ns = $&makeb_ns"
echo "break_ns = $&break_ns"
echo "breakb_ns = $&breakb_ns"
echo "late_make_ns = $&late_make_ns"
echo "late_makeb_ns = $&late_makeb_ns"
echo "late_break_ns = $&late_break_ns"
echo "late_breakb_ns = $&late_breakb_ns"
echo "order_ns = $&order_ns"
echo "gap_ns = $&gap_ns"
echo "e_smp_fj = $&e_smp_fj"
echo "e_int_fj = $&e_int_fj"
.endc
.end
