* comp_char: comparator decision time at 1 mV, energy a decision, idle power, kickback and a noise estimate
* xa: ideal inputs around VCMT = 0.3 V, +1 mV and -1 mV in turn (changed while CLK is low). CLK: 4.096 MHz,
* high (evaluate) 122 ns, as COMP_CLK in P1..P5. Its own supply vda gives the energy.
* xb: inputs on floating 23 pF capacitors (the top plates), held by 1 Gohm at 0.3 V and 0.301 V: kickback.
* Figures: t_dec_ns = the slower of the two timed decisions (CLK 50 % to OUTP 50 %); e_dec_fj = energy from VDD
* a decision (clock buffer included), averaged over 4 cycles; p_idle_nw = VDD power with CLK low;
* comp_uw = e_dec * 2.56 M decisions/s + idle power (5 decisions a conversion at 512 kS/s);
* kick_uv = largest differential excursion of the floating inputs during an evaluation; kick_res_uv =
* differential change after one full cycle (what the next decision sees); kick_cm_mv = largest common-mode
* excursion. Noise (an estimate): .noise of a replica of the input stage (tail on, pair at 0.3 V, drains held
* at 0.2 V, the pair's current difference read by a noiseless CCVS); sv_nv = input-referred white density at
* 10 MHz; t_int_ns = integration time of xa (CLK 50 % until x1 or x2 reaches 0.4 V, where the PMOS latch pair
* turns on); noise_uv_est = sv * sqrt(1/(2 t_int)) (white current integrated on the x nodes for t_int).
vdd vdd 0 {vdd}
vda vda 0 {vdd}
vvb vb 0 0
vclk clk 0 pulse(0 {vdd} 10n 0.2n 0.2n 122n 244n)
* xa inputs: +1 mV in cycles 1 and 3, -1 mV in cycles 2 and 4 (changes at 200, 444, 688 ns: CLK low);
* cycle 1 sets the latch, cycle 2 must take OUTP down and cycle 3 up again: both decisions are timed there.
vinn inn 0 0.3
vinp inp 0 pwl(0 0.301 200n 0.301 201n 0.299 444n 0.299 445n 0.301 688n 0.301 689n 0.299)
xa inp inn clk aoutp aoutn vb vda 0 comp
* xb: floating top plates
vkp kps 0 0.301
vkn kns 0 0.3
rkp kps kp 1g
rkn kns kn 1g
ckp kp 0 23p
ckn kn 0 23p
xb kp kn clk boutp boutn vb vdd 0 comp
* both SR latches start resolved, not at their metastable operating point
.nodeset v(aoutp)=0 v(aoutn)=1 v(boutp)=0 v(boutn)=1
* replica of comp's input stage for .noise (sizes as in cells/comp.spice: XMT, XM1, XM2)
vgr gr 0 0
vir inr 0 dc 0.3 ac 1
vinr2 inr2 0 0.3
XRT tsr gr vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1
XR1 dr1 inr tsr tsr sg13_lv_pmos w=16u l=1u ng=4
XR2 dr2 inr2 tsr tsr sg13_lv_pmos w=16u l=1u ng=4
vx1 dr1 xh 0
vx2 dr2 xh 0
vxh xh 0 0.2
hd nout 0 poly(2) vx1 vx2 0 1e6 -1e6
.options method=gear reltol=1e-4
.control
save v(clk) v(aoutp) v(xa.x1) v(xa.x2) v(kp) v(kn) i(vda) v(vdd) v(nout)
tran 0.05n 986n
meas tran vddv find v(vdd) at=1n
let th = vddv/2
meas tran tc1 when v(clk)=$&th rise=1
meas tran tc2 when v(clk)=$&th rise=2
meas tran tc3 when v(clk)=$&th rise=3
meas tran to2 when v(aoutp)=$&th fall=1 from=254n to=376n
meas tran to3 when v(aoutp)=$&th rise=1 from=498n to=620n
meas tran tx1 when v(xa.x1)=0.4 rise=1 from=10n
meas tran tx2 when v(xa.x2)=0.4 rise=1 from=10n
let t1 = to3 - tc3
let t2 = to2 - tc2
let t_dec_ns = 1e9*t1
if t2 > t1
  let t_dec_ns = 1e9*t2
end
let tx = tx1
if tx2 < tx1
  let tx = tx2
end
let t_int_ns = 1e9*(tx - tc1)
meas tran qa integ i(vda) from=5n to=981n
let e_dec_fj = -1e15*vddv*qa/4
meas tran ileak avg i(vda) from=200n to=250n
let p_idle_nw = -1e9*vddv*ileak
let comp_uw = e_dec_fj*1e-15*2.56e6*1e6 + p_idle_nw*1e-3
let vdk = v(kp) - v(kn)
let vck = (v(kp) + v(kn))/2
meas tran dk0 find vdk at=9.9n
meas tran dkmax max vdk from=10n to=132n
meas tran dkmin min vdk from=10n to=132n
meas tran dk1 find vdk at=253.9n
meas tran ck0 find vck at=9.9n
meas tran ckmax max vck from=10n to=132n
meas tran ckmin min vck from=10n to=132n
let kick_uv = 1e6*(dkmax - dk0)
if (dk0 - dkmin) > (dkmax - dk0)
  let kick_uv = -1e6*(dk0 - dkmin)
end
let kick_res_uv = 1e6*(dk1 - dk0)
let kick_cm_mv = 1e3*(ckmax - ck0)
if (ck0 - ckmin) > (ckmax - ck0)
  let kick_cm_mv = -1e3*(ck0 - ckmin)
end
echo "t_dec_ns = $&t_dec_ns"
echo "t_int_ns = $&t_int_ns"
echo "e_dec_fj = $&e_dec_fj"
echo "p_idle_nw = $&p_idle_nw"
echo "comp_uw = $&comp_uw"
echo "kick_uv = $&kick_uv"
echo "kick_res_uv = $&kick_res_uv"
echo "kick_cm_mv = $&kick_cm_mv"
set tint = $&t_int_ns
delete all
noise v(nout) vir dec 10 1e3 1e9
setplot noise1
let sv = inoise_spectrum[40]
let fsv = frequency[40]
let sv_nv = 1e9*sv
let noise_uv_est = 1e6*sv/sqrt(2*$tint*1e-9)
echo "noise_f_hz = $&fsv"
echo "sv_nv = $&sv_nv"
echo "noise_uv_est = $&noise_uv_est"
.endc
.end
