* cdac_settle: sampling, top reset and DAC-step settling of a differential CDAC pair through its drivers
* Two cdac sides, every control through drv (SMP through drv_late) from ideal logic edges (50 ps).
* Inputs from 100-ohm sources: VINP = 0.55 V (the worst TG point at ss_cold), VINN = 0.45 V.
* The loop-filter capacitors attached from P1 to P6 (Cr1 5.2 pF + Cr2 2.6 pF a side, second plates joined)
* are ideal capacitors here, attached for the whole run (more load on the reset than in the converter).
* Sequence (ns): 0..20 previous DAC state (P bottoms at VREFN, N at VREFP, top at VCMT);
* P0 20..264: RST, SMP; P1 264: bottoms to VCM; P2 508: group 3, d = 1 (P up, N down);
* P3 752: group 2, d = 0 (P down, N up); 996..1240: a second P0 (reset and track from the DAC state).
* Figures (errors referred to the differential input unless named _top):
*  rst_tau_ns: tail time constant of the top reset in the second P0 (1 mV and 0.1 mV crossings).
*  smp_tau_ns, smp_ntau: tail time constant of the P bottom plate (group 3 and the half-LSB unit) from the
*   1 % and 0.1 % crossings of its error, and 240 ns / tau; smp_err_uv: bottom minus top, against 0.25 V,
*   at the end of P0.  rst_err_uv: top minus VCMT at the end of the first and second P0.
*  vcm_err_mv, step3_err_mv, step2_err_mv: differential top error at the decision (the fall 122 ns after
*   the rise), against its value just before the next rise, referred to the input (0.1 LSB = 6.25 mV).
vdd vdd 0 {vdd}
vrefp vrefp 0 {vref}
vrefn vrefn 0 0
vcm vcm 0 0.5
vcmt vcmt 0 0.3
vsp sp 0 0.55
vsn sn 0 0.45
rsp sp vinp 100
rsn sn vinn 100
* loop-filter capacitors on the top plates (ideal), joined second plates held weakly at VCMT
cr1p topp j1 5.2p
cr1n topn j1 5.2p
cr2p topp j2 2.6p
cr2n topn j2 2.6p
rj1 j1 vcmt 1g
rj2 j2 vcmt 1g

