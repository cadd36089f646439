"""The behavioural model against the transistor converter, on exactly the transistor benches' inputs.

    python3 scripts/model_vs_transistors.py --model DIR [DIR ...]
            [--dc DIR[@label][#corners] ...] [--sine DIR[@label][#corners] ...]
            [--ra-store DIR[@label][#corners] ...]
            [--out docs] [--md build/cmp/model_vs_transistors.md] [--phases 400]

Every DIR is a signoff output folder (`signoff sim ... --out DIR`). --model names model runs
(spec/model/<corner>) of the model bench as it is since commit ba9d683: the corner's parameters are read
back from the run's own printed figures (command.log; cs.log for s, Cu and the AC runs on a held lf_caps
that give Cr1, Cr_k and the outer plates' own C_o1, C_ok; char_<code>.log for the stores at the code
found; store_<k>.log for the gain at every code the search measured; comp.log; header.spice for vref),
and the bench's trim search (aimed at G0 = C_S / (C_LF + C_o1 - C_ok)) and worse neighbour are replayed
on them. Every printed figure that is read back must agree; a run of the bench before ba9d683 (no C_o)
is an error. Nothing is simulated on transistors here. A transistor run is set against the model run of its own corner (the run folder's
name starts with the corner); a run given without a model run of its corner, or without the figures it
needs, is an error, never a skipped line. label (after @) names the run's commit in the plots and the
table; #tt,ss_cold keeps those corners' runs of the folder, #ff_hot_vin_-0.6 that run alone (the others
are not given; a name that matches no run is an error). A sine given as DIR...%RSDIR is also set
against the model with the run's own RA: the gain at the run's trim code from RSDIR's ra_store run of
its corner (the same cells as the sine, e.g. schematic ra and ra_trim), carried from ra_store's u to s
by the model's cubic, in place of the model run's gain at that code.

The model runs as the converter does, with nominal capacitors and no noise (the transistor
transients have no noise sources and nominal capacitors; dc runs with mismatch samples carry theirs):

  the sequence  the first normal conversion is the one before the first valid word. TEST 00 (after the
                start-up calibration): conversion 11, which finds Cr1 and Cr2 holding the last
                calibration store (-s at the top plates, pass B, at the final trim) and Cr3 reset, and
                shares Cr3; TEST 01: conversion 0, everything reset, shares Cr2 (rtl/ctrl.sv). The
                words are those of the following conversions, as the benches read them after DVALID.
  the input     sampled at each conversion's P1 rise: t = t_DVALID + (j - 2) T_conv + T_clk for model
                conversion j (j = 1 is the first valid word); t_DVALID and the reset release are read
                from the run's own wave.txt. The sine is the deck's: amp = 0.7943282 vref from the
                reset release, fin = ncycles Fs / nwords (params.txt).
  the RA        at the run's own trim code (post.log): the chord gain measured there by the model bench
                if it measured that code, else the trim law (model/residue_amp.TrimLaw, fitted to the
                codes it measured), with the compression, clip, offset and Cr2's gain of the code it
                characterised (as benches/model.py scales them).
  the share     nominal capacitors with the outer plates' own capacitance: (Cr + C_o) of each pair is
                shared (model/charge_sharing.coefficients), C_S from the step.
  calibration   the code the converter's start-up search would end at on the model: the largest code
                whose probe, G (4 Cu + C_o1 + (G2 / G1)(2 Cu + C_ok)) / 3 C_S at +-s, reads under 1.

(a) dc: the mean of the same 16 words as benches/dc_post.py (the first 16 after DVALID; the four
    extra words of the first cut were dropped in commit 245a754), model against run, in LSB; the loop's
    gain at DC, the run's loop_dc_err_pct against the model's (G1 (Cr1 + C_o1) - Gk (Cr_k + C_ok)) / C_S
    - 1 with the fitted gains; and the run's stored gains read again from its wave.txt, once as
    dc_post.py reads them (10 ns before each store ends: must give post.log's figures) and once held
    (5 ns before Cr1's next share), beside the model's 2 / k1 = 2 C_S / (Cr1 + C_o1).
(b) sine: benches/sine_post.py's own analysis (imported) of the model's words, at the run's phase,
    then over --phases random phases of the same sine (the spread of a 128-word figure: the
    measurement's floor). If the transistors' h2 lies inside that spread without an even-order term,
    the figure is the shaped noise of the band-edge bin; if not, the hd2_dbc that brings the model's
    median h2 to the transistors' is found by a sweep.
(c) ra_store: the model's stored gain against trim code (the law, and the codes measured) against the
    bench's g_code_k, at the bench's amplitude (its u, not the corner's s: the model's cubic carried
    to u), the largest difference in %; the run's ngspice error lines are counted and named.

Prints `name = number` lines; writes the markdown table (--md) and one PNG a comparison in --out
(model_vs_dc.png, model_vs_sine.png, model_vs_trim.png), each naming its runs in a footnote.
"""
import argparse
import datetime
import glob
import importlib.util
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.append(os.path.join(ROOT, "benches"))    # after ROOT: benches/model.py is not the package
import readout as ro  # noqa: E402
import sine_post  # noqa: E402
from model import charge_sharing as chs  # noqa: E402
from model import loop  # noqa: E402
from model import quantizer as qz  # noqa: E402
from model import residue_amp as rmod  # noqa: E402

FIG = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")
VCM = 0.5
CORNERS = ("ss_cold", "ff_hot", "tt", "ss_hot", "ff_cold", "sf_hot", "fs_hot", "sf_cold", "fs_cold")
DC_WORDS = 16                 # benches/dc_post.py: the first 16 words after DVALID
SINE_AMP = 0.7943282          # benches/sine.sp: amp = 0.7943282 vref (-2 dBFS)
SEED_PHASE = 20261221


class CmpError(RuntimeError):
    pass


def figures(path, need=()):
    """name = number lines of a log; every name in need must be there and finite."""
    if not os.path.isfile(path):
        raise CmpError(f"{path} is missing")
    out = {}
    with open(path, errors="replace") as f:
        for line in f:
            m = FIG.match(line)
            if m:
                out[m.group(1)] = float(m.group(2))
    for k in need:
        if k not in out or not np.isfinite(out[k]):
            raise CmpError(f"{path}: figure {k} was not read")
    return out


def corner_of(name):
    for c in sorted(CORNERS, key=len, reverse=True):
        if name == c or name.startswith(c + "_"):
            return c
    raise CmpError(f"no corner in the run name {name}")


def split_label(arg):
    """DIR[@label][#sel,sel]: a signoff output folder, its commit for the record, and the runs of it that
    are given, each sel a corner or a run folder's own name (default: all its runs)."""
    arg, _, ra_dir = arg.partition("%")
    arg, _, corners = arg.partition("#")
    d, _, label = arg.partition("@")
    d = os.path.abspath(d)
    if not os.path.isdir(d):
        raise CmpError(f"{d} is not a folder")
    if ra_dir:
        ra_dir = os.path.abspath(ra_dir)
        if not os.path.isdir(ra_dir):
            raise CmpError(f"{ra_dir} is not a folder")
        return d, label, tuple(c for c in corners.split(",") if c), ra_dir
    return d, label, tuple(c for c in corners.split(",") if c)


