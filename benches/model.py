"""model bench: the behavioural model's SNDR at this corner, with every parameter from its own short
transistor runs (specification rows sndr and sndr_stretch; architecture, benches table).

Transistor runs (this corner's $SIGNOFF_HEADER and $SIGNOFF_NETLIST, nominal devices, one thread each):
  cs      both CDAC sides, the loop-filter switches sharing Cr1 and Cr2, the caps, the RA (off) and the
          comparator on the top plates: the half-LSB unit's step s at the top plates gives
          C_S = Cu (VREFP - VCM) / s and G0 = C_S / C_LF = (VREFP - VCM) / (2 s); Cu from an AC run of one
          unit, C_p = C_S - 22 Cu (charge_sharing.c_p_from_step). Not read from the capacitor list.
          In the same deck, a second lf_caps with its lf_switch held (every gate at 0 V, far terminals on
          fixed levels), as benches/coef.sp measures them: AC runs at 1 MHz drive one pair's P plate with
          its joined node J held (Cr + C_o) and with J driven alike (C_o, the outer plate's own
          capacitance, which is charged with the capacitor in the store and shared with it). The share
          terms are G (Cr + C_o) / C_S (model/charge_sharing.py), so the trim search aims at the loop
          as it shares: G0 = C_S / (C_LF + C_o1 - C_ok), the loop's gain at DC
          G ((Cr1 + C_o1) - (Cr_k + C_ok)) / C_S = 1 at nominal Cr1 = 2 C_LF, Cr_k = C_LF; the
          capacitors alone give C_S / C_LF (g0_caps).
  store   the RA (ra, ra_trim, ra_bias) storing a top-plate residue into lf_caps through lf_switch, as
          benches/ra_store.sp does: gain at +-s = (d(+s) - (d(-s)_before + d(-s)_after)/2) / 2 s.
          Trim search: bisection on the monotonic gain, then the code whose gain is nearest G0 and both
          neighbours. The residual gain error the model uses is the worse neighbour's (the two-pass
          search can end one step off, design review F1), not the lucky code's.
          At the code found: +-s/4 (compression c = 1 - G_s / G_s/4), +-2s, +-4s, +-10s (the clip),
          +-s again after the overload (recovery), the offset of a store, and Cr2's gain against
          Cr1's (G2 / G1: the loop's gain at DC is (2 G1 - G2) / G0). The top plates are ideal
          capacitors of 16 Cu at this corner, set through ideal switches that open before the store.
  comp    the comparator alone, its offset by bisection inside one run (as benches/compos.sp).
  noise   rhigh alone against 4kTR (the kit's resistors must make thermal noise before the RA's
          figures are trusted); .noise of the RA and its bias storing into Cr1 and Cr2 at the code
          found, spectra on Cr1, on Cr2 and at the RA's outputs.
Then the model (model/loop.py) over 1000 seeded CDAC draws of 16384 words: sndr_db is the 0.135 %
quantile (the 3-sigma draw), with the median, the ideal loop's floor, the lines and every parameter.
Any failed simulation or unread figure exits non-zero. Optional: hd2_dbc (--at hd2_dbc=-72) adds the
transistor converter's second harmonic (design review F7) at that level; off by default.
"""
import os
import re
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import readout as ro  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import cdac_mismatch as cm  # noqa: E402
from model import charge_sharing as chs  # noqa: E402
from model import loop  # noqa: E402
from model import noise as nz  # noqa: E402
from model import quantizer as qz  # noqa: E402
from model import residue_amp as rmod  # noqa: E402
from model import spectrum as sp  # noqa: E402

VCM, VCMT = 0.5, 0.3
TC = 1.0 / 4.096e6                  # one phase
TCONV = 8 * TC
CU_DRAWN = 1.3e-12                  # the drawn unit (29.39 um square): its area sets the mismatch
DRAWS, WORDS, FIN = 1000, 16384, 1e3
SEED_DAC, SEED_NOISE = 20261220, 1
Q3SIGMA = 0.00135
FIG = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eEinfa]+)\s*$")


def head(title):
    return (f"{title}\n.include {os.environ['SIGNOFF_HEADER']}\n"
            f".include {os.environ['SIGNOFF_NETLIST']}\n")


