"""coef bench, after the run: the loop-filter coefficients from node voltages against the model.

The model (model/charge_sharing.py; architecture, section "Loop") says that after the share the top
plates hold

    v[n] = k (DAC[n] - vin) + a1 u[n-1] + a2 u[n-2],   k = C_DAC / C_S,
    a1 = G (Cr1 + C_o1) / C_S,  a2 = -G (Cr_k + C_ok) / C_S,  C_S = C_DAC + Cr1 + Cr_k + C_p,

with u[n] the top-plate residue at the end of conversion n (what the residue amplifier stores) and the
differential voltages read straight from the nodes (VTP - VTN). Everything below is read from this run.

Transistors (the fit). For every normal conversion n whose two previous residues were stored by the
residue amplifier (n >= 12; conversion 11 shares Cr3 from its reset state, conversion 10 is the last
calibration store, whose Cr1 and Cr2 conversions 11 and 12 share):
  v[n]   the top plates 5 ns before the loop filter detaches (P6 fall): the share settled, the final
         DAC state set, Cr1 and Cr_k still attached;
  u[n]   the top plates 10 ns before the end of conversion n's store (P7);
  DAC    the DAC term is taken out with the word: D[n] units of s (one unit switched by VREFP - VCM on
         one side, the measured step below): groups 8, 4, 2, 1 give +-2 m (both sides move), the half-LSB
         unit +-1, and 0 in a step conversion (both half-LSB units to VREFP), so y[n] = v[n] - D[n] s;
  input  a DC input: k vin is one constant, fitted with the offsets (RA, switch injection) as the
         intercept c; the intercept is printed beside the model's -k vin as a check, not used.
  Compression: the residue amplifier's gain falls with the residue (about 3 % at +-s, and the code
  steps leave residues up to +-2 s, where a cubic loses four times that), so a straight line through
  the points depends on how the residues of the run happen to fall (the same run cut after 24 to 36
  conversions: a1 moved by 2.4 % and the comparison by 0.5 %). The coefficients are the loop's
  linear (small-signal) terms, with the compression fitted beside them as one cubic term a residue:
      y[n] = c + a1 u[n-1] + a2 u[n-2] + b1 (u[n-1]/s)^3 + b2 (u[n-2]/s)^3,
  which leaves about 20 uV rms against 0.9 mV for the straight line (tt). The code steps (normal
  conversions 8, 16 after calibration) and the loop's error feedback keep u[n-1] and u[n-2] apart; the
  bench fails when they are nearly collinear (|correlation| > 0.8) or the points are fewer than 12.

Model (the prediction at this corner).
  s      the half-LSB unit's step at P6 rise of normal, non-step conversions: the top-plate difference
         5 ns before P6 fall less 5 ns before the last decision (P5 fall), with the comparator in reset
         at both ends (while it decides, its input capacitance moves the top plates by about -0.5 % of
         their voltage), s = (mean over d5 = 1 - mean over d5 = 0) / 2 (a constant part falls out).
         C_S / C_u = (VREFP - VCM) / s, and
         C_p = C_S - 22 C_u by model.charge_sharing.c_p_from_step: measured, not read from the capacitor
         list. C_u itself (only the unit of the printed C_p) comes from one unit cap_cmim beside the
         converter, driven by a ramp.
  G      the stored-to-residue ratio, linear term: the differential voltage held on Cr1 just before it
         is shared (P1 rise of conversion n + 1) fitted on u[n] as h + G1 u + d (u/s)^3, and the same for
         the Cr2 or Cr3 stored in conversion n, held until P1 rise of n + 2, Gk, over the stores that the
         fit reads as u[n-1] and u[n-2]; the model has one G for both (one residue amplifier stores both
         at once), G = (G1 + Gk) / 2. Its compression at +-s, -d / (G1 s), is printed beside the loop's,
         -b1 / (a1 s).
  Cr, C_o the loop-filter capacitors and their outer plates' own capacitance (model/charge_sharing.py):
         measured on a second lf_caps with its lf_switch in the hold state, outside the converter. Each
         pair's P plate is ramped once with its joined node J held (the charge into the plate's source
         over the ramp gives Cr + C_o) and once with J ramped alike (Cr sees no change: C_o). Cr1, C_o1
         from pair 1; Cr_k, C_ok the mean of pairs 2 and 3 (the fit's u[n-2] comes from both).
         C_p = C_S - 16 C_u - Cr1 - Cr_k (it contains C_o1 + C_ok, as the step sees them).
  a1_model, a2_model = model.charge_sharing.coefficients(G, 16 C_u, Cr1, Cr_k, C_p, C_o1, C_ok)
                     = (G (Cr1 + C_o1) / C_S, -G (Cr_k + C_ok) / C_S).

coef_err_pct = max(|a1_fit / a1_model - 1|, |a2_fit / a2_model - 1|) x 100.

Diagnostics beside it: the straight-line fit and G (a1_fit_lin, a2_fit_lin, ra_gain_lin); the same
fit on the top plates 10 ns before the first decision (P1 fall, a1_fit_p1, a2_fit_p1); the share alone
(y on the voltages held on Cr1 and Cr_k: share_k1_ratio and share_k2_ratio against Cr1 / C_S and
Cr_k / C_S at the nominal 4 C_u and 2 C_u, share_k1_ratio_co and share_k2_ratio_co against
(Cr1 + C_o1) / C_S and (Cr_k + C_ok) / C_S as measured; the share is linear, 7 to 64 uV rms over the
corners); the largest
differential jump of a step conversion across P6 (about zero: both half-LSB units move); s from the
calibration stores (as the cal bench reads them, in P7) and s read across P6 rise alone (s_p6_rise_mv,
which takes in the comparator's change of input capacitance at its last decision).
"""
import os
import sys

