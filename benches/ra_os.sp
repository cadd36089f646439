* ra_os: input-referred offset and DC gain of the residue amplifier (ra) alone.
* The tail is an ideal 94 uA, the code-16 tail current of ra_trim at tt (67 fingers of ~1.4 uA),
* the same at every corner: the row reads the offset of the pair, loads and sinks, not the
* tail's own spread over the corners. Both inputs sit at VCMT = 0.3 V (the top plates) and the
* differential input vd = INP - INN is swept; OUTP and OUTN are unloaded (a DC bench).
* Prints: offset_mv, the vd that zeroes OUTP - OUTN (its spread over mismatch samples is the
* offset row); gain, the slope d(OUTP - OUTN)/d(vd) over +-0.5 mV about that point; vocm, the
* output common mode there.
VDD vdd 0 {vdd}
ITAIL vdd tail dc 94u
VD vd 0 dc 0
BP inp 0 v = 0.3 + v(vd)/2
BN inn 0 v = 0.3 - v(vd)/2
XDUT inp inn outp outn tail vdd 0 ra
.dc VD -5m 5m 0.025m
.control
set num_threads=1
run
let vout = v(outp) - v(outn)
let vsum = (v(outp) + v(outn))/2
meas dc vos when vout=0
let xa = vos - 0.5m
let xb = vos + 0.5m
meas dc ya find vout at=$&xa
meas dc yb find vout at=$&xb
meas dc vcm find vsum at=$&vos
let offset = vos*1e3
let g = (yb - ya)/(xb - xa)
echo "offset_mv = $&offset"
echo "gain = $&g"
echo "vocm = $&vcm"
.endc
.end