def trim_sources(code, vdd):
    out = []
    for b in range(5):
        bit = (code >> b) & 1
        out.append(f"VT{b} t{b} 0 {vdd * bit}")
        out.append(f"VT{b}B t{b}b 0 {vdd * (1 - bit)}")
    return "\n".join(out)


def spice(d, name, text, need):
    """Run one deck; every name in need must come out as a finite number."""
    path = os.path.join(d, f"{name}.sp")
    with open(path, "w") as f:
        f.write(text)
    r = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=d, capture_output=True, text=True)
    log = r.stdout + r.stderr
    with open(os.path.join(d, f"{name}.log"), "w") as f:
        f.write(log)
    bad = [ln for ln in log.splitlines()
           if re.search(r"\berror\b|failed to load|timestep too small|aborted", ln, re.I)]
    if r.returncode != 0 or bad:
        raise ro.BenchError(f"ngspice {name} failed (exit {r.returncode}): {bad[:3]}; see {d}/{name}.log")
    figs = {}
    for ln in r.stdout.splitlines():
        m = FIG.match(ln)
        if m:
            try:
                figs[m.group(1).lower()] = float(m.group(2))
            except ValueError:
                pass
    for k in need:
        if k not in figs or not np.isfinite(figs[k]):
            raise ro.BenchError(f"{name}: figure {k} was not read; see {d}/{name}.log")
    return figs


# ---- cs: the half-LSB unit's step at the top plates, and one unit's capacitance -------------------
def lm_ac():
    """The control lines that read Cr + C_o (lm_ak) and C_o (lm_bk) of pair k, one AC run each."""
    out = []
    for k in (1, 2, 3):
        for src, name in ((f"VLP{k}", f"lm_a{k}"), (f"VLJ{k}", f"lm_b{k}")):
            out += [f"alter @{src}[acmag] = 1", "ac lin 1 1e6 1e6",
                    f"let x = real(imag(-i(VLP{k}))/(2*pi*1e6))", f'echo "{name} = $&x"']
        out += [f"alter @VLP{k}[acmag] = 0", f"alter @VLJ{k}[acmag] = 0"]
    return "\n".join(out)


def deck_cs(vdd):
    return head("model bench: C_S from the half-LSB unit's step") + f"""
VDDA vdda 0 {vdd}
VREFP vrefp 0 {{vref}}
VCM vcm 0 {VCM}
VCMT vcmt 0 {VCMT}
VHI hi 0 {vdd}
VLO lo 0 0
* top plates and loop-filter capacitors reset, then released and shared (SH1, SH2X) with the RA off
VRST rst 0 pwl(0 {vdd} 100n {vdd} 100.2n 0)
VLR lr 0 pwl(0 {vdd} 110n {vdd} 110.2n 0)
VSH sh 0 pwl(0 0 120n 0 120.2n {vdd})
* the P side's half-LSB unit leaves VCM at 400 ns and goes to VREFP 2 ns later
VM4 m4p 0 pwl(0 {vdd} 400n {vdd} 400.2n 0)
VDB dbp 0 pwl(0 {vdd} 402n {vdd} 402.2n 0)
XCP vtp vcm vcm vrefp lo vcmt rst lo hi m4p lo hi lo hi lo hi lo hi lo
+ hi lo hi lo hi lo hi lo lo hi lo hi lo hi lo hi lo dbp vdda 0 cdac
XCN vtn vcm vcm vrefp lo vcmt rst lo hi hi lo hi lo hi lo hi lo hi lo
+ hi lo hi lo hi lo hi lo lo hi lo hi lo hi lo hi lo hi vdda 0 cdac
XLC c1p c1n j1 c2p c2n j2 c3p c3n j3 lf_caps
XLS vtp vtn rap ran c1p c1n j1 c2p c2n j2 c3p c3n j3 sh sh lo lo lo lo lo lr lr lr vcmt vdda 0 lf_switch
XRA vtp vtn rap ran tail vdda 0 ra
XRT lo hi lo hi lo hi lo hi lo hi lo hi vb tail vdda 0 ra_trim
XRB vb vdda 0 ra_bias
XCMP vtn vtp lo cout coutb vb vdda 0 comp
* one unit alone, drawn as the cells draw it
VU u 0 dc 0 ac 1
XU u 0 cap_cmim w=29.39u l=29.39u
* a second lf_caps with its lf_switch held (all gates at 0 V), for Cr and the outer plates' own C_o
VLMF lm_f 0 {VCMT}
VLMO lm_o 0 0.35
VLM1N lm1n 0 0.35
VLM2N lm2n 0 0.35
VLM3N lm3n 0 0.35
VLP1 lm1p 0 dc 0.35 ac 0
VLP2 lm2p 0 dc 0.35 ac 0
VLP3 lm3p 0 dc 0.35 ac 0
VLJ1 lmj1 0 dc 0.35 ac 0
VLJ2 lmj2 0 dc 0.35 ac 0
VLJ3 lmj3 0 dc 0.35 ac 0
XLMC lm1p lm1n lmj1 lm2p lm2n lmj2 lm3p lm3n lmj3 lf_caps
XLMS lm_f lm_f lm_o lm_o lm1p lm1n lmj1 lm2p lm2n lmj2 lm3p lm3n lmj3 lo lo lo lo lo lo lo lo lo lo
+ lm_f vdda 0 lf_switch
.options method=gear reltol=1e-4
.control
set num_threads=1
ac lin 1 1e6 1e6
let x = real(imag(-i(VU))/(2*pi*1e6))
set cu = "$&x"
{lm_ac()}
save vtp vtn
tran 0.2n 800n 0 1n
let dtp = v(vtp) - v(vtn)
meas tran v0 find dtp at=390n
meas tran v1 find dtp at=780n
let st = v1 - v0
echo "s_step = $&st"
echo "cu = $cu"
.endc
.end
"""