def run_dirs(folder, bench, corners=()):
    found = sorted(p for p in glob.glob(os.path.join(folder, "spec", bench, "*")) if os.path.isdir(p)
                   and (not corners or corner_of(os.path.basename(p)) in corners or os.path.basename(p) in corners))
    names = {os.path.basename(p) for p in found} | {corner_of(os.path.basename(p)) for p in found}
    missing = [c for c in corners if c not in names]
    if missing:
        raise CmpError(f"{folder}: no {bench} run {', '.join(missing)}")
    if not found:
        raise CmpError(f"no {bench} runs in {folder}" + (f" at {', '.join(corners)}" if corners else ""))
    return found


def last_param(sp_text, name):
    """The last `.param name = value` of a deck (signoff's --at values come after the deck's own)."""
    vals = re.findall(rf"^\.param\s+{name}\s*=\s*([-+0-9.eE]+)\s*$", sp_text, re.M)
    if not vals:
        raise CmpError(f".param {name} not found in the deck")
    return float(vals[-1])


def slug(s):
    """A name for `name = number` lines: -0.6 V and 0.6 V must stay apart (m for minus)."""
    return re.sub(r"[^a-z0-9]+", "_", re.sub(r"-(?=[0-9.])", "m", s.lower())).strip("_")


# ---- the model at one corner, read back from a model run ------------------------------------------
def gain_triplet(d, k0, amp):
    """As benches/model.py: the chord gain from d_k0 (-amp), d_k0+1 (+amp), d_k0+2 (-amp), and the offset."""
    g = (d[k0 + 1] - (d[k0] + d[k0 + 2]) / 2) / (2 * amp)
    off = (d[k0 + 1] + (d[k0] + d[k0 + 2]) / 2) / 2
    return g, off


class CornerModel:
    """One corner's model, rebuilt from a run of the model bench as it is since commit ba9d683: the
    share terms carry the outer plates' own capacitance, G (Cr + C_o) / C_S, the C_S deck measures
    Cr1, Cr_k, C_o1 and C_ok by AC runs on a held lf_caps (cs.log: lm_a<k> = Cr + C_o, lm_b<k> = C_o of
    pair k), and the trim search aims at G0 = C_S / (C_LF + C_o1 - C_ok) (C_S / C_LF is g0_caps). A run
    of the bench before that (no lm_* in cs.log, no g0_caps printed) is an error, never read as this."""
    NEED = ["sndr_db", "s_mv", "cu_pf", "c_s_pf", "c_p_pf", "g0", "g0_caps", "c_o1_ff", "c_ok_ff", "cr1_pf",
            "crk_pf", "trim_code", "worst_code", "g_code", "gain_err_code_pct", "gain_err_worst_pct",
            "loop_gain_err_fit_pct", "a1", "a2", "compression_pct", "g2_over_g1", "ra_vos_mv", "comp_vos_mv"]

    def __init__(self, d):
        self.d = d
        with open(os.path.join(d, "header.spice")) as f:
            head = f.read()
        self.corner = head.splitlines()[0].lstrip("* ").strip()
        if self.corner not in CORNERS:
            raise CmpError(f"{d}/header.spice: corner {self.corner!r} not known")
        self.vref = float(re.search(r"^\.param vref=([-+0-9.eE]+)", head, re.M).group(1))
        self.temp = float(re.search(r"^\.temp ([-+0-9.eE]+)", head, re.M).group(1))
        printed = figures(os.path.join(d, "command.log"))
        cs = figures(os.path.join(d, "cs.log"))
        lm = [f"lm_{x}{k}" for k in (1, 2, 3) for x in "ab"]
        old = [k for k in ("g0_caps", "c_o1_ff", "c_ok_ff") if k not in printed] + [k for k in lm if k not in cs]
        if old:
            raise CmpError(f"{d} is a run of the model bench before commit ba9d683 (no {', '.join(old)}: "
                           "no outer-plate capacitance C_o, G0 = C_S / C_LF): not the current bench's model; "
                           "run the model bench again at this corner")
        self.f = figures(os.path.join(d, "command.log"), self.NEED)
        if "hd2_dbc" in self.f:
            raise CmpError(f"{d}: a model run with hd2_dbc set is not the corner's own model")
        cs = figures(os.path.join(d, "cs.log"), ["s_step", "cu"] + lm)
        self.s, self.cu = cs["s_step"], cs["cu"]
        cu = self.cu
        v_step = self.vref - VCM
        self.c_s = chs.c_s_from_step(cu, v_step, self.s)
        self.c_p = chs.c_p_from_step(cu, v_step, self.s, 16 * cu, 4 * cu, 2 * cu)
        self.g0_caps = chs.g0(16 * cu, 2 * cu, self.c_p)             # C_S / C_LF
        # the outer plates' own capacitance (per side) and the capacitors, as benches/model.py reads them
        self.cr_m = {k: cs[f"lm_a{k}"] - cs[f"lm_b{k}"] for k in (1, 2, 3)}
        self.c_o1 = cs["lm_b1"]
        self.c_ok = 0.5 * (cs["lm_b2"] + cs["lm_b3"])
        self.g0 = self.c_s / (2 * cu + self.c_o1 - self.c_ok)        # the aim: G / G0 = the loop's gain at DC
        self.code = int(self.f["trim_code"])
        self.worst = int(self.f["worst_code"])
        n_char = 16
        ch = figures(os.path.join(d, f"char_{self.code}.log"),
                     [f"{x}_{k}" for k in range(1, n_char) for x in "de"])
        dk = [None] + [ch[f"d_{k}"] for k in range(1, n_char)]
        ek = [None] + [ch[f"e_{k}"] for k in range(1, n_char)]
        s = self.s
        self.k2 = gain_triplet(ek, 4, s)[0] / gain_triplet(dk, 4, s)[0]
        g_small, _ = gain_triplet(dk, 1, s / 4)
        g_s, off = gain_triplet(dk, 4, s)
        self.comp = 1.0 - g_s / g_small
        large = [(a, (dk[k] - dk[k + 1]) / 2) for a, k in ((2 * s, 7), (4 * s, 9), (10 * s, 11))]
        self.ra_char = rmod.ResidueAmp(g_s, self.comp, s, large, off / g_s)
        self.v_os_comp = -1e-3 * figures(os.path.join(d, "comp.log"), ["offset_mv"])["offset_mv"]
        gains = {}
        for p in glob.glob(os.path.join(d, "store_*.log")):
            k = int(re.search(r"store_(\d+)\.log$", p).group(1))
            st = figures(p, ["d_1", "d_2", "d_3"])
            gains[k] = gain_triplet([None, st["d_1"], st["d_2"], st["d_3"]], 1, s)[0]
        for k in (self.code, self.worst):
            if k not in gains:
                raise CmpError(f"{d}: no store_{k}.log for code {k}")
        self.law = rmod.TrimLaw(list(gains), list(gains.values()))
        # the bench's trim search replayed on its own store gains: bisection, then the nearer of the two
        lo, hi = 0, 31
        while hi - lo > 1:
            mid = (lo + hi) // 2
            if mid not in gains:
                raise CmpError(f"{d}: the search's code {mid} has no store_{mid}.log")
            lo, hi = (mid, hi) if gains[mid] < self.g0 else (lo, mid)
        found = min((lo, hi), key=lambda c: abs(gains[c] - self.g0))
        if found != self.code:
            raise CmpError(f"{d}: the search aimed at G0 = {self.g0:.5g} ends at code {found}, the run printed "
                           f"{self.code}")
        nb = [c for c in (self.code - 1, self.code + 1) if 0 <= c <= 31]
        worst = max(nb, key=lambda c: abs(self.loop_err(*self.ra(c))))
        if worst != self.worst:
            raise CmpError(f"{d}: the worse neighbour read back is {worst}, the run printed {self.worst}")
        ra_w, ra_wk = self.ra(self.worst)
        a1 = chs.coefficients(ra_w.fitted_gain(), 16 * cu, 4 * cu, 2 * cu, self.c_p, self.c_o1, self.c_ok)[0]
        a2 = chs.coefficients(ra_wk.fitted_gain(), 16 * cu, 4 * cu, 2 * cu, self.c_p, self.c_o1, self.c_ok)[1]
        # the printed figures and the ones read back must be the same run
        checks = (("s_mv", 1e3 * s, 1e-4), ("cu_pf", 1e12 * cu, 1e-4), ("c_s_pf", 1e12 * self.c_s, 1e-4),
                  ("c_p_pf", 1e12 * self.c_p, 1e-3), ("g0", self.g0, 1e-4), ("g0_caps", self.g0_caps, 1e-4),
                  ("c_o1_ff", 1e15 * self.c_o1, 1e-4), ("c_ok_ff", 1e15 * self.c_ok, 1e-4),
                  ("cr1_pf", 1e12 * self.cr_m[1], 1e-4), ("crk_pf", 1e12 * 0.5 * (self.cr_m[2] + self.cr_m[3]), 1e-4),
                  ("g_code", gains[self.code], 1e-4),
                  ("gain_err_code_pct", 100 * (gains[self.code] / self.g0 - 1), 1e-3),
                  ("gain_err_worst_pct", 100 * (gains[self.worst] / self.g0 - 1), 1e-3),
                  ("loop_gain_err_fit_pct", 100 * self.loop_err(ra_w, ra_wk), 1e-3),
                  ("a1", a1, 1e-4), ("a2", a2, 1e-4),
                  ("compression_pct", 100 * self.comp, 1e-3), ("g2_over_g1", self.k2, 1e-4))
        for name, val, tol in checks:
            if abs(self.f[name] - val) > tol * max(1.0, abs(val)):
                raise CmpError(f"{d}: {name} printed {self.f[name]} but read back {val}")

    def loop_err(self, ra1, rak):
        """The loop's gain at DC less 1 with the fitted gains over residues uniform in +-s (as
        benches/model.py): (G1 (Cr1 + C_o1) - Gk (Cr_k + C_ok)) / C_S - 1, nominal Cr1 = 4 Cu, Cr_k = 2 Cu."""
        cu = self.cu
        return (ra1.fitted_gain() * (4 * cu + self.c_o1) - rak.fitted_gain() * (2 * cu + self.c_ok)) / self.c_s - 1.0

    def probe_g(self, code):
        """What the converter's calibration probe reads at this code (interfaces.md, calibration
        conversion): +-s stored on Cr1 and Cr2, both shared straight with the 3 units stepped back,
        top = s ((G1 (Cr1 + C_o1) + G2 (Cr2 + C_ok)) / C_S - 3), read as g = top / 3 s + 1."""
        cu, g = self.cu, self.law.gain(code)
        return g * ((4 * cu + self.c_o1) + self.k2 * (2 * cu + self.c_ok)) / (3 * self.c_s)

    def cal_code(self):
        """Where the converter's start-up search would end on this model: both passes keep a trial bit
        while the probe reads g < 1; without offsets both passes end at the largest code below, T =
        that code."""
        below = [k for k in range(32) if self.probe_g(k) < 1.0]
        return max(below) if below else 0

    def ra(self, code, exact=True, gain=None):
        """The stores at a code: the chord gain at +-s measured or from the law, or `gain` if given."""
        g = self.law.gain(code, exact) if gain is None else gain
        return self.ra_char.scaled(g), self.ra_char.scaled(g * self.k2)

    def chord_from(self, g_u, u):
        """A chord gain measured at +-u (ra_store's) carried to the model's +-s by the model's cubic."""
        return g_u * (1.0 - self.comp) / (1.0 - self.comp * (u / self.s) ** 2)

    def converter(self, x, code, test, hd2_dbc=None, amp=None, gain=None):
        """Words of the model converter from its first normal conversion (see the module's text): x is
        (N + 1,) or (N + 1, draws); returns (draws, N), the words after the first conversion's. gain:
        the chord gain at +-s to use instead of the model's own at this code."""
        draws = 1 if x.ndim == 1 else x.shape[1]
        ra1, rak = self.ra(code, gain=gain)
        caps = loop.Caps.nominal(self.cu, self.c_p, draws, c_o1=self.c_o1, c_ok=self.c_ok)
        weights = qz.ideal_weights(self.vref, draws)
        if test == 0:
            v1, vk, par = float(ra1.store(self.s)), (float(rak.store(self.s)), 0.0), 1
        elif test == 1:
            v1, vk, par = 0.0, (0.0, 0.0), 0
        else:
            raise CmpError(f"TEST mode {test} is not a converter sequence")
        w, _ = loop.run_from(x, weights, caps, ra1, self.vref, self.v_os_comp, None, 0, hd2_dbc, amp, rak,
                             v1, vk, par)
        return w[:, 1:]

    def label(self):
        return f"model {self.corner} ({os.path.relpath(self.d, '/work') if self.d.startswith('/work') else self.d})"