import numpy as np

import readout as ro

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model import charge_sharing as cs  # noqa: E402

VCM = 0.5                  # the deck's VCM
CU_SLEW = 0.2e6            # V/s, the deck's ramp on the unit capacitor
N_DAC, N_CR1, N_CRK = 16, 4, 2
FIRST_NORMAL = 11          # conversions 0..10 calibrate (docs/interfaces.md)
MIN_POINTS = 12
# the deck's outer-plate slots: pair k's P plate ramps from LM_START[k] for 0.4 us with J held (A), then
# back for 0.4 us with J ramped alike (B); the mean current is read over the middle 0.2 us of each
LM_START = {1: 0.2e-6, 2: 1.0e-6, 3: 1.8e-6}
LM_SLEW = 0.2e6            # V/s, A rising, B falling
LM_HALF = 0.4e-6


def unit_capacitance(c):
    t = c["time"]
    i = c.get("i_vcu")
    if i is None:
        raise ro.BenchError("the unit capacitor's current i(vcu) is not in wave.txt")
    sel = (t > 0.8e-6) & (t < 1.2e-6)
    if sel.sum() < 2:
        raise ro.BenchError("too few points on the unit capacitor's ramp")
    return float(-np.median(i[sel]) / CU_SLEW)


def ramp_capacitance(c, name, t0, t1, slew):
    """Charge into a source over [t0, t1] while it ramps at slew, over the voltage it moved: C (F)."""
    t, i = c["time"], c.get(name)
    if i is None:
        raise ro.BenchError(f"the current {name} is not in wave.txt")
    if t[0] > t0 or t[-1] < t1 or ((t > t0) & (t < t1)).sum() < 2:
        raise ro.BenchError(f"too few points on {name}'s ramp")
    tt = np.linspace(t0, t1, 401)
    return float(-np.trapezoid(np.interp(tt, t, i), tt) / (slew * (t1 - t0)))


