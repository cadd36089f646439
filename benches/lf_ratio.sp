* lf_ratio: Cr1 : Cr2 : Cr3 = 2 : 1 : 1 of the loop-filter capacitors (nova-hush architecture, block table).
* Each outer plate steps by 1 V in its own window (10 ns ramp, 190 ns to settle) while every other
* port is held at 0 V. Two readings of each capacitor, in pF:
*   c<k><s>_pf: the charge its outer plate takes (its capacitor and all the plate's wiring and
*               coupling, to the held nets and the substrate): what the loop shares;
*   j<k><s>_pf: the charge that reaches its joined node Jk (the capacitor between its plates).
* ratio_err_pct: the largest of |Cr1/(2 Cr2) - 1|, |Cr1/(2 Cr3) - 1|, |Cr2/Cr3 - 1| in %, over
* both sides and both readings. pn_err_pct: the largest P against N difference of one capacitor (%).
VC1P c1p 0 pwl(0 0 100n 0 110n 1)
VC2P c2p 0 pwl(0 0 300n 0 310n 1)
VC3P c3p 0 pwl(0 0 500n 0 510n 1)
VC1N c1n 0 pwl(0 0 700n 0 710n 1)
VC2N c2n 0 pwl(0 0 900n 0 910n 1)
VC3N c3n 0 pwl(0 0 1100n 0 1110n 1)
VJ1 j1 0 0
VJ2 j2 0 0
VJ3 j3 0 0
XDUT c1p c1n j1 c2p c2n j2 c3p c3n j3 lf_caps
.tran 0.2n 1.3u
.control
set num_threads=1
run
* window k: from its step to 190 ns after the end of its ramp
meas tran q1p integ i(VC1P) from=90n to=300n
meas tran q2p integ i(VC2P) from=290n to=500n
meas tran q3p integ i(VC3P) from=490n to=700n
meas tran q1n integ i(VC1N) from=690n to=900n
meas tran q2n integ i(VC2N) from=890n to=1100n
meas tran q3n integ i(VC3N) from=1090n to=1300n
meas tran r1p integ i(VJ1) from=90n to=300n
meas tran r2p integ i(VJ2) from=290n to=500n
meas tran r3p integ i(VJ3) from=490n to=700n
meas tran r1n integ i(VJ1) from=690n to=900n
meas tran r2n integ i(VJ2) from=890n to=1100n
meas tran r3n integ i(VJ3) from=1090n to=1300n
* a source that lifts its node delivers negative current in ngspice's sign
let c1p = -q1p*1e12
let c2p = -q2p*1e12
let c3p = -q3p*1e12
let c1n = -q1n*1e12
let c2n = -q2n*1e12
let c3n = -q3n*1e12
let j1p = r1p*1e12
let j2p = r2p*1e12
let j3p = r3p*1e12
let j1n = r1n*1e12
let j2n = r2n*1e12
let j3n = r3n*1e12
let e = vector(12)
let e[0] = abs(c1p/(2*c2p) - 1)
let e[1] = abs(c1p/(2*c3p) - 1)
let e[2] = abs(c2p/c3p - 1)
let e[3] = abs(c1n/(2*c2n) - 1)
let e[4] = abs(c1n/(2*c3n) - 1)
let e[5] = abs(c2n/c3n - 1)
let e[6] = abs(j1p/(2*j2p) - 1)
let e[7] = abs(j1p/(2*j3p) - 1)
let e[8] = abs(j2p/j3p - 1)
let e[9] = abs(j1n/(2*j2n) - 1)
let e[10] = abs(j1n/(2*j3n) - 1)
let e[11] = abs(j2n/j3n - 1)
let err = 100*maximum(e)
let enode = 100*maximum(e[0,5])
let ejoin = 100*maximum(e[6,11])
let d = vector(3)
let d[0] = abs(c1p/c1n - 1)
let d[1] = abs(c2p/c2n - 1)
let d[2] = abs(c3p/c3n - 1)
let pn = 100*maximum(d)
echo "c1p_pf = $&c1p"
echo "c2p_pf = $&c2p"
echo "c3p_pf = $&c3p"
echo "c1n_pf = $&c1n"
echo "c2n_pf = $&c2n"
echo "c3n_pf = $&c3n"
echo "j1p_pf = $&j1p"
echo "j2p_pf = $&j2p"
echo "j3p_pf = $&j3p"
echo "j1n_pf = $&j1n"
echo "j2n_pf = $&j2n"
echo "j3n_pf = $&j3n"
echo "node_err_pct = $&enode"
echo "joined_err_pct = $&ejoin"
echo "ratio_err_pct = $&err"
echo "pn_err_pct = $&pn"
.endc
.end