def load_models(folders):
    models = {}
    for folder in folders:
        folder = os.path.abspath(folder)
        for d in run_dirs(folder, "model"):
            m = CornerModel(d)
            if m.corner in models:
                raise CmpError(f"two model runs at {m.corner}: {models[m.corner].d} and {d}")
            models[m.corner] = m
    return models


def need_model(models, corner, d):
    if corner not in models:
        raise CmpError(f"{d} is at {corner}, but no model run at {corner} was given")
    return models[corner]


# ---- the transistor runs' own words ---------------------------------------------------------------
def wave_words(d, vdd_guess, nwords):
    """Reset release, DVALID and the first nwords words of a run's wave.txt (as its post script reads them)."""
    c = ro.load(os.path.join(d, "wave.txt"))
    t = c["time"]
    vdd = float(np.max(c["rstn"]))
    t_rel = ro.first_edge(t, c["rstn"], vdd / 2, what="reset release")
    t_dv = ro.first_edge(t, c["dvalid"], 0.5, after=t_rel, what="DVALID rise")
    when = t_dv + (np.arange(nwords) + 0.5) * ro.T_CONV
    return t_rel, t_dv, ro.word(c, when).astype(int)


def sample_times(t_dv, n):
    """P1 rise of model conversions j = 0 .. n (j = 1 is the first valid word's)."""
    return t_dv + (np.arange(n + 1) - 2) * ro.T_CONV + ro.T_CLK