# ---- store: a sequence of residues stored by the RA at one trim code ------------------------------
def deck_store(code, seq, vdd, c_top):
    """Conversion k puts residue seq[k] (differential, V) on the top plates (ideal switches, open before
    the store, as benches/ra_store.sp) and stores it in P7 into Cr1 and Cr2; d_k is Cr1's difference
    60 ns after that store (conversion 0 is a warm-up), e_k Cr2's. c_top: each top plate's C_DAC at
    this corner (16 Cu measured)."""
    def pwl(sign):
        pts = []
        for k, u in enumerate(seq):
            lvl = VCMT + sign * u / 2
            t0 = k * TCONV + (1e-9 if k else 0.0)
            pts += [f"{t0:.6e} {lvl:.6e}", f"{(k + 1) * TCONV:.6e} {lvl:.6e}"]
        return "pwl(" + " ".join(pts) + ")"
    meas = []
    for k in range(1, len(seq)):
        meas.append(f"meas tran m{k} find dc1 at={(k + 1) * TCONV + 60e-9:.6e}")
        meas.append(f'echo "d_{k} = $&m{k}"')
        meas.append(f"meas tran n{k} find dc2 at={(k + 1) * TCONV + 60e-9:.6e}")
        meas.append(f'echo "e_{k} = $&n{k}"')
    tstop = len(seq) * TCONV + 100e-9
    return head(f"model bench: RA store sequence at trim code {code}") + f"""
.param tc = {TC}
.param tconv = {TCONV}
VDDA vdda 0 {vdd}
VDDB vddb 0 {vdd}
VCMT vcmt 0 {VCMT}
* the top plates: C_DAC = 16 Cu a side at this corner, set through ideal switches while SET is high
CTP vtp 0 {c_top:.6e}
CTN vtn 0 {c_top:.6e}
VUP up 0 {pwl(+1)}
VUN un 0 {pwl(-1)}
SSP up vtp set 0 swm
SSN un vtn set 0 swm
.model swm sw vt=0.5 vh=0.1 ron=10 roff=1e12
VSET set 0 dc 1 pulse(1 0 '6.4*tc' 0.2n 0.2n '1.6*tc-0.4n' {{tconv}})
* LFRST at P6 fall, the store and the RA enable for P7 (docs/interfaces.md)
VLR lr 0 dc {vdd} pulse(0 {vdd} '6.5*tc+3n' 0.2n 0.2n '0.5*tc-2.5n' {{tconv}})
VSTO sto 0 dc 0 pulse(0 {vdd} '7*tc+3n' 0.2n 0.2n 'tc-2.5n' {{tconv}})
VEN en 0 dc {vdd} pulse(0 {vdd} '7*tc+3n' 0.2n 0.2n 'tc-2.5n' {{tconv}})
VENB enb 0 dc {vdd} pulse({vdd} 0 '7*tc+3n' 0.2n 0.2n 'tc-2.5n' {{tconv}})
VOFF off 0 0
VON on 0 {vdd}
{trim_sources(code, vdd)}
XB vb vddb 0 ra_bias
XT t4 t4b t3 t3b t2 t2b t1 t1b t0 t0b en enb vb tail vdda 0 ra_trim
XA vtp vtn rap ran tail vdda 0 ra
XS vtp vtn rap ran c1p c1n j1 c2p c2n j2 c3p c3n j3 off off off off sto sto off lr lr on
+ vcmt vdda 0 lf_switch
XC c1p c1n j1 c2p c2n j2 c3p c3n j3 lf_caps
.options method=gear reltol=1e-4
.control
set num_threads=1
save c1p c1n c2p c2n
tran 1n {tstop:.6e} 0 5n
let dc1 = v(c1p) - v(c1n)
let dc2 = v(c2p) - v(c2n)
{chr(10).join(meas)}
.endc
.end
"""


