* trim_ratio: tail current of ra_trim against its trim code (cells/ra_trim.spice: tail = 51 + code
* fingers), on the drawn layout (signoff/ra_trim.toml extracts it).
* EN = ENB = VDD: the DC state in which the tail is on and the hold switch closed (VBH = VB), as the
* cell's comments say. VB comes from a reference of the same finger inside the deck: 8 fingers of PMOS
* 0.35u x 0.35u, diode-connected, fed 11.2 uA (1.4 uA a finger, the tail's code step at tt), so VB
* sits where ra_bias puts it in the converter. TAIL is held where the RA pair puts it at code 16 in
* operation (inputs at VCMT = 0.3 V, tail on: the operating point of ra + ra_trim + ra_bias, 2026-12-20:
* 0.708 V at tt, 0.741 V at ss_cold, 0.668 V at ff_hot; 0.658 to 0.747 V over codes 0 to 31 and the three
* corners): the
* parameter vtail, set by each corner of signoff/ra_trim.toml. Held at 0.9 V instead, the fingers keep
* about 0.18 V at ss_cold and the ratio misses 1 % in 7 of 30 samples (design notes, layout).
* Prints: the tail current at codes 0, 16, 31 (uA), the ratios I0/I16 and I31/I16 and
* ratio_err_pct = 100 * max(|I0/I16 / (51/67) - 1|, |I31/I16 / (82/67) - 1|); over all 32 codes
* the largest and smallest step between adjacent codes in % of the code-16 current (one finger is
* 100/67 = 1.49 %).
* One run is one mismatch sample: the codes are set by alterparam and reset within it.

.param code = 16
* TAIL: vtail comes from the corner (signoff/ra_trim.toml); signoff sim --at vtail=... moves it
VDD vdd 0 {vdd}
VEN en 0 {vdd}
VENB enb 0 {vdd}
VTAIL tail 0 {vtail}

* ---- VB: 8 reference fingers, diode-connected
XREF vb vb vdd vdd sg13_lv_pmos w=2.8u l=0.35u ng=8
IREF vb 0 11.2u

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

XT t4 t4b t3 t3b t2 t2b t1 t1b t0 t0b en enb vb tail vdd 0 ra_trim

.control
set num_threads=1
* the tail's current flows from TAIL into its source
let itail = vector(32)
let k = 0
while k < 32
  alterparam code = $&k
  reset
  op
  let itail[k] = i(vtail)
  let vbv = v(vb)
  let k = k + 1
end
let i0 = itail[0]
let i16 = itail[16]
let i31 = itail[31]
let r0 = i0/i16
let r31 = i31/i16
let e = vector(2)
let e[0] = abs(r0/(51/67) - 1)
let e[1] = abs(r31/(82/67) - 1)
let err = 100*maximum(e)
let steps = 100*(itail[1,31] - itail[0,30])/i16
let smax = maximum(steps)
let smin = minimum(steps)
let i0u = i0*1e6
let i16u = i16*1e6
let i31u = i31*1e6
echo "vb_v = $&vbv"
echo "i0_ua = $&i0u"
echo "i16_ua = $&i16u"
echo "i31_ua = $&i31u"
echo "ratio0 = $&r0"
echo "ratio31 = $&r31"
echo "ratio_err_pct = $&err"
echo "step_max_pct = $&smax"
echo "step_min_pct = $&smin"
.endc
.end
