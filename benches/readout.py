"""Reading a converter transient back: the vectors a bench deck wrote with `wrdata`.

Every converter deck (cal, untrimmed, dc, power) writes one table, `wave.txt`, in its run folder:
a single time column followed by the vectors it names (`set wr_singlescale`, `set wr_vecnames`).
Times of events come from the controller's own outputs (its bridges switch at 0 / vdd within 100 ps),
so a conversion is found where it really is, not where the bench expects it.
"""
import os
import sys

import numpy as np

T_CLK = 1.0 / 4.096e6          # one phase, s
T_CONV = 8 * T_CLK             # one conversion, s
LSB_FRACTION = 2.0 / 32        # LSB = 2 vref / 32


class BenchError(RuntimeError):
    """A bench that cannot read what it needs fails; it never prints a figure it did not measure."""


def run_dir():
    d = os.environ.get("SIGNOFF_DIR")
    if not d:
        raise BenchError("SIGNOFF_DIR is not set: run this through signoff")
    return d


def env_float(name):
    v = os.environ.get(name)
    if v is None:
        raise BenchError(f"{name} is not set: run this through signoff")
    return float(v)


def load(path):
    """The table as a dict of numpy arrays keyed by vector name (time under 'time')."""
    if not os.path.isfile(path):
        raise BenchError(f"{path} is missing: the simulation did not finish")
    with open(path) as f:
        header = f.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 10 or data.shape[1] != len(header):
        raise BenchError(f"{path}: {data.shape[0]} rows, {data.shape[1]} columns for {len(header)} names")
    cols = {}
    for i, name in enumerate(header):
        key = name.lower()
        if key.startswith("v(") and key.endswith(")"):
            key = key[2:-1]
        elif key.startswith("i(") and key.endswith(")"):
            key = "i_" + key[2:-1]
        elif key.endswith("#branch"):
            key = "i_" + key[:-len("#branch")]
        cols[key] = data[:, i]
    cols["time"] = data[:, 0]
    return cols


def edges(t, v, level, rising=True):
    """Times where v crosses level (linear interpolation), rising or falling."""
    above = v > level
    idx = np.nonzero(above[1:] != above[:-1])[0]
    out = []
    for i in idx:
        if bool(above[i + 1]) != rising:
            continue
        f = (level - v[i]) / (v[i + 1] - v[i])
        out.append(t[i] + f * (t[i + 1] - t[i]))
    return np.array(out)


def at(t, v, when):
    """v at the times `when` (linear interpolation); times outside the run fail."""
    when = np.atleast_1d(np.asarray(when, dtype=float))
    if when.min() < t[0] or when.max() > t[-1]:
        raise BenchError(f"sample time {when.max():.4g} s outside the run (ends {t[-1]:.4g} s)")
    return np.interp(when, t, v)


def first_edge(t, v, level, after=0.0, rising=True, what="edge"):
    e = edges(t, v, level, rising)
    e = e[e > after]
    if e.size == 0:
        raise BenchError(f"no {what} after {after:.4g} s")
    return float(e[0])


def word(cols, when):
    """The 5-bit word on dout4..dout0 (read back at 0 / 1 V) at the given times."""
    w = np.zeros(np.size(when))
    for b in range(5):
        w += (at(cols["time"], cols[f"dout{b}"], when) > 0.5) * (1 << b)
    return w


def trim_code(cols, when, vdd):
    code = 0
    for b in range(5):
        code += int(at(cols["time"], cols[f"c_t{b}"], when)[0] > vdd / 2) << b
    return code


def stores(cols, vdd):
    """(start, end) of every P7 store window, from the controller's STO1."""
    t, v = cols["time"], cols["c_sto1"]
    r = edges(t, v, vdd / 2, True)
    f = edges(t, v, vdd / 2, False)
    out = []
    for s in r:
        later = f[f > s]
        if later.size:
            out.append((float(s), float(later[0])))
    return out


def _residues(cols, st):
    """u[n] (top-plate difference 10 ns before the end of conversion n's store) and v1[n + 1] (the
    difference after the next conversion's share, 10 ns before its first decision at P1 fall)."""
    t = cols["time"]
    top = cols["vtp"] - cols["vtn"]
    u = at(t, top, [e - 10e-9 for _, e in st])
    ends = np.array([e for _, e in st])           # a store ends where the next conversion starts
    n = np.arange(1, len(st) - 1)
    v1 = at(t, top, ends[n] + 1.5 * T_CLK - 10e-9)
    return u, v1, n