def gain_triplet(d, k0, amp):
    """Stored gain from d_k0 (-amp), d_k0+1 (+amp), d_k0+2 (-amp), and the store's output offset."""
    g = (d[k0 + 1] - (d[k0] + d[k0 + 2]) / 2) / (2 * amp)
    off = (d[k0 + 1] + (d[k0] + d[k0 + 2]) / 2) / 2
    return g, off


class Store:
    def __init__(self, d, vdd, s, c_top):
        self.d, self.vdd, self.s, self.c_top, self.gain = d, vdd, s, c_top, {}

    def at(self, code):
        if code not in self.gain:
            seq = [-self.s, -self.s, self.s, -self.s]
            f = spice(self.d, f"store_{code}", deck_store(code, seq, self.vdd, self.c_top),
                      ["d_1", "d_2", "d_3"])
            self.gain[code] = gain_triplet([None, f["d_1"], f["d_2"], f["d_3"]], 1, self.s)[0]
        return self.gain[code]

    def search(self, g0):
        """The code whose stored gain at +-s is nearest G0 (gain rises with the code)."""
        lo, hi = 0, 31
        while hi - lo > 1:
            mid = (lo + hi) // 2
            if self.at(mid) < g0:
                lo = mid
            else:
                hi = mid
        return min((lo, hi), key=lambda c: abs(self.at(c) - g0))


# ---- comparator offset ----------------------------------------------------------------------------
def deck_comp(vdd):
    return head("model bench: comparator offset by bisection") + f"""
vdd vdd 0 {vdd}
vinn inn 0 {VCMT}
vinp inp 0 {VCMT}
vclk clk 0 pulse(0 {vdd} 20n 0.1n 0.1n 200n 400n)
vvb vb 0 0
xc inp inn clk outp outn vb vdd 0 comp
.nodeset v(outp)=0 v(outn)=1
.options method=gear reltol=1e-4
.control
set num_threads=1
save v(outp) v(vdd)
let lo = -20m
let hi = 20m
let i = 0
while i < 14
  let mid = (lo + hi)/2
  let vp = {VCMT} + mid
  alter vinp dc = $&vp
  tran 0.1n 80n
  meas tran vo find v(outp) at=79.5n
  meas tran vv find v(vdd) at=79.5n
  if vo > vv/2
    let hi = mid
  else
    let lo = mid
  end
  destroy all
  let i = i + 1
end
let x = 1e3*(lo + hi)/2
echo "offset_mv = $&x"
.endc
.end
"""