# ---- (a) dc ----------------------------------------------------------------------------------------
def store_gains_at(cols, st, read):
    """readout.fitted_store_gains with the stored voltages read at `read` s from each store's end
    (-10 ns: as dc_post.py reads them, the store still rising; +T_CLK - 5 ns: held, 5 ns before Cr1's
    next share, as benches/coef_post.py reads them). Returns G1, Gk, k1, share_g0 = 2 / k1, g_dc."""
    t = cols["time"]
    u, v1, n = ro._residues(cols, st)
    v = {k: cols[f"xdut.c{k}p"] - cols[f"xdut.c{k}n"] for k in (1, 2, 3)}
    held = {k: ro.at(t, v[k], [e + read for _, e in st]) for k in v}
    before = [b - 5e-9 for b, _ in st]
    moved = {k: np.abs(held[k] - ro.at(t, v[k], before)) for k in (2, 3)}
    vk = np.where(moved[2] > moved[3], held[2], held[3])
    gain1 = float(np.polyfit(u, held[1], 1)[0])
    gaink = float(np.polyfit(u, vk, 1)[0])
    a = np.column_stack([np.ones(n.size), held[1][n], vk[n - 1]])
    k1, k2 = (float(c) for c in np.linalg.lstsq(a, v1, rcond=None)[0][1:])
    g1, g2 = k1 * gain1 / 2.0, -k2 * gaink
    return dict(G1=gain1, Gk=gaink, k1=k1, share_g0=2.0 / k1, g_dc=2.0 * g1 - g2)


def compare_dc(models, runs):
    rows = []
    for folder, label, corners, *_ in runs:
        for d in run_dirs(folder, "dc", corners):
            name = os.path.basename(d)
            corner = corner_of(name)
            m = need_model(models, corner, d)
            f = figures(os.path.join(d, "post.log"), ["mean_word", "ideal_word", "trim", "cal_fail"])
            lsb = 2 * m.vref / 32
            vin = (f["ideal_word"] - 15.5) * lsb
            code = int(f["trim"])
            tw, rd = None, None
            if os.path.isfile(os.path.join(d, "wave.txt")):
                t_rel, t_dv, tw = wave_words(d, None, DC_WORDS)
                if abs(tw.mean() - f["mean_word"]) > 1e-9:
                    raise CmpError(f"{d}: words from wave.txt average {tw.mean()}, post.log {f['mean_word']}")
                if "share_g0" in f:
                    cols = ro.load(os.path.join(d, "wave.txt"))
                    vdd = float(np.max(cols["rstn"]))
                    st = [(a, b) for a, b in ro.stores(cols, vdd) if a > t_dv - 0.5 * ro.T_CONV]
                    early = store_gains_at(cols, st, -10e-9)
                    for k, v in (("share_g0", early["share_g0"]), ("store_g1", early["G1"]),
                                 ("loop_dc_err_pct", 100 * (early["g_dc"] - 1))):
                        if abs(f[k] - v) > 1e-4 * max(1.0, abs(v)):
                            raise CmpError(f"{d}: {k} read again from wave.txt {v:.6g}, post.log {f[k]:.6g}")
                    held = store_gains_at(cols, st, ro.T_CLK - 5e-9)
                    rd = dict(share_g0=f["share_g0"], share_g0_held=held["share_g0"], g1_early=early["G1"],
                              g1_held=held["G1"], loop_held=100 * (held["g_dc"] - 1))
            x = np.full(DC_WORDS + 1, vin)
            mw = m.converter(x, code, 0)[0]
            same = None if tw is None else int(np.sum(tw == mw))
            # the loop's gain at DC where the run reads it from its plates (dc_post.py of e301661 on):
            # the model's with its fitted gains over residues uniform in +-s (as benches/model.py)
            ra1, rak = m.ra(code)
            m_loop = 100 * m.loop_err(ra1, rak)
            t_loop = f.get("loop_dc_err_pct")
            # the model's counterparts: 2 / k1 = 2 C_S / (Cr1 + C_o1), Cr1's fitted store gain at this code
            m_share = 2 * m.c_s / (4 * m.cu + m.c_o1)
            rows.append(dict(run=d, label=label, corner=corner, vin=round(vin, 6), code=code, rd=rd,
                             m_share=m_share, m_g1=ra1.fitted_gain(), m_g0=m.g0, m_g0_caps=m.g0_caps,
                             t_mean=f["mean_word"], m_mean=float(mw.mean()), ideal=f["ideal_word"],
                             diff=float(mw.mean() - f["mean_word"]), same=same, exact=code in m.law.measured,
                             cal_fail=f["cal_fail"], m_loop=m_loop, t_loop=t_loop, tag=slug(f"{label + '_' if label else ''}{os.path.basename(folder)}_{name}")))
    return rows


# ---- (b) sine --------------------------------------------------------------------------------------
def sine_figs(words, ncyc):
    """benches/sine_post.py's figures of words (rows), centred on 15.5: h2, h3 (dBc), SNDR (dB); and
    one of this script's own, the rms of the words less a least-squares DC and fundamental (LSB, every
    frequency: mostly the shaped quantization noise out of band; over 128 words its spread is about
    +-1 dB, against +-8 dB for the two in-band bins' figures)."""
    out = []
    for w in np.atleast_2d(words):
        amp, p_nd, _ = sine_post.analyse(w - 15.5, ncyc)
        n = w.size
        ph = 2 * np.pi * ncyc * np.arange(n) / n
        a = np.column_stack([np.ones(n), np.cos(ph), np.sin(ph)])
        res = w - a @ np.linalg.lstsq(a, w, rcond=None)[0]
        out.append((20 * np.log10(max(amp[2], 1e-12) / amp[1]), 20 * np.log10(max(amp[3], 1e-12) / amp[1]),
                    10 * np.log10((amp[1] ** 2 / 2) / p_nd), float(np.sqrt(np.mean(res ** 2)))))
    return np.array(out)


