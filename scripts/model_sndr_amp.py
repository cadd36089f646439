"""The model's SNDR against input amplitude at one corner (the datasheet's curve), from a model run.

    python3 scripts/model_sndr_amp.py --model DIR [DIR ...] [--corner worst] [--draws 1000]
                                      [--amps -60,-55,...] [--out docs]

--model names model runs (signoff output folders, spec/model/<corner>); --corner worst (default) takes
the one whose printed sndr_db is lowest. The model is the sign-off bench's, rebuilt from the run's own
figures and files (scripts/model_vs_transistors.CornerModel; noise_c1/c2/ra.txt for the store's noise):
the worse neighbouring trim code's RA with the compression, clip and offset of the code found, Cr2's
gain, the comparator offset, sampling, detach and store noise at the corner's temperature, and
--draws seeded CDAC draws (the bench's seed 20261220, loop-filter units drawn too), the outer plates'
own capacitance C_o1, C_ok in the share (model bench of commit ba9d683 on; a run of the bench before
that is an error). At each amplitude: a coherent sine at bin 33 of 16384 words (1031.25 Hz at
512 kS/s), benches/model.py's window and band (model/spectrum.py); the 3-sigma draw (0.135 % quantile)
and the median. First, for every model run given, the bench's own -2 dBFS figure is rebuilt with the
bench's 1000 draws and must equal that run's printed sndr_db within 0.01 dB (about 25 s a run on one
core), whatever --draws is.

Writes model_sndr_amp.png and model_sndr_amp.txt (one line an amplitude, `name = number` lines after)
into --out, and prints the `name = number` lines. The dynamic range is the amplitude at which the
straight line through the median's points from -60 to -20 dBFS reaches 0 dB SNDR, negated.
"""
import argparse
import datetime
import importlib.util
import os
import subprocess
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "scripts"))
sys.path.append(os.path.join(ROOT, "benches"))    # after ROOT: benches/model.py is not the package
import model_vs_transistors as mvt  # noqa: E402
from model import cdac_mismatch as cm  # noqa: E402
from model import loop  # noqa: E402
from model import noise as nz  # noqa: E402
from model import quantizer as qz  # noqa: E402
from model import spectrum as sp  # noqa: E402

_spec = importlib.util.spec_from_file_location("model_bench", os.path.join(ROOT, "benches", "model.py"))
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

DEFAULT_AMPS = [-60, -55, -50, -45, -40, -35, -30, -25, -20, -15, -12, -10, -8, -6, -5, -4, -3, -2,
                -1.5, -1, -0.5, 0]


def bench_model(m):
    """The bench's mechanisms at the worse neighbouring code: (ra, ra_k, noise)."""
    worst = int(m.f["worst_code"])
    if worst not in m.law.measured:
        raise mvt.CmpError(f"{m.d}: no store_{worst}.log for the worse neighbour")
    ra, ra_k = m.ra(worst)
    fr, s1 = bench.read_psd(os.path.join(m.d, "noise_c1.txt"))
    _, s2 = bench.read_psd(os.path.join(m.d, "noise_c2.txt"))
    _, sra = bench.read_psd(os.path.join(m.d, "noise_ra.txt"))
    cu = m.cu
    noise = loop.Noise(nz.sampling_var(m.temp, 16 * cu, m.c_p), nz.detach_var(m.temp, 16 * cu, m.c_p, 6 * cu),
                       nz.StoreNoise(fr, sra, s1, s2))
    return ra, ra_k, noise, worst