# ---- noise: rhigh against 4kTR, then the RA's store ------------------------------------------------
def deck_noise(code, vdd):
    return head(f"model bench: .noise of the RA store at trim code {code}") + f"""
VDDA vdda 0 {vdd}
VDDB vddb 0 {vdd}
VCMT vcmt 0 {VCMT}
VTP vtp 0 dc {VCMT} ac 1
VTN vtn 0 dc {VCMT}
VON on 0 {vdd}
VOFF off 0 0
{trim_sources(code, vdd)}
* EN and ENB both high: tail on with its hold switch closed (ra_store's operating point); STO1, STO2 on
XB vb vddb 0 ra_bias
XT t4 t4b t3 t3b t2 t2b t1 t1b t0 t0b on on vb tail vdda 0 ra_trim
XA vtp vtn rap ran tail vdda 0 ra
XS vtp vtn rap ran c1p c1n j1 c2p c2n j2 c3p c3n j3 off off off off on on off off off on
+ vcmt vdda 0 lf_switch
XC c1p c1n j1 c2p c2n j2 c3p c3n j3 lf_caps
* one rhigh of R_L's size fed 1 uA: its node noise against 4kTR
IR 0 rn dc 1u ac 1
XR rn 0 0 rhigh w=2u l=16.6u b=0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
op
let x = v(rn)/1e-6
echo "rh_ohm = $&x"
noise v(rn) IR dec 5 1e3 1e7
setplot noise1
let x = onoise_spectrum[15]^2
echo "rh_vn2 = $&x"
let x = frequency[15]
echo "rh_f = $&x"
noise v(c1p,c1n) VTP dec 20 10 1e10
setplot noise3
wrdata noise_c1.txt onoise_spectrum
setplot noise4
echo "tot_c1 = $&onoise_total"
noise v(c2p,c2n) VTP dec 20 10 1e10
setplot noise5
wrdata noise_c2.txt onoise_spectrum
setplot noise6
echo "tot_c2 = $&onoise_total"
noise v(rap,ran) VTP dec 20 10 1e10
setplot noise7
wrdata noise_ra.txt onoise_spectrum
let x = onoise_spectrum[0]/inoise_spectrum[0]
echo "g_dc = $&x"
setplot noise8
echo "tot_ra = $&onoise_total"
.endc
.end
"""


def read_psd(path):
    c = ro.load(path)
    f = c["time"] if "frequency" not in c else c["frequency"]
    v = c["onoise_spectrum"]
    if np.any(~np.isfinite(v)) or np.any(v <= 0):
        raise ro.BenchError(f"{path}: the noise spectrum is not positive everywhere")
    return f, v ** 2