def compare_sine(models, runs, phases):
    rows = []
    rng_seed = SEED_PHASE
    for run in runs:
        folder, label, corners = run[:3]
        ra_dir = run[3] if len(run) > 3 else None
        for d in run_dirs(folder, "sine", corners):
            name = os.path.basename(d)
            corner = corner_of(name)
            m = need_model(models, corner, d)
            f = figures(os.path.join(d, "post.log"), ["h2_dbc", "h3_dbc", "sndr_db", "words", "fin_hz", "trim"])
            nwords, ncyc = sine_post.params(d)
            with open(os.path.join(d, "run.sp")) as fh:
                deck = fh.read()
            if "0.7943282 * vref" not in deck:
                raise CmpError(f"{d}/run.sp: the sine's amplitude is not the deck's 0.7943282 vref")
            if re.search(r"^\.param\s+mode\s*=", deck, re.M):
                test = int(round(last_param(deck, "mode")))
            elif re.search(r"^VT1 test1 0 0\s*$", deck, re.M) and re.search(r"^VT0 test0 0 0\s*$", deck, re.M):
                test = 0                      # decks before the TEST 01 option: TEST = 00 fixed
            else:
                raise CmpError(f"{d}/run.sp: the TEST mode was not read")
            code = int(f["trim"])
            t_rel, t_dv, tw = wave_words(d, None, nwords)
            tf = sine_figs(tw, ncyc)[0]
            for k, (a, b) in enumerate(((tf[0], f["h2_dbc"]), (tf[1], f["h3_dbc"]), (tf[2], f["sndr_db"]))):  # as post.log
                if abs(a - b) > 1e-3:
                    raise CmpError(f"{d}: the words of wave.txt give {a:.4f}, post.log {b:.4f} (figure {k})")
            fin = ncyc * (1.0 / ro.T_CONV) / nwords
            amp = SINE_AMP * m.vref
            ph = 2 * np.pi * fin * (sample_times(t_dv, nwords) - t_rel)
            x = amp * np.sin(ph)
            mw = m.converter(x, code, test)[0]
            mf = sine_figs(mw, ncyc)[0]
            rng = np.random.default_rng(rng_seed)
            rng_seed += 1
            phi = rng.uniform(0, 2 * np.pi, phases)
            xe = amp * np.sin(ph[:, None] + phi[None, :])

            def ensemble(hd2=None):
                return sine_figs(m.converter(xe, code, test, hd2, amp), ncyc)
            ens = ensemble()
            pct = {k: float(np.mean(ens[:, i] <= tf[i]) * 100) for i, k in enumerate(("h2", "h3", "sndr", "rms"))}
            row = dict(run=d, label=label, corner=corner, test=test, code=code, words=nwords, fin=fin,
                       t=tf, m=mf, ens=ens, pct=pct, same=int(np.sum(tw == mw)), exact=code in m.law.measured,
                       first_diff=int(np.argmax(tw != mw)) if np.any(tw != mw) else nwords,
                       tag=slug(f"{label + '_' if label else ''}{os.path.basename(folder)}_{corner}"))
            row["cal_code"] = m.cal_code() if test == 0 else code
            if row["cal_code"] != code:
                # the run's RA may not be the model run's netlist (schematic or older cells): the same
                # spread at the code the model's own calibration would find
                row["ens_cal"] = sine_figs(m.converter(xe, row["cal_code"], test), ncyc)
            if ra_dir:
                # the run's own RA (a ra_store run of the same cells at this corner): its gain at the
                # run's code, carried from ra_store's u to s by the model's cubic
                rs = run_dirs(ra_dir, "ra_store", (corner,))
                if len(rs) != 1:
                    raise CmpError(f"{ra_dir}: {len(rs)} ra_store runs at {corner}, one needed")
                g_u = figures(os.path.join(rs[0], "run.log"), [f"g_code_{code}"])[f"g_code_{code}"]
                with open(os.path.join(rs[0], "run.sp")) as fh:
                    mu = re.search(r"^\.param\s+u\s*=\s*([0-9.]+)m\s*$", fh.read(), re.M)
                if not mu:
                    raise CmpError(f"{rs[0]}/run.sp: the bench's residue u was not read")
                g_run = m.chord_from(g_u, float(mu.group(1)) * 1e-3)
                row["ra_run"] = dict(src=rs[0], gain=g_run, g_model=m.law.gain(code),
                                     loop=100 * m.loop_err(*m.ra(code, gain=g_run)))
                e3 = sine_figs(m.converter(xe, code, test, gain=g_run), ncyc)
                row["ens_ra"] = e3
                row["pct_ra"] = {k: float(np.mean(e3[:, i] <= tf[i]) * 100)
                                 for i, k in enumerate(("h2", "h3", "sndr", "rms"))}
            p95 = float(np.percentile(ens[:, 0], 95))
            row["h2_floor"] = bool(tf[0] <= p95)
            # the run's in-band noise inside the model's spread (1 .. 99 %)? If not, the model does not
            # describe this run's loop, and an hd2 found for it is not a harmonic of its own
            row["sndr_in_spread"] = bool(np.percentile(ens[:, 2], 1) <= tf[2] <= np.percentile(ens[:, 2], 99))
            if not row["h2_floor"]:
                grid = np.arange(-95.0, -39.9, 1.0)
                med = np.array([np.median(ensemble(h)[:, 0]) for h in grid])
                row["hd2_grid"], row["hd2_med"] = grid, med
                i = np.nonzero(med >= tf[0])[0]
                if i.size == 0 or i[0] == 0:
                    raise CmpError(f"{d}: no hd2_dbc in {grid[0]} .. {grid[-1]} brings the model's h2 to {tf[0]:.1f}")
                j = i[0]
                row["hd2_match"] = float(np.interp(tf[0], med[j - 1:j + 1], grid[j - 1:j + 1]))
                e2 = ensemble(row["hd2_match"])
                row["ens_hd2"] = e2
                row["pct_hd2"] = {k: float(np.mean(e2[:, i] <= tf[i]) * 100) for i, k in enumerate(("h2", "h3", "sndr"))}
            rows.append(row)
    return rows


# ---- (c) gain against trim code ----------------------------------------------------------------------
def compare_trim(models, runs):
    rows = []
    for folder, label, corners, *_ in runs:
        for d in run_dirs(folder, "ra_store", corners):
            name = os.path.basename(d)
            corner = corner_of(name)
            m = need_model(models, corner, d)
            f = figures(os.path.join(d, "run.log"), [f"g_code_{k}" for k in range(32)] + ["g_store_s", "g_store_small"])
            # ngspice's own errors in the run (figures it could not make): said, not hidden
            with open(os.path.join(d, "run.log"), errors="replace") as fh:
                errs = [ln.strip() for ln in fh if re.match(r"\s*error\b", ln, re.I)]
            with open(os.path.join(d, "run.sp")) as fh:
                deck = fh.read()
            u = re.search(r"^\.param\s+u\s*=\s*([0-9.]+)m\s*$", deck, re.M)
            if not u:
                raise CmpError(f"{d}/run.sp: the bench's residue u was not read")
            u = float(u.group(1)) * 1e-3
            codes = np.arange(32)
            g_rs = np.array([f[f"g_code_{k}"] for k in codes])
            # the model's chord gain at the bench's u: its cubic carried from s to u
            scale = (1.0 - m.comp * (u / m.s) ** 2) / (1.0 - m.comp)
            g_law = m.law.law(codes) * scale
            g_meas = {k: g * scale for k, g in m.law.measured.items()}
            diff = 100 * (g_law / g_rs - 1)
            near = np.abs(codes - m.code) <= 3
            meas_diff = {k: 100 * (g / g_rs[k] - 1) for k, g in g_meas.items()}
            shape = 100 * ((g_law / g_law[m.code]) / (g_rs / g_rs[m.code]) - 1)
            rows.append(dict(run=d, label=label, corner=corner, u=u, codes=codes, g_rs=g_rs, g_law=g_law,
                             g_meas=g_meas, diff=diff, meas_diff=meas_diff, shape=shape, near=near,
                             alpha=m.law.alpha, fit_rms=m.law.fit_rms, model_code=m.code, scale=scale,
                             comp_rs=100 * (1 - f["g_store_s"] / f["g_store_small"]), errors=errs,
                             tag=slug(f"{label + '_' if label else ''}{os.path.basename(folder)}_{corner}")))
    return rows


# ---- output ----------------------------------------------------------------------------------------
def emit(name, value):
    if not np.isfinite(value):
        raise CmpError(f"{name} is not a number")
    print(f"{name} = {value:.6g}")


def short(p):
    return p.replace("/work/", "") if p.startswith("/work/") else p


def footnote(fig, lines):
    fig.text(0.01, 0.005, "\n".join(lines), fontsize=6, va="bottom", ha="left", family="monospace")