def sndr_draws(m, ra, ra_k, noise, draws, a_db):
    """SNDR of each of `draws` seeded CDAC draws at a_db dBFS, as benches/model.py runs its tone."""
    n = bench.WORDS
    b = sp.tone_bin(n, bench.FIN)
    units = cm.draw_units(bench.CU_DRAWN, draws, bench.SEED_DAC)
    lf = cm.draw_lf(bench.CU_DRAWN, draws, bench.SEED_DAC)
    caps = loop.Caps.drawn(m.cu, m.c_p, units, lf, m.c_o1, m.c_ok)
    weights = cm.dac_weights(units * (16.0 / units.sum(axis=2, keepdims=True)), m.vref)
    amp = m.vref * 10 ** (a_db / 20)
    x = sp.sine(n, b, amp)
    w, _ = loop.run(x, weights, caps, ra, m.vref, m.v_os_comp, noise, bench.SEED_NOISE, None, amp, ra_k)
    return sp.sndr_db(qz.level(w, m.vref), b)


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--model", nargs="+", required=True)
    ap.add_argument("--corner", default="worst")
    ap.add_argument("--draws", type=int, default=bench.DRAWS)
    ap.add_argument("--amps", default=",".join(str(a) for a in DEFAULT_AMPS))
    ap.add_argument("--out", default=os.path.join(ROOT, "docs"))
    o = ap.parse_args()
    try:
        models = mvt.load_models(o.model)
        if o.corner == "worst":
            m = min(models.values(), key=lambda mm: mm.f["sndr_db"])
        elif o.corner in models:
            m = models[o.corner]
        else:
            raise mvt.CmpError(f"no model run at {o.corner}")
        ra, ra_k, noise, worst = bench_model(m)
        # every run given: the bench's -2 dBFS figure rebuilt with its own draws
        checks = {}
        for c, mm in sorted(models.items()):
            t0 = time.time()
            q = float(np.quantile(sndr_draws(mm, *bench_model(mm)[:3], bench.DRAWS, -2.0), bench.Q3SIGMA))
            checks[c] = (q, q - mm.f["sndr_db"])
            print(f"# check {c}: rebuilt {q:.4f} dB, printed {mm.f['sndr_db']:.4f} dB "
                  f"({time.time() - t0:.0f} s)", file=sys.stderr)
            if abs(checks[c][1]) > 0.01:
                raise mvt.CmpError(f"{mm.d}: the rebuilt bench reads {q:.3f} dB at -2 dBFS, the run printed "
                                   f"{mm.f['sndr_db']:.3f} dB")
    except (mvt.CmpError, bench.ro.BenchError) as e:
        print(f"error: {e}", file=sys.stderr)
        sys.exit(1)
    amps = [float(a) for a in o.amps.split(",")]
    if -2.0 not in amps:
        amps.append(-2.0)
    amps = sorted(amps)
    rows = []
    t0 = time.time()
    for a_db in amps:
        s = sndr_draws(m, ra, ra_k, noise, o.draws, a_db)
        rows.append((a_db, float(np.quantile(s, bench.Q3SIGMA)), float(np.median(s)), float(s.min())))
        print(f"# {a_db:+.1f} dBFS: 3-sigma {rows[-1][1]:.2f} dB, median {rows[-1][2]:.2f} dB "
              f"({time.time() - t0:.0f} s)", file=sys.stderr)
    at2 = [r for r in rows if r[0] == -2.0][0]
    if o.draws == bench.DRAWS and abs(at2[1] - checks[m.corner][0]) > 1e-9:
        print(f"error: the sweep's -2 dBFS figure {at2[1]:.4f} dB is not the check's {checks[m.corner][0]:.4f} dB",
              file=sys.stderr)
        sys.exit(1)
    lo = np.array([r for r in rows if -60 <= r[0] <= -20])
    if len(lo) < 2:
        print("error: fewer than two amplitudes between -60 and -20 dBFS: no dynamic range", file=sys.stderr)
        sys.exit(1)
    slope, icpt = np.polyfit(lo[:, 0], lo[:, 2], 1)
    dr = icpt / slope          # amplitude (negated) at which the line reaches 0 dB
    peak = max(rows, key=lambda r: r[1])
    try:
        commit = subprocess.run(["git", "-C", ROOT, "rev-parse", "--short", "HEAD"], capture_output=True,
                                text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        commit = "unknown"
    stamp = (f"scripts/model_sndr_amp.py --model {' '.join(mvt.short(os.path.abspath(d)) for d in o.model)} "
             f"--corner {o.corner} --draws {o.draws}; commit {commit}, {datetime.date.today().isoformat()}")
    figs = [("draws", o.draws), ("worst_code", worst),
            ("peak_sndr_3sigma_db", peak[1]), ("peak_at_dbfs", peak[0]),
            ("sndr_3sigma_at_m2dbfs_db", at2[1]), ("sndr_median_at_m2dbfs_db", at2[2]),
            ("dr_db", dr), ("slope_db_per_db", slope)]
    for c, (q, dq) in sorted(checks.items()):
        figs.append((f"check_{c}_printed_db", models[c].f["sndr_db"]))
        figs.append((f"check_{c}_rebuilt_minus_printed_db", dq))
    os.makedirs(o.out, exist_ok=True)
    with open(os.path.join(o.out, "model_sndr_amp.txt"), "w") as f:
        f.write(f"# the model's SNDR against input amplitude at {m.corner} (model run {m.d})\n# {stamp}\n")
        f.write(f"# corner: {m.corner}; the 3-sigma draw is the 0.135 % quantile of {o.draws} draws\n")
        f.write("# amp_dbfs  sndr_3sigma_db  sndr_median_db  sndr_worst_db\n")
        for r in rows:
            f.write(f"{r[0]:8.1f}  {r[1]:8.2f}  {r[2]:8.2f}  {r[3]:8.2f}\n")
        for k, v in figs:
            f.write(f"{k} = {v:.6g}\n")
    print(f"# corner: {m.corner}")
    for k, v in figs:
        print(f"{k} = {v:.6g}")
    for r in rows:
        tag = f"{abs(r[0]):g}".replace(".", "p")
        print(f"sndr_3sigma_{'m' if r[0] < 0 else ''}{tag}dbfs_db = {r[1]:.6g}")
        print(f"sndr_median_{'m' if r[0] < 0 else ''}{tag}dbfs_db = {r[2]:.6g}")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    r = np.array(rows)
    fig, ax = plt.subplots(figsize=(6.4, 4.4))
    ax.plot(r[:, 0], r[:, 2], "o-", ms=3, color="tab:blue", label="median draw")
    ax.plot(r[:, 0], r[:, 1], "s-", ms=3, color="tab:red", label="3-sigma draw (0.135 %)")
    xs = np.array([-dr, -20])
    ax.plot(xs, slope * xs + icpt, ":", color="0.5", lw=1, label=f"line through -60..-20 dBFS: DR {dr:.1f} dB")
    ax.axhline(70, color="0.6", lw=0.8, ls="--")
    ax.text(-59, 71, "sndr row, 70 dB", fontsize=7, color="0.4")
    ax.set_xlabel("input amplitude (dBFS, -2 dBFS = the sign-off tone)")
    ax.set_ylabel("SNDR in 8 kHz (dB)")
    ax.set_xlim(-62, 1)
    ax.set_ylim(0, 90)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7, loc="upper left")
    ax.set_title(f"model at {m.corner}: {o.draws} CDAC draws, 16384 words, 1031 Hz", fontsize=9)
    fig.text(0.01, 0.005, f"model run {mvt.short(m.d)}\n" + stamp.replace("; commit", "\ncommit"), fontsize=5.5,
             family="monospace")
    fig.tight_layout(rect=(0, 0.07, 1, 1))
    fig.savefig(os.path.join(o.out, "model_sndr_amp.png"), dpi=110)
    plt.close(fig)


if __name__ == "__main__":
    main()