def fitted_loop_gain(cols, st):
    """One slope g for the loop gain that normal conversions' residues see, from node voltages.

    st: the (start, end) store windows of consecutive normal conversions. With a DC input
    v1[n+1] = -k vin + g (2 u[n] - u[n-1]) + c, so the slope of v1 on x = 2 u[n] - u[n-1] is g: the
    straight line through residues spread over +-s, not the chord at s. It assumes that Cr1 (u[n])
    and Cr_k (u[n-1]) carry one gain; when they do not, g lies anywhere between (2 g1 + g2)/3 and
    2 g1 - g2 depending on how u[n] and u[n-1] go together (fitted_loop_coeffs). Returns (g, points)."""
    u, v1, n = _residues(cols, st)
    x = 2 * u[n] - u[n - 1]
    if np.ptp(x) < 1e-3:
        raise BenchError("the residues do not spread: the slope cannot be read")
    return float(np.polyfit(x, v1, 1)[0]), len(n)


def fitted_store_gains(cols, st):
    """The loop's two coefficients apart, from the loop-filter plates (xdut.c1p .. xdut.c3n).

    st: the (start, end) store windows of consecutive normal conversions. Each store puts G_k u[n]
    on its capacitors: G1 (Cr1) and Gk (Cr2 or Cr3, whichever moved in that store) are the straight
    lines through (u[n], stored difference 10 ns before the store ends), over the residues as they
    come. The next share is linear (switches and capacitors): v1[n+1] = c + k1 V1[n] + k2 Vk[n-1],
    with k1 = 2 C_LF/C_S = 2/G0 and k2 = -C_LF/C_S (crossed). So g1 = k1 G1/2, g2 = -k2 Gk and the
    NTF is 1 - 2 g1 z^-1 + g2 z^-2: its value at DC, 1 - (2 g1 - g2), is the unshaped leak of
    quantization noise into the band, and g_dc = 2 g1 - g2 is the loop's gain at DC. The
    calibration's probe (Cr1 and Cr2 shared straight) reads (2 g1 + g2)/3 at +-s instead.
    Returns a dict: g1, g2, g_dc, G1, Gk, G0 (= 2/k1), k2_over_k1, points."""
    t = cols["time"]
    u, v1, n = _residues(cols, st)
    v = {k: cols[f"xdut.c{k}p"] - cols[f"xdut.c{k}n"] for k in (1, 2, 3)}
    end = [e - 10e-9 for _, e in st]
    before = [s - 5e-9 for s, _ in st]
    held = {k: at(t, v[k], end) for k in v}
    moved = {k: np.abs(held[k] - at(t, v[k], before)) for k in (2, 3)}
    vk = np.where(moved[2] > moved[3], held[2], held[3])
    if np.ptp(u) < 1e-3:
        raise BenchError("the residues do not spread: the stored gains cannot be read")
    gain1 = float(np.polyfit(u, held[1], 1)[0])
    gaink = float(np.polyfit(u, vk, 1)[0])
    a = np.column_stack([np.ones(n.size), held[1][n], vk[n - 1]])
    coef = np.linalg.lstsq(a, v1, rcond=None)[0]
    k1, k2 = float(coef[1]), float(coef[2])
    g1, g2 = k1 * gain1 / 2.0, -k2 * gaink
    return dict(g1=g1, g2=g2, g_dc=2.0 * g1 - g2, G1=gain1, Gk=gaink, G0=2.0 / k1,
                k2_over_k1=k2 / k1, points=len(n))


def emit(name, value):
    if not np.isfinite(value):
        raise BenchError(f"{name} is not a number")
    print(f"{name} = {value:.6g}")


def emit_gain(g, s_unit, vref, vcm=0.5):
    """The loop gain g = G/G0 and what follows from it. One unit on one side moves the top plates by
    s_unit = (VREFP - VCM) Cu / C_S, so G0 = C_S / C_LF = (VREFP - VCM) / (2 s_unit) (C_LF = 2 Cu)."""
    g0 = (vref - vcm) / (2.0 * s_unit)
    emit("gain_err_pct", 100.0 * (g - 1.0))
    emit("loop_g", g)
    emit("g0_ratio", g0)
    emit("ra_gain", g * g0)
    emit("s_mv", 1e3 * s_unit)


def spiceinit(d):
    """A command bench's own ngspice start-up file in folder d: one thread, the kit's OSDI models."""
    pdk = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for m in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        path = os.path.join(pdk, m)
        if not os.path.isfile(path):
            raise BenchError(f"{path} is missing")
        lines.append(f"osdi {path}")
    with open(os.path.join(d, ".spiceinit"), "w") as f:
        f.write("\n".join(lines) + "\n")


def main(fn):
    try:
        fn()
    except BenchError as e:
        print(f"error: {e}", file=sys.stderr)
        sys.exit(1)