def outer_plates(c):
    """{k: (Cr_k, C_ok)} per side from the deck's second lf_caps: slot A gives Cr + C_o, slot B C_o."""
    out = {}
    for k, t0 in LM_START.items():
        a = ramp_capacitance(c, f"i_vlm{k}p", t0 + 0.25 * LM_HALF, t0 + 0.75 * LM_HALF, LM_SLEW)
        b = ramp_capacitance(c, f"i_vlm{k}p", t0 + 1.25 * LM_HALF, t0 + 1.75 * LM_HALF, -LM_SLEW)
        if not (0.0 < b < 0.2 * a):
            raise ro.BenchError(f"pair {k}: Cr + C_o = {a * 1e12:.4g} pF, C_o = {b * 1e15:.4g} fF: not read")
        out[k] = (a - b, b)
    return out


def fit(y, cols):
    a = np.column_stack([np.ones(len(y))] + cols)
    coef, *_ = np.linalg.lstsq(a, y, rcond=None)
    res = y - a @ coef
    return coef, float(np.sqrt(np.mean(res ** 2)))


def analyse(c, vdd, vref):
    """Everything the bench reads from one run's table: (figures as (name, value) in print order, and the
    arrays behind the fit, for benches/coef_plot.py)."""
    t = c["time"]
    top = c["vtp"] - c["vtn"]
    hi = vdd / 2

    t_rel = ro.first_edge(t, c["rstn"], hi, what="reset release")
    t_cd = ro.first_edge(t, c["caldone"], 0.5, after=t_rel, what="CAL_DONE rise")
    st = [(s, e) for s, e in ro.stores(c, vdd) if s > t_rel]
    n_conv = len(st)
    if n_conv < FIRST_NORMAL + 4:
        raise ro.BenchError(f"only {n_conv} conversions after reset release")
    first = next(i for i, (s, _) in enumerate(st) if s > t_cd)
    if first != FIRST_NORMAL:
        raise ro.BenchError(f"the first store after CAL_DONE is conversion {first}, not {FIRST_NORMAL}")

    # each conversion's share window from the controller's SH1 (P1 rise .. P6 fall)
    sh_r = ro.edges(t, c["c_sh1"], hi, True)
    sh_f = ro.edges(t, c["c_sh1"], hi, False)
    p1, p6f = [], []
    for i, (s, e) in enumerate(st):
        after = st[i - 1][1] if i else t_rel
        r = sh_r[(sh_r > after) & (sh_r < s)]
        f = sh_f[(sh_f > after) & (sh_f < s)]
        if r.size != 1 or f.size != 1:
            raise ro.BenchError(f"conversion {i}: {r.size} share rises and {f.size} falls before its store")
        p1.append(r[0])
        p6f.append(f[0])
    p1, p6f = np.array(p1), np.array(p6f)
    # the next conversion's share (conversion n_conv, cut by the end of the run)
    r = sh_r[sh_r > st[-1][1]]
    p1_next = r[0] if r.size else None

    sto_mid = np.array([(s + e) / 2 for s, e in st])
    sto_end = np.array([e for _, e in st])
    u = ro.at(t, top, sto_end - 10e-9)
    v_p6 = ro.at(t, top, p6f - 5e-9)
    v_p1 = ro.at(t, top, p1 + 0.5 * ro.T_CLK - 10e-9)
    # the half-LSB unit's step: from 5 ns before the last decision (P5 fall) to 5 ns before P6 fall,
    # the comparator in reset at both ends (its input capacitance is larger while it decides: the top
    # plates move by about -0.5 % of their voltage at each decision and back at the next rise)
    p6r = np.array([s for s, _ in st]) - ro.T_CLK
    jump = v_p6 - ro.at(t, top, p6r - 0.5 * ro.T_CLK - 5e-9)
    jump_p6r = v_p6 - ro.at(t, top, p6r - 5e-9)

    # words (DOUT changes at the next conversion's start) and steps (PD and ND both up in P7)
    w_when = sto_end + 0.5 * ro.T_CONV
    if w_when[-1] > t[-1]:
        raise ro.BenchError("the run ends before the last conversion's word is on DOUT")
    words = ro.word(c, w_when).astype(int)
    step = (ro.at(t, c["c_pd"], sto_mid) > hi) & (ro.at(t, c["c_nd"], sto_mid) > hi)
    sto2 = ro.at(t, c["c_sto2"], sto_mid) > hi
    sto3 = ro.at(t, c["c_sto3"], sto_mid) > hi
    bits = [(words >> b) & 1 for b in range(4, -1, -1)]          # d1 (MSB) .. d5
    d_units = 2 * sum((2 * bits[j] - 1) * m for j, m in enumerate((8, 4, 2, 1)))
    d_units = d_units + np.where(step, 0, 2 * bits[4] - 1)

    normal = np.arange(n_conv) >= FIRST_NORMAL
    n_steps = int(step[normal].sum())
    if n_steps == 0:
        raise ro.BenchError("no code step in the normal conversions (TEST = 11 expected)")
    if step[~normal].any():
        raise ro.BenchError("a code step in a calibration conversion")

    # the unit step s from the half-LSB unit at P6 rise of normal, non-step conversions
    plain = normal & ~step
    up, dn = plain & (bits[4] == 1), plain & (bits[4] == 0)
    if up.sum() < 2 or dn.sum() < 2:
        raise ro.BenchError(f"the half-LSB unit went {up.sum()} times up and {dn.sum()} down: s not read")
    s_unit = (jump[up].mean() - jump[dn].mean()) / 2.0
    if not 5e-3 < s_unit < 50e-3:
        raise ro.BenchError(f"unit step {s_unit * 1e3:.3g} mV: not a unit step")
    kick_step = jump[normal & step]
    s_p6r = (jump_p6r[up].mean() - jump_p6r[dn].mean()) / 2.0

    # the unit as the cal bench reads it: calibration stores +s (conversions 0..4) and -s (5..10)
    cal_pos, cal_neg = u[0:5], u[5:FIRST_NORMAL]
    s_cal = (cal_pos.mean() - cal_neg.mean()) / 2.0

    cu = unit_capacitance(c)
    v_step = vref - VCM
    cs_over_cu = v_step / s_unit
    plates = outer_plates(c)
    cr1, c_o1 = plates[1]
    cr_k = 0.5 * (plates[2][0] + plates[3][0])
    c_ok = 0.5 * (plates[2][1] + plates[3][1])
    for k, (cr, nom) in ((1, (cr1, N_CR1)), (2, (plates[2][0], N_CRK)), (3, (plates[3][0], N_CRK))):
        if abs(cr / (nom * cu) - 1.0) > 0.1:
            raise ro.BenchError(f"Cr{k} measured {cr * 1e12:.4g} pF against {nom} C_u = {nom * cu * 1e12:.4g} pF")
    c_p = cs.c_p_from_step(cu, v_step, s_unit, N_DAC * cu, cr1, cr_k)
    c_s_f = cs_over_cu * cu

    # the stored-to-residue ratio, over the stores the fit reads (conversions 10 .. n_conv - 2)
    v1 = c["xdut.c1p"] - c["xdut.c1n"]
    vpair = {2: c["xdut.c2p"] - c["xdut.c2n"], 3: c["xdut.c3p"] - c["xdut.c3n"]}
    p1_all = np.append(p1, p1_next if p1_next is not None else np.nan)
    held1, heldk = np.full(n_conv, np.nan), np.full(n_conv, np.nan)
    for n in range(FIRST_NORMAL - 1, n_conv):
        if n + 1 <= n_conv and np.isfinite(p1_all[n + 1]):
            held1[n] = ro.at(t, v1, p1_all[n + 1] - 5e-9)[0]
        if sto2[n] == sto3[n]:
            raise ro.BenchError(f"conversion {n} stores {'both' if sto2[n] else 'neither'} of Cr2 and Cr3")
        k = 2 if sto2[n] else 3
        if n + 2 < n_conv:
            sh = c["c_sh2x"] if k == 2 else c["c_sh3x"]
            if ro.at(t, sh, p1[n + 2] + 0.5 * ro.T_CLK)[0] < hi:
                raise ro.BenchError(f"Cr{k} stored in conversion {n} is not shared crossed in {n + 2}")
            heldk[n] = ro.at(t, vpair[k], p1[n + 2] - 5e-9)[0]

    pts = np.arange(FIRST_NORMAL + 1, n_conv)                 # n: u[n-1] and u[n-2] both stored
    if pts.size < MIN_POINTS:
        raise ro.BenchError(f"{pts.size} fit points (at least {MIN_POINTS})")
    g_set1 = pts - 1                                          # the stores the fit reads as u[n-1]
    g_setk = pts - 2                                          # and as u[n-2]
    (h1, gain1, d1), _ = fit(held1[g_set1], [u[g_set1], (u[g_set1] / s_unit) ** 3])
    (_, gaink, _), _ = fit(heldk[g_setk], [u[g_setk], (u[g_setk] / s_unit) ** 3])
    gain = 0.5 * (gain1 + gaink)
    gain_lin = 0.5 * (float(np.polyfit(u[g_set1], held1[g_set1], 1)[0])
                      + float(np.polyfit(u[g_setk], heldk[g_setk], 1)[0]))

    a1_m, a2_m = cs.coefficients(gain, N_DAC * cu, cr1, cr_k, c_p, c_o1, c_ok)
    a1_m0, a2_m0 = cs.coefficients(gain, N_DAC * cu, cr1, cr_k, c_p)       # without C_o, for comparison

    # the fit
    x1, x2 = u[pts - 1], u[pts - 2]
    rho = float(np.corrcoef(x1, x2)[0, 1])
    if abs(rho) > 0.8 or np.ptp(x1) < 0.5 * s_unit or np.ptp(x2) < 0.5 * s_unit:
        raise ro.BenchError(f"u[n-1] and u[n-2] do not spread apart (correlation {rho:.3f})")
    y = v_p6[pts] - d_units[pts] * s_unit
    cubes = [(x1 / s_unit) ** 3, (x2 / s_unit) ** 3]
    (c0, a1_f, a2_f, b1, b2), rms = fit(y, [x1, x2] + cubes)
    (_, a1_lin, a2_lin), rms_lin = fit(y, [x1, x2])
    (_, a1_p1, a2_p1, _, _), rms_p1 = fit(v_p1[pts], [x1, x2] + cubes)   # DAC at P1: bottoms on VCM
    (_, k1, k2), rms_sh = fit(y, [held1[pts - 1], heldk[pts - 2]])

    err = 100.0 * max(abs(a1_f / a1_m - 1.0), abs(a2_f / a2_m - 1.0))
    vin = float(np.median(c["vinps"] - c["vinns"]))
    k_in = N_DAC * cu / (cs_over_cu * cu)

    fig = []
    fig.append(("coef_err_pct", err))
    fig.append(("a1_fit", a1_f))
    fig.append(("a2_fit", a2_f))
    fig.append(("a1_model", a1_m))
    fig.append(("a2_model", a2_m))
    fig.append(("a1_err_pct", 100.0 * (a1_f / a1_m - 1.0)))
    fig.append(("a2_err_pct", 100.0 * (a2_f / a2_m - 1.0)))
    fig.append(("c_o1_ff", c_o1 * 1e15))
    fig.append(("c_ok_ff", c_ok * 1e15))
    fig.append(("cr1_pf", cr1 * 1e12))
    fig.append(("crk_pf", cr_k * 1e12))
    fig.append(("c_o2_ff", plates[2][1] * 1e15))
    fig.append(("c_o3_ff", plates[3][1] * 1e15))
    fig.append(("cr2_pf", plates[2][0] * 1e12))
    fig.append(("cr3_pf", plates[3][0] * 1e12))
    fig.append(("a1_err_no_co_pct", 100.0 * (a1_f / a1_m0 - 1.0)))
    fig.append(("a2_err_no_co_pct", 100.0 * (a2_f / a2_m0 - 1.0)))
    fig.append(("ra_gain", gain))
    fig.append(("ra_gain_lin", gain_lin))
    fig.append(("a1_fit_lin", a1_lin))
    fig.append(("a2_fit_lin", a2_lin))
    fig.append(("fit_lin_rms_uv", 1e6 * rms_lin))
    fig.append(("loop_compression_pct", -100.0 * b1 / (a1_f * s_unit)))
    fig.append(("store_compression_pct", -100.0 * d1 / (gain1 * s_unit)))
    fig.append(("ra_gain_cr1", gain1))
    fig.append(("ra_gain_crk", gaink))
    g0 = cs_over_cu / 2.0                                     # C_S / C_LF, C_LF = 2 C_u
    fig.append(("g0", g0))
    fig.append(("loop_g", gain / g0))
    fig.append(("c_p_pf", c_p * 1e12))
    fig.append(("c_u_pf", cu * 1e12))
    fig.append(("s_mv", 1e3 * s_unit))
    fig.append(("s_cal_mv", 1e3 * s_cal))
    fig.append(("fit_points", pts.size))
    fig.append(("fit_steps", int(step[pts - 1].sum() + step[pts - 2].sum())))
    fig.append(("fit_rms_uv", 1e6 * rms))
    fig.append(("fit_corr", rho))
    fig.append(("fit_cond", float(np.linalg.cond(np.column_stack([np.ones(pts.size), x1 / s_unit, x2 / s_unit]
                                                             + cubes)))))
    fig.append(("input_term_mv", 1e3 * c0))
    fig.append(("input_term_model_mv", -1e3 * k_in * vin))
    fig.append(("a1_fit_p1", a1_p1))
    fig.append(("a2_fit_p1", a2_p1))
    fig.append(("fit_p1_rms_uv", 1e6 * rms_p1))
    fig.append(("share_k1_ratio", k1 / (N_CR1 / cs_over_cu)))
    fig.append(("share_k2_ratio", -k2 / (N_CRK / cs_over_cu)))
    fig.append(("share_k1_ratio_co", k1 / ((cr1 + c_o1) / c_s_f)))
    fig.append(("share_k2_ratio_co", -k2 / ((cr_k + c_ok) / c_s_f)))
    fig.append(("share_rms_uv", 1e6 * rms_sh))
    fig.append(("step_jump_uv", 1e6 * float(np.max(np.abs(kick_step)))))
    fig.append(("s_p6_rise_mv", 1e3 * s_p6r))
    fig.append(("steps", n_steps))
    fig.append(("conversions", n_conv))
    fig.append(("trim", ro.trim_code(c, t[-1], vdd)))
    fig.append(("cal_fail", float(ro.at(t, c["calfail"], t[-1])[0] > 0.5)))
    arrays = dict(u=u, y=y, pts=pts, s=s_unit, held1=held1, c0=c0, a1=a1_f, a2=a2_f, b=(b1, b2),
                  a1_model=a1_m, a2_model=a2_m, gain1=gain1, d1=d1, h1=h1, g_set1=g_set1, step=step)
    return fig, arrays


def run():
    d = ro.run_dir()
    vdd, vref = ro.env_float("SIGNOFF_VDD"), ro.env_float("SIGNOFF_VREF")
    fig, _ = analyse(ro.load(os.path.join(d, "wave.txt")), vdd, vref)
    for name, value in fig:
        ro.emit(name, value)


if __name__ == "__main__":
    ro.main(run)