def plot_dc(rows, models, out, stamp):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    corners = [c for c in ("tt", "ss_cold", "ff_hot") if any(r["corner"] == c for r in rows)]
    loops = any(r["t_loop"] is not None for r in rows)
    nr = 2 if loops else 1
    fig, axes = plt.subplots(nr, len(corners), figsize=(3.6 * len(corners), 3.4 * nr + 0.6), squeeze=False)
    for j, c in enumerate(corners):
        ax = axes[0][j]
        rs = [r for r in rows if r["corner"] == c]
        vins = sorted({r["vin"] for r in rs})
        for i, v in enumerate(vins):
            sel = [r for r in rs if r["vin"] == v]
            xs = i + np.linspace(-0.2, 0.2, len(sel))
            ax.plot(xs, [r["diff"] for r in sel], "o", color="tab:blue", ms=4)
        ax.axhspan(-0.25, 0.25, color="0.9", zorder=0)
        ax.axhline(0, color="0.5", lw=0.8)
        ax.set_xticks(range(len(vins)))
        ax.set_xticklabels([f"{v:g} V" for v in vins])
        ax.set_title(f"{c}: model - transistors", fontsize=9)
        ax.set_ylabel("mean of 16 words, LSB")
        ax.set_ylim(-0.5, 0.5)
        if loops:
            ax = axes[1][j]
            sel = [r for r in rs if r["t_loop"] is not None]
            for i, v in enumerate(vins):
                pts = [r for r in sel if r["vin"] == v]
                if not pts:
                    continue
                xs = i + np.linspace(-0.15, 0.15, len(pts))
                ax.plot(xs, [r["t_loop"] for r in pts], "o", color="tab:red", ms=4,
                        label="transistors (dc_post, plates)" if i == 0 else None)
                ax.plot(xs, [r["m_loop"] for r in pts], "s", color="tab:blue", ms=4, mfc="none",
                        label="model at the run's trim" if i == 0 else None)
            ax.axhline(0, color="0.5", lw=0.8)
            ax.set_xticks(range(len(vins)))
            ax.set_xticklabels([f"{v:g} V" for v in vins])
            ax.set_ylabel("loop gain at DC - 1 (%)")
            ax.set_title(f"{c}: trim {', '.join(sorted({str(r['code']) for r in sel}))}", fontsize=9)
            ax.legend(fontsize=6)
    note = [stamp, "model: nominal capacitors, C_o in the share, no noise, each run's trim; grey: +-0.25 LSB."]
    note += [f"{c}: " + ", ".join(sorted({short(os.path.dirname(os.path.dirname(os.path.dirname(r['run']))))
                                          + (f" ({r['label']})" if r['label'] else '') for r in rows if r['corner'] == c}))
             + f"; model {short(models[c].d)}" for c in corners]
    footnote(fig, note)
    fig.tight_layout(rect=(0, 0.02 * len(note) + 0.01, 1, 1))
    p = os.path.join(out, "model_vs_dc.png")
    fig.savefig(p, dpi=100)
    plt.close(fig)
    return p


def plot_sine(rows, models, out, stamp):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    names = ("h2 (dBc)", "h3 (dBc)", "SNDR estimate (dB)", "rms less DC and tone (LSB)")
    fig, axes = plt.subplots(len(rows), 4, figsize=(12, 2.0 * len(rows) + 0.8), squeeze=False)
    for ax_row, r in zip(axes, rows):
        for i, ax in enumerate(ax_row):
            ax.hist(r["ens"][:, i], bins=30, color="0.75", label="model, random phases")
            if "ens_ra" in r:
                ax.hist(r["ens_ra"][:, i], bins=30, histtype="step", color="tab:green",
                        label=f"model, the run's RA (ra_store) at {r['code']}")
            if "ens_hd2" in r and i < 3:
                ax.hist(r["ens_hd2"][:, i], bins=30, histtype="step", color="tab:orange",
                        label=f"model, hd2 {r['hd2_match']:.1f} dBc")
            ax.axvline(r["t"][i], color="tab:red", lw=1.5, label="transistors")
            ax.axvline(r["m"][i], color="tab:blue", lw=1.2, ls="--", label="model, run's phase")
            ax.tick_params(labelsize=7)
            if i == 0:
                ax.set_ylabel(f"{r['label'] or ''} {r['corner']}\ntrim {r['code']}, TEST 0{r['test']}", fontsize=7)
            if r is rows[-1]:
                ax.set_xlabel(names[i], fontsize=8)
        if r is rows[0] or ("ens_ra" in r and not any("ens_ra" in q for q in rows[:rows.index(r)])):
            ax_row[0].legend(fontsize=6, loc="upper left")
    note = [stamp, "128-word -2 dBFS 4 kHz sine, benches/sine_post.py's analysis; model: nominal caps with C_o in the "
                   "share, no noise, the run's trim code."]
    note += [f"{r['label'] or '-'} {r['corner']}: {short(r['run'])}" for r in rows]
    note += ["models: " + ", ".join(short(m.d) for m in models.values())]
    footnote(fig, note)
    fig.tight_layout(rect=(0, 0.012 * len(note) + 0.01, 1, 1))
    p = os.path.join(out, "model_vs_sine.png")
    fig.savefig(p, dpi=80)
    plt.close(fig)
    return p


def plot_trim(rows, models, out, stamp):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6.4, 6.0), sharex=True)
    col = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
    folders = sorted({os.path.dirname(os.path.dirname(os.path.dirname(r["run"]))) for r in rows})
    styles = ["-", "--", ":", "-."]
    laws = set()
    for r in rows:
        c = col.get(r["corner"], "k")
        ls = styles[folders.index(os.path.dirname(os.path.dirname(os.path.dirname(r["run"])))) % len(styles)]
        src = os.path.basename(os.path.dirname(os.path.dirname(os.path.dirname(r["run"])))) + (
            f", {r['label']}" if r["label"] else "")
        a1.plot(r["codes"], r["g_rs"], "o" if ls == "-" else "^", ms=3, color=c, mfc="none" if ls != "-" else c,
                label=f"ra_store {r['corner']} ({src})")
        if r["corner"] not in laws:
            laws.add(r["corner"])
            a1.plot(r["codes"], r["g_law"], "-", color=c, lw=1, label=f"model law {r['corner']} (alpha {r['alpha']:.2f})")
            a1.plot(list(r["g_meas"]), list(r["g_meas"].values()), "x", color=c, ms=6)
        a2.plot(r["codes"], r["diff"], ls, color=c, lw=1, label=f"{r['corner']} ({src})")
        a2.plot(list(r["meas_diff"]), list(r["meas_diff"].values()), "x", color=c, ms=6)
        a2.axvline(r["model_code"], color=c, lw=0.6, ls=":")
    a1.set_ylabel("stored gain at +-u")
    a1.legend(fontsize=6, ncol=2)
    a2.legend(fontsize=6, ncol=2)
    a2.set_ylabel("model / ra_store - 1 (%)")
    a2.set_xlabel("trim code")
    a2.axhline(0, color="0.5", lw=0.8)
    note = [stamp, "x: codes the model bench measured; dotted: its trim code; the model carried to ra_store's u by its cubic."]
    note += [f"{r['corner']}: {short(r['run'])}" + (f" ({r['label']})" if r["label"] else "")
             + f"; model {short(models[r['corner']].d)}" for r in rows]
    footnote(fig, note)
    fig.tight_layout(rect=(0, 0.025 * len(note) + 0.01, 1, 1))
    p = os.path.join(out, "model_vs_trim.png")
    fig.savefig(p, dpi=110)
    plt.close(fig)
    return p