vrst l_rst 0 pwl(0 {vdd} 20n {vdd} 20.05n {vdd} 264n {vdd} 264.05n 0 996n 0 996.05n {vdd})
vsmp l_smp 0 pwl(0 0 20n 0 20.05n {vdd} 264n {vdd} 264.05n 0 996n 0 996.05n {vdd})
vm3 l_m3 0 pwl(0 0 264n 0 264.05n {vdd} 508n {vdd} 508.05n 0)
vm2 l_m2 0 pwl(0 0 264n 0 264.05n {vdd} 752n {vdd} 752.05n 0)
vm1 l_m1 0 pwl(0 0 264n 0 264.05n {vdd} 996n {vdd} 996.05n 0)
vm0 l_m0 0 pwl(0 0 264n 0 264.05n {vdd} 996n {vdd} 996.05n 0)
vm4 l_m4 0 pwl(0 0 264n 0 264.05n {vdd} 996n {vdd} 996.05n 0)
vpdn3 l_pdn3 0 pwl(0 {vdd} 20n {vdd} 20.05n 0)
vnup3 l_nup3 0 pwl(0 {vdd} 20n {vdd} 20.05n 0)
vpup3 l_pup3 0 pwl(0 0 508n 0 508.05n {vdd} 996n {vdd} 996.05n 0)
vndn3 l_ndn3 0 pwl(0 0 508n 0 508.05n {vdd} 996n {vdd} 996.05n 0)
vpdn2 l_pdn2 0 pwl(0 {vdd} 20n {vdd} 20.05n 0 752n 0 752.05n {vdd} 996n {vdd} 996.05n 0)
vnup2 l_nup2 0 pwl(0 {vdd} 20n {vdd} 20.05n 0 752n 0 752.05n {vdd} 996n {vdd} 996.05n 0)
vpdn1 l_pdn1 0 pwl(0 {vdd} 20n {vdd} 20.05n 0)
vnup1 l_nup1 0 pwl(0 {vdd} 20n {vdd} 20.05n 0)
vpdn0 l_pdn0 0 pwl(0 {vdd} 20n {vdd} 20.05n 0)
vnup0 l_nup0 0 pwl(0 {vdd} 20n {vdd} 20.05n 0)
vzero l_zero 0 0
* drivers: one per control and side (RST, Mk shared by both sides here: each side its own instance)
xdprst l_rst prst prstb vdd 0 drv
xdpsmp l_smp psmp psmpb vdd 0 drv_late
xdpm4 l_m4 pm4 pm4b vdd 0 drv
xdpm3 l_m3 pm3 pm3b vdd 0 drv
xdpm2 l_m2 pm2 pm2b vdd 0 drv
xdpm1 l_m1 pm1 pm1b vdd 0 drv
xdpm0 l_m0 pm0 pm0b vdd 0 drv
xdpup3 l_pup3 pup3 pup3b vdd 0 drv
xdpdn3 l_pdn3 pdn3 pdn3b vdd 0 drv
xdpup2 l_zero pup2 pup2b vdd 0 drv
xdpdn2 l_pdn2 pdn2 pdn2b vdd 0 drv
xdpup1 l_zero pup1 pup1b vdd 0 drv
xdpdn1 l_pdn1 pdn1 pdn1b vdd 0 drv
xdpup0 l_zero pup0 pup0b vdd 0 drv
xdpdn0 l_pdn0 pdn0 pdn0b vdd 0 drv
xdpd l_zero pd pdb vdd 0 drv
xdnrst l_rst nrst nrstb vdd 0 drv
xdnsmp l_smp nsmp nsmpb vdd 0 drv_late
xdnm4 l_m4 nm4 nm4b vdd 0 drv
xdnm3 l_m3 nm3 nm3b vdd 0 drv
xdnm2 l_m2 nm2 nm2b vdd 0 drv
xdnm1 l_m1 nm1 nm1b vdd 0 drv
xdnm0 l_m0 nm0 nm0b vdd 0 drv
xdnup3 l_nup3 nup3 nup3b vdd 0 drv
xdndn3 l_ndn3 ndn3 ndn3b vdd 0 drv
xdnup2 l_nup2 nup2 nup2b vdd 0 drv
xdndn2 l_zero ndn2 ndn2b vdd 0 drv
xdnup1 l_nup1 nup1 nup1b vdd 0 drv
xdndn1 l_zero ndn1 ndn1b vdd 0 drv
xdnup0 l_nup0 nup0 nup0b vdd 0 drv
xdndn0 l_zero ndn0 ndn0b vdd 0 drv
xdnd l_zero nd ndb vdd 0 drv
xpdac topp vinp vcm vrefp vrefn vcmt prst psmp psmpb
+ pm4 pm4b pm3 pm3b pm2 pm2b pm1 pm1b pm0 pm0b
+ pup3 pup3b pup2 pup2b pup1 pup1b pup0 pup0b
+ pdn3 pdn3b pdn2 pdn2b pdn1 pdn1b pdn0 pdn0b
+ pd pdb vdd 0 cdac
xndac topn vinn vcm vrefp vrefn vcmt nrst nsmp nsmpb
+ nm4 nm4b nm3 nm3b nm2 nm2b nm1 nm1b nm0 nm0b
+ nup3 nup3b nup2 nup2b nup1 nup1b nup0 nup0b
+ ndn3 ndn3b ndn2 ndn2b ndn1 ndn1b ndn0 ndn0b
+ nd ndb vdd 0 cdac
.options method=gear reltol=1e-5
.control
save v(topp) v(topn) v(xpdac.b3) v(xpdac.b4) v(vinp)
tran 1n 1250n
let vd = v(topp) - v(topn)
let e3 = 0.55 - v(xpdac.b3)
let e4 = 0.55 - v(xpdac.b4)
meas tran t31 when e3=5.5m cross=last from=20n to=263n
meas tran t32 when e3=0.55m cross=last from=20n to=263n
meas tran t41 when e4=5.5m cross=last from=20n to=263n
meas tran t42 when e4=0.55m cross=last from=20n to=263n
let smp_tau_ns = 1e9*(t32 - t31)/ln(10)
let smp4_tau_ns = 1e9*(t42 - t41)/ln(10)
let smp_ntau = 240/smp_tau_ns
meas tran sb3 find v(xpdac.b3) at=263.9n
meas tran st3 find v(topp) at=263.9n
let smp_err_uv = 1e6*((sb3 - st3) - 0.25)
meas tran rt1 find v(topp) at=263.9n
meas tran rt2 find v(topp) at=1239.9n
let etop = abs(v(topp) - 0.3)
meas tran tr1 when etop=1m cross=last from=996n to=1239n
meas tran tr2 when etop=0.1m cross=last from=996n to=1239n
let rst_tau_ns = 1e9*(tr2 - tr1)/ln(10)
let rst_err_uv = 1e6*(rt1 - 0.3)
let rst2_err_uv = 1e6*(rt2 - 0.3)
meas tran vd0 find vd at=507.9n
meas tran vd1 find vd at=386n
meas tran vd2 find vd at=630n
meas tran vd2e find vd at=751.9n
meas tran vd3 find vd at=874n
meas tran vd3e find vd at=995.9n
* k = C_DAC / C_S from the group-3 step (0.5 V differential at the input)
let k_dac = abs(vd2e - vd0)/0.5
let vcm_err_mv = 1e3*(vd1 - vd0)/k_dac
let step3_err_mv = 1e3*(vd2 - vd2e)/k_dac
let step2_err_mv = 1e3*(vd3 - vd3e)/k_dac
echo "smp_tau_ns = $&smp_tau_ns"
echo "smp4_tau_ns = $&smp4_tau_ns"
echo "smp_ntau = $&smp_ntau"
echo "smp_err_uv = $&smp_err_uv"
echo "rst_tau_ns = $&rst_tau_ns"
echo "rst_err_uv = $&rst_err_uv"
echo "rst2_err_uv = $&rst2_err_uv"
echo "k_dac = $&k_dac"
echo "vcm_err_mv = $&vcm_err_mv"
echo "step3_err_mv = $&step3_err_mv"
echo "step2_err_mv = $&step2_err_mv"
.endc
.end