def run():
    t_start = time.time()
    d = ro.run_dir()
    vdd, vref, temp = ro.env_float("SIGNOFF_VDD"), ro.env_float("SIGNOFF_VREF"), ro.env_float("SIGNOFF_TEMP")
    hd2 = os.environ.get("SIGNOFF_HD2_DBC")
    hd2 = None if hd2 in (None, "", "off") else float(hd2)
    ro.spiceinit(d)

    # 1. C_S, G0, C_p
    f = spice(d, "cs", deck_cs(vdd), ["s_step", "cu"] + [f"lm_{x}{k}" for k in (1, 2, 3) for x in "ab"])
    s, cu = f["s_step"], f["cu"]
    v_step = vref - VCM
    c_s = chs.c_s_from_step(cu, v_step, s)
    c_p = chs.c_p_from_step(cu, v_step, s, 16 * cu, 4 * cu, 2 * cu)
    g0_caps = chs.g0(16 * cu, 2 * cu, c_p)
    # the outer plates' own capacitance (per side; C_p contains it) and the capacitors themselves
    cr_m = {k: f[f"lm_a{k}"] - f[f"lm_b{k}"] for k in (1, 2, 3)}
    c_o1 = f["lm_b1"]
    c_ok = 0.5 * (f["lm_b2"] + f["lm_b3"])
    for k, nom in ((1, 4), (2, 2), (3, 2)):
        if not (0.0 < f[f"lm_b{k}"] < 0.2 * f[f"lm_a{k}"]) or abs(cr_m[k] / (nom * cu) - 1.0) > 0.1:
            raise ro.BenchError(f"pair {k}: Cr + C_o = {f[f'lm_a{k}']:.4g} F, C_o = {f[f'lm_b{k}']:.4g} F: not read")
    g0 = c_s / (2 * cu + c_o1 - c_ok)          # the share as it is: G ((Cr1 + C_o1) - (Cr_k + C_ok)) / C_S = 1

    # 2. comparator offset (top-plate difference at which it flips: INP = VTN, INN = VTP)
    f = spice(d, "comp", deck_comp(vdd), ["offset_mv"])
    v_os_comp = -1e-3 * f["offset_mv"]

    # 3. trim search, neighbours, characterisation at the code found
    st = Store(d, vdd, s, 16 * cu)
    code = st.search(g0)
    seq = [-s / 4, -s / 4, s / 4, -s / 4, -s, s, -s, 2 * s, -2 * s, 4 * s, -4 * s, 10 * s, -10 * s, -s, s, -s]
    f = spice(d, f"char_{code}", deck_store(code, seq, vdd, 16 * cu),
              [f"{x}_{k}" for k in range(1, len(seq)) for x in "de"])
    dk = [None] + [f[f"d_{k}"] for k in range(1, len(seq))]
    ek = [None] + [f[f"e_{k}"] for k in range(1, len(seq))]
    k2 = gain_triplet(ek, 4, s)[0] / gain_triplet(dk, 4, s)[0]     # G2 / G1 at +-s
    g_small, _ = gain_triplet(dk, 1, s / 4)
    g_s, off = gain_triplet(dk, 4, s)
    g_after, _ = gain_triplet(dk, 13, s)
    comp_c = 1.0 - g_s / g_small
    large = [(a, (dk[k] - dk[k + 1]) / 2) for a, k in ((2 * s, 7), (4 * s, 9), (10 * s, 11))]
    v_os_ra = off / g_s
    ra_code = rmod.ResidueAmp(g_s, comp_c, s, large, v_os_ra)
    neighbours = [c for c in (code - 1, code + 1) if 0 <= c <= 31]
    for c in neighbours:
        st.at(c)

    def fit_err(g):
        """The loop's gain at DC, G1 ((Cr1 + C_o1) - (G2 / G1) (Cr_k + C_ok)) / C_S with the fitted gains,
        less 1 ((2 G1 - G2) / G0 at C_o = 0)."""
        return ra_code.scaled(g).fitted_gain() * ((4 * cu + c_o1) - k2 * (2 * cu + c_ok)) / c_s - 1.0
    worst = max(neighbours, key=lambda c: abs(fit_err(st.at(c))))
    ra_worst = ra_code.scaled(st.at(worst))
    ra_worst_k = ra_code.scaled(st.at(worst) * k2)

    # 4. noise
    f = spice(d, "noise", deck_noise(code, vdd), ["rh_ohm", "rh_vn2", "rh_f", "tot_c1", "tot_c2", "tot_ra", "g_dc"])
    kt = nz.K_B * (temp + 273.15)
    rh_ratio = f["rh_vn2"] / (4 * kt * f["rh_ohm"])
    if not 0.9 < rh_ratio < 1.1:
        raise ro.BenchError(f"rhigh's noise is {rh_ratio:.3f} of 4kTR: the noise figures cannot be trusted")
    fr, s1 = read_psd(os.path.join(d, "noise_c1.txt"))
    _, s2 = read_psd(os.path.join(d, "noise_c2.txt"))
    _, sra = read_psd(os.path.join(d, "noise_ra.txt"))
    for name, spec, tot in (("c1", s1, f["tot_c1"]), ("c2", s2, f["tot_c2"]), ("ra", sra, f["tot_ra"])):
        integ = nz.integrate(fr, spec, fr[0], fr[-1])
        if abs(integ / tot ** 2 - 1) > 0.05:
            raise ro.BenchError(f".noise {name}: spectrum integrates to {integ:.3g} V2, total {tot ** 2:.3g}")
    store_noise = nz.StoreNoise(fr, sra, s1, s2)
    c3 = 6 * cu
    noise = loop.Noise(nz.sampling_var(temp, 16 * cu, c_p), nz.detach_var(temp, 16 * cu, c_p, c3), store_noise)
    t_sim = time.time() - t_start

    # 5. the model
    amp = vref * 10 ** (-2 / 20)
    n = WORDS
    b = sp.tone_bin(n, FIN)
    x = sp.sine(n, b, amp)
    p_tone = sp.tone_power(amp, n, b)
    nom = loop.Caps.nominal(cu, c_p, c_o1=c_o1, c_ok=c_ok)
    ideal_w = qz.ideal_weights(vref)

    def one(ra, caps=nom, weights=ideal_w, v_os=0.0, nse=None, h=None, ra_k=None):
        w, e = loop.run(x, weights, caps, ra, vref, v_os, nse, SEED_NOISE, h, amp, ra_k)
        return w, e, sp.sndr_db(qz.level(w, vref), b)

    g_ideal = c_s / (2 * cu)                   # G0 of the nominal capacitors: g = 1 exactly
    sndr_ideal = one(rmod.linear(g_ideal), caps=loop.Caps.nominal(cu, c_p))[2][0]
    nd_gain = -one(rmod.linear(st.at(worst)))[2][0]
    nd_ra = -one(ra_worst, ra_k=ra_worst_k)[2][0]
    nd_offsets = -one(rmod.linear(g0), v_os=v_os_comp)[2][0]

    t0 = time.time()
    units = cm.draw_units(CU_DRAWN, DRAWS, SEED_DAC)
    lf = cm.draw_lf(CU_DRAWN, DRAWS, SEED_DAC)
    caps = loop.Caps.drawn(cu, c_p, units, lf, c_o1, c_ok)
    weights = cm.dac_weights(units * (16.0 / units.sum(axis=2, keepdims=True)), vref)
    w, e, sndr = one(ra_worst, caps, weights, v_os_comp, noise, hd2, ra_worst_k)
    hd = sp.harmonics_dbc(e, amp, b)
    y = qz.level(w, vref)
    h2w, h3w = sp.harmonics_dbc(y, amp, b, [2]), sp.harmonics_dbc(y, amp, b, [3])
    t_model = time.time() - t0
    # the words of the 3-sigma and the median draws, for scripts/model_plot.py (not read by any bench)
    order = np.argsort(sndr)
    np.savez(os.path.join(d, "model_words.npz"), words_3sigma=w[order[int(Q3SIGMA * DRAWS)]],
             words_median=w[order[DRAWS // 2]], bin_in=b, amp=amp, vref=vref,
             corner=os.environ.get("SIGNOFF_CORNER", ""))

    # in-band noise lines (analytic, from the spectra and variances above)
    f_lo = sp.DC_BINS * sp.FS / n
    w1, wk = (4 * cu + c_o1) / (16 * cu), (2 * cu + c_ok) / (16 * cu)
    a1 = chs.coefficients(ra_worst.fitted_gain(), 16 * cu, 4 * cu, 2 * cu, c_p, c_o1, c_ok)[0]
    a2 = chs.coefficients(ra_worst_k.fitted_gain(), 16 * cu, 4 * cu, 2 * cu, c_p, c_o1, c_ok)[1]
    k_in = c_s / (16 * cu)                     # top-plate volts to input volts
    p_samp = nz.white_inband_power(noise.samp_var, sp.FS, sp.BAND, f_lo)
    p_det = nz.white_inband_power(noise.det_var * k_in ** 2, sp.FS, sp.BAND, f_lo, (a1 + a2) ** 2)
    p_store = store_noise.inband_power(sp.FS, sp.BAND, f_lo, w1, wk)

    def dbc(pw):
        return 10 * np.log10(pw / (amp ** 2 / 2))

    ro.emit("sndr_db", np.quantile(sndr, Q3SIGMA))
    ro.emit("sndr_median_db", np.median(sndr))
    ro.emit("sndr_worst_db", sndr.min())
    ro.emit("sndr_ideal_db", sndr_ideal)
    # lines, dBc against the -2 dBFS tone, over 156 Hz .. 8 kHz. qleak_*: one run each with nominal
    # capacitors and an ideal DAC (the ideal floor included): the worse neighbour's chord gain alone
    # (a linear RA), then the RA as stored (the fitted gain, the cubic, the clip, its offset);
    # nd_offsets: g = 1 with the comparator's offset. One pattern each: a sub-mV change of an offset
    # moves such a run by about +-0.5 dB. mismatch_hd: harmonics 2..8 of the DAC's error at the chosen
    # words, all mechanisms on, over the 1000 draws. noise_*: in-band integrals of model/noise.py.
    ro.emit("qleak_chord_dbc", nd_gain)
    ro.emit("qleak_ra_dbc", nd_ra)
    ro.emit("nd_offsets_dbc", nd_offsets)
    ro.emit("mismatch_hd_3sigma_dbc", np.quantile(hd, 1 - Q3SIGMA))
    ro.emit("mismatch_hd_median_dbc", np.median(hd))
    # the words' own second and third harmonics (+-4 bins, the in-band floor included), median of the
    # draws: the model's side of the comparison with the transistor converter's sine (design review F7)
    ro.emit("words_h2_median_dbc", np.median(h2w))
    ro.emit("words_h3_median_dbc", np.median(h3w))
    ro.emit("noise_sampling_dbc", dbc(p_samp))
    ro.emit("noise_detach_dbc", dbc(p_det))
    ro.emit("noise_store_dbc", dbc(p_store))
    ro.emit("noise_total_dbc", dbc(p_samp + p_det + p_store))
    # parameters
    ro.emit("s_mv", 1e3 * s)
    ro.emit("cu_pf", 1e12 * cu)
    ro.emit("c_s_pf", 1e12 * c_s)
    ro.emit("c_p_pf", 1e12 * c_p)
    ro.emit("g0", g0)
    ro.emit("g0_caps", g0_caps)
    ro.emit("c_o1_ff", 1e15 * c_o1)
    ro.emit("c_ok_ff", 1e15 * c_ok)
    ro.emit("cr1_pf", 1e12 * cr_m[1])
    ro.emit("crk_pf", 1e12 * 0.5 * (cr_m[2] + cr_m[3]))
    ro.emit("trim_code", code)
    ro.emit("worst_code", worst)
    ro.emit("g_code", st.at(code))
    ro.emit("gain_err_code_pct", 100 * (st.at(code) / g0 - 1))
    for c in neighbours:
        ro.emit(f"gain_err_{'lo' if c < code else 'hi'}_pct", 100 * (st.at(c) / g0 - 1))
    ro.emit("gain_err_worst_pct", 100 * (st.at(worst) / g0 - 1))
    ro.emit("loop_gain_err_fit_pct", 100 * fit_err(st.at(worst)))
    ro.emit("a1", a1)
    ro.emit("a2", a2)
    ro.emit("g2_over_g1", k2)
    ro.emit("compression_pct", 100 * comp_c)
    ro.emit("g_small", g_small)
    for (a, v), m in zip(large, (2, 4, 10)):
        ro.emit(f"stored_{m}s_mv", 1e3 * v)
        if m < 1 / np.sqrt(3 * comp_c):          # the cubic while it still rises (its peak: s / sqrt(3c))
            ro.emit(f"cubic_{m}s_mv", 1e3 * ra_code.g_lin * a * (1 - comp_c * m * m))
    ro.emit("recovery_pct", 100 * (g_after / g_s - 1))
    ro.emit("ra_vos_mv", 1e3 * v_os_ra)
    ro.emit("comp_vos_mv", 1e3 * v_os_comp)
    ro.emit("rhigh_noise_ratio", rh_ratio)
    ro.emit("ra_dc_gain", f["g_dc"])
    ro.emit("noise_sampling_uv", 1e6 * np.sqrt(noise.samp_var))
    ro.emit("noise_detach_uv", 1e6 * np.sqrt(noise.det_var))
    ro.emit("noise_store_c1_uv", 1e6 * f["tot_c1"])
    ro.emit("noise_store_ra_uv", 1e6 * f["tot_ra"])
    if hd2 is not None:
        ro.emit("hd2_dbc", hd2)
    ro.emit("sim_s", t_sim)
    ro.emit("model_s", t_model)


if __name__ == "__main__":
    ro.main(run)