def verdict(r):
    """What the sine's figures say, in words."""
    if r["h2_floor"]:
        v = "h2 within the model's spread without an even-order term: the band-edge bin's shaped noise, not a harmonic"
        if not r["sndr_in_spread"]:
            v += "; but the SNDR estimate is outside the model's 1 .. 99 %: the model does not describe this run's loop"
        return v
    v = f"h2 above the model's 95 %: an even-order term of {r['hd2_match']:.1f} dBc brings the model's median there"
    p = r["pct_hd2"]
    if 1 <= p["sndr"] <= 99 and 1 <= p["h3"] <= 99:
        v += f" and then covers the run's h3 and SNDR too ({p['h3']:.0f} %, {p['sndr']:.0f} %)"
    else:
        v += (f", but the run's h3 / SNDR then sit at {p['h3']:.0f} / {p['sndr']:.0f} % of the model's spread: "
              "the term alone does not describe this run")
    return v


def markdown(models, dc, sine, trim, stamp, pngs):
    out = [f"# The model against the transistor converter", "", f"{stamp}.", "",
           "Model runs (parameters read back from their printed figures):", ""]
    for m in models.values():
        out.append(f"- {m.corner}: `{m.d}` (G0 {m.g0:.4f}, C_S / C_LF {m.g0_caps:.4f}, C_o1 / C_ok "
                   f"{1e15 * m.c_o1:.1f} / {1e15 * m.c_ok:.1f} fF; trim found {m.code}, worse neighbour {m.worst}, "
                   f"its calibration would end at {m.cal_code()}, codes measured "
                   f"{sorted(m.law.measured)}, trim law alpha {m.law.alpha:.3f}, fit rms {100 * m.law.fit_rms:.2f} %)")
    if dc:
        out += ["", "## dc: mean of 16 words after calibration (LSB of words)", "",
                "| run | corner | vin (V) | trim | transistors | model | model - transistors | words equal | "
                "loop gain at DC - 1, transistors / model (%) | 2 / k1: 10 ns early / held / model | "
                "G1: 10 ns early / held / model (fitted) | loop gain - 1 from held plates (%) |",
                "|---|---|---|---|---|---|---|---|---|---|---|---|"]
        for r in dc:
            out.append(f"| {short(r['run'])}{' (' + r['label'] + ')' if r['label'] else ''} | {r['corner']} | "
                       f"{r['vin']:g} | {r['code']}{'' if r['exact'] else ' (law)'} | {r['t_mean']:.4f} | "
                       f"{r['m_mean']:.4f} | {r['diff']:+.4f} | {'-' if r['same'] is None else r['same']}/16 | "
                       + (f"{r['t_loop']:+.2f} / {r['m_loop']:+.2f} |" if r["t_loop"] is not None else f"- / {r['m_loop']:+.2f} |")
                       + (f" {r['rd']['share_g0']:.3f} / {r['rd']['share_g0_held']:.3f} / {r['m_share']:.3f} | "
                          f"{r['rd']['g1_early']:.3f} / {r['rd']['g1_held']:.3f} / {r['m_g1']:.3f} | "
                          f"{r['rd']['loop_held']:+.2f} |" if r["rd"] is not None else " - | - | - |"))
    if sine:
        out += ["", "## Robustness sine (128 words, 4 kHz, -2 dBFS): sine_post.py's figures", "",
                "| run | corner | TEST / trim | | h2 (dBc) | h3 (dBc) | SNDR (dB) | rms less DC and tone (LSB) |",
                "|---|---|---|---|---|---|---|---|"]
        for r in sine:
            e = r["ens"]
            run = f"{short(r['run'])}{' (' + r['label'] + ')' if r['label'] else ''}"
            out.append(f"| {run} | {r['corner']} | 0{r['test']} / {r['code']} | transistors | "
                       f"{r['t'][0]:.1f} | {r['t'][1]:.1f} | {r['t'][2]:.1f} | {r['t'][3]:.3f} |")
            out.append(f"| | | | model, the run's phase ({r['same']}/{r['words']} words equal) | "
                       f"{r['m'][0]:.1f} | {r['m'][1]:.1f} | {r['m'][2]:.1f} | {r['m'][3]:.3f} |")
            out.append("| | | | model, random phases: median [5 %, 95 %] | " + " | ".join(
                f"{np.median(e[:, i]):.{3 if i == 3 else 1}f} [{np.percentile(e[:, i], 5):.{3 if i == 3 else 1}f}, "
                f"{np.percentile(e[:, i], 95):.{3 if i == 3 else 1}f}]" for i in range(4)) + " |")
            out.append("| | | | transistors' percentile in the model's spread | " +
                       " | ".join(f"{r['pct'][k]:.0f} %" for k in ("h2", "h3", "sndr", "rms")) + " |")
            if "ens_cal" in r:
                e = r["ens_cal"]
                out.append(f"| | | | model, random phases, at the model's own calibrated code {r['cal_code']} | " + " | ".join(
                    f"{np.median(e[:, i]):.{3 if i == 3 else 1}f} [{np.percentile(e[:, i], 5):.{3 if i == 3 else 1}f}, "
                    f"{np.percentile(e[:, i], 95):.{3 if i == 3 else 1}f}]" for i in range(4)) + " |")
            if "ens_ra" in r:
                e = r["ens_ra"]
                q = r["ra_run"]
                out.append(f"| | | | model, random phases, with the run's own RA at code {r['code']} (chord {q['gain']:.3f} "
                           f"from {short(q['src'])}, the model's {q['g_model']:.3f}; loop gain at DC - 1 "
                           f"{q['loop']:+.2f} %): median [5 %, 95 %] (transistors' percentile) | " + " | ".join(
                    f"{np.median(e[:, i]):.{3 if i == 3 else 1}f} [{np.percentile(e[:, i], 5):.{3 if i == 3 else 1}f}, "
                    f"{np.percentile(e[:, i], 95):.{3 if i == 3 else 1}f}] ({r['pct_ra'][k]:.0f} %)"
                    for i, k in enumerate(("h2", "h3", "sndr", "rms"))) + " |")
            if "hd2_match" in r:
                e2 = r["ens_hd2"]
                out.append(f"| | | | model with hd2 {r['hd2_match']:.1f} dBc: median | " + " | ".join(
                    f"{np.median(e2[:, i]):.1f}" for i in range(3)) + f" | {np.median(e2[:, 3]):.3f} |")
            out.append(f"| | | | | {verdict(r)} | | | |")
    if trim:
        out += ["", "## Stored gain against trim code: model against ra_store", "",
                "| run | corner | u (mV) | alpha | largest difference, codes 0..31 (%) | within +-3 codes of the trim (%) | "
                "at the codes measured (%) | shape against the trim code, largest (%) | ngspice errors in run.log |",
                "|---|---|---|---|---|---|---|---|---|"]
        for r in trim:
            md = ", ".join(f"{k}: {v:+.2f}" for k, v in sorted(r["meas_diff"].items()))
            err = (f"{len(r['errors'])}: {r['errors'][0][:60]}" if r["errors"] else "none")
            out.append(f"| {short(r['run'])}{' (' + r['label'] + ')' if r['label'] else ''} | {r['corner']} | "
                       f"{1e3 * r['u']:.1f} | {r['alpha']:.3f} | "
                       f"{r['diff'][np.argmax(np.abs(r['diff']))]:+.2f} (code {int(np.argmax(np.abs(r['diff'])))}) | "
                       f"{r['diff'][r['near']][np.argmax(np.abs(r['diff'][r['near']]))]:+.2f} | {md} | "
                       f"{r['shape'][np.argmax(np.abs(r['shape']))]:+.2f} | {err} |")
    out += ["", "Plots: " + ", ".join(f"`{os.path.basename(p)}`" for p in pngs), ""]
    return "\n".join(out)


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--model", nargs="+", required=True)
    ap.add_argument("--dc", nargs="*", default=[])
    ap.add_argument("--sine", nargs="*", default=[])
    ap.add_argument("--ra-store", nargs="*", default=[])
    ap.add_argument("--out", default=os.path.join(ROOT, "docs"))
    ap.add_argument("--md", default=os.path.join(ROOT, "build", "cmp", "model_vs_transistors.md"))
    ap.add_argument("--phases", type=int, default=400)
    o = ap.parse_args()
    try:
        models = load_models(o.model)
        dc = compare_dc(models, [split_label(a) for a in o.dc])
        sine = compare_sine(models, [split_label(a) for a in o.sine], o.phases)
        trim = compare_trim(models, [split_label(a) for a in o.ra_store])
    except (CmpError, ro.BenchError) as e:
        print(f"error: {e}", file=sys.stderr)
        sys.exit(1)
    try:
        commit = subprocess.run(["git", "-C", ROOT, "rev-parse", "--short", "HEAD"], capture_output=True,
                                text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        commit = "unknown"
    stamp = f"scripts/model_vs_transistors.py, commit {commit}, {datetime.date.today().isoformat()}"
    for c, m in models.items():
        emit(f"model_{c}_cal_code", m.cal_code())
        emit(f"model_{c}_trim_law_alpha", m.law.alpha)
        emit(f"model_{c}_trim_law_fit_rms_pct", 100 * m.law.fit_rms)
        emit(f"model_{c}_g0", m.g0)
        emit(f"model_{c}_g0_caps", m.g0_caps)
        emit(f"model_{c}_c_o1_ff", 1e15 * m.c_o1)
        emit(f"model_{c}_c_ok_ff", 1e15 * m.c_ok)
        emit(f"model_{c}_share_g0", 2 * m.c_s / (4 * m.cu + m.c_o1))
    for r in dc:
        t = r["tag"]
        emit(f"dc_{t}_transistor_mean", r["t_mean"])
        emit(f"dc_{t}_model_mean", r["m_mean"])
        emit(f"dc_{t}_diff_lsb", r["diff"])
        if r["same"] is not None:
            emit(f"dc_{t}_words_equal", r["same"])
        if r["t_loop"] is not None:
            emit(f"dc_{t}_loop_dc_err_pct_transistor", r["t_loop"])
            emit(f"dc_{t}_loop_dc_err_pct_model", r["m_loop"])
        if r["rd"] is not None:
            emit(f"dc_{t}_share_g0_transistor", r["rd"]["share_g0"])
            emit(f"dc_{t}_share_g0_transistor_held", r["rd"]["share_g0_held"])
            emit(f"dc_{t}_share_g0_model", r["m_share"])
            emit(f"dc_{t}_store_g1_transistor", r["rd"]["g1_early"])
            emit(f"dc_{t}_store_g1_transistor_held", r["rd"]["g1_held"])
            emit(f"dc_{t}_store_g1_model", r["m_g1"])
            emit(f"dc_{t}_loop_dc_err_pct_transistor_held", r["rd"]["loop_held"])
    if dc:
        emit("dc_max_abs_diff_lsb", max(abs(r["diff"]) for r in dc))
        emit("dc_within_0p25_lsb", sum(abs(r["diff"]) <= 0.25 for r in dc))
        emit("dc_runs", len(dc))
    for r in sine:
        t = r["tag"]
        for i, k in enumerate(("h2_dbc", "h3_dbc", "sndr_db", "rms_lsb")):
            emit(f"sine_{t}_{k}_transistor", r["t"][i])
            emit(f"sine_{t}_{k}_model", r["m"][i])
            emit(f"sine_{t}_{k}_model_median", float(np.median(r["ens"][:, i])))
            emit(f"sine_{t}_{k}_model_p5", float(np.percentile(r["ens"][:, i], 5)))
            emit(f"sine_{t}_{k}_model_p95", float(np.percentile(r["ens"][:, i], 95)))
            emit(f"sine_{t}_{k}_transistor_percentile", r["pct"][k.split("_")[0]])
        emit(f"sine_{t}_words_equal", r["same"])
        emit(f"sine_{t}_first_word_apart", r["first_diff"])
        emit(f"sine_{t}_trim", r["code"])
        emit(f"sine_{t}_model_cal_code", r["cal_code"])
        if "ens_cal" in r:
            for i, k in enumerate(("h2_dbc", "h3_dbc", "sndr_db", "rms_lsb")):
                emit(f"sine_{t}_{k}_model_median_at_cal_code", float(np.median(r["ens_cal"][:, i])))
        if "ens_ra" in r:
            emit(f"sine_{t}_run_ra_chord_gain", r["ra_run"]["gain"])
            emit(f"sine_{t}_run_ra_loop_dc_err_pct", r["ra_run"]["loop"])
            for i, k in enumerate(("h2_dbc", "h3_dbc", "sndr_db", "rms_lsb")):
                emit(f"sine_{t}_{k}_model_median_run_ra", float(np.median(r["ens_ra"][:, i])))
                emit(f"sine_{t}_{k}_transistor_percentile_run_ra", r["pct_ra"][k.split("_")[0]])
        emit(f"sine_{t}_h2_within_floor", float(r["h2_floor"]))
        emit(f"sine_{t}_sndr_within_spread", float(r["sndr_in_spread"]))
        if "hd2_match" in r:
            emit(f"sine_{t}_hd2_match_dbc", r["hd2_match"])
            for k in ("h3", "sndr"):
                emit(f"sine_{t}_{k}_transistor_percentile_with_hd2", r["pct_hd2"][k])
    for r in trim:
        t = r["tag"]
        emit(f"trim_{t}_max_abs_diff_pct", float(np.max(np.abs(r["diff"]))))
        emit(f"trim_{t}_max_abs_diff_near_pct", float(np.max(np.abs(r["diff"][r["near"]]))))
        emit(f"trim_{t}_max_abs_diff_measured_pct", max(abs(v) for v in r["meas_diff"].values()))
        emit(f"trim_{t}_max_abs_shape_pct", float(np.max(np.abs(r["shape"]))))
        emit(f"trim_{t}_compression_ra_store_pct", r["comp_rs"])
        emit(f"trim_{t}_ngspice_error_lines", len(r["errors"]))
    os.makedirs(o.out, exist_ok=True)
    pngs = []
    if dc:
        pngs.append(plot_dc(dc, models, o.out, stamp))
    if sine:
        pngs.append(plot_sine(sine, models, o.out, stamp))
    if trim:
        pngs.append(plot_trim(trim, models, o.out, stamp))
    os.makedirs(os.path.dirname(os.path.abspath(o.md)), exist_ok=True)
    with open(o.md, "w") as f:
        f.write(markdown(models, dc, sine, trim, stamp, pngs))
    print(f"# wrote {o.md} and {', '.join(pngs)}", file=sys.stderr)


if __name__ == "__main__":
    main()
