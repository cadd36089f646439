"""The datasheet's curves (docs/datasheet.md), drawn from the runs that made them: one command for all.

    python3 scripts/datasheet_plots.py [--ra-store DIR..] [--power DIR] [--dc DIR..] [--model DIR..]
                                       [--sine DIR..] [--out docs]

Each option names a signoff output folder (`signoff sim/run ... --out DIR`); a curve whose runs are not
given is not drawn, and a run that is given but unreadable stops the script. Each PNG carries the run's
folder in its title's footnote; docs/datasheet.md names the command and commit of each run.

  --ra-store DIR.. ra_store runs at tt, ss_cold, ff_hot with the code sweep (signoff/blocks.toml):
                   the residue amplifier's stored gain against trim code -> docs/ds_gain_vs_code.png
  --power DIR      a power run (signoff/nova_hush.toml power): the supply lines -> docs/ds_power.png
  --dc DIR..       dc runs (signoff/nova_hush_full.toml dc): mean word against vin -> docs/ds_dc.png
  --model DIR..    model runs (signoff/nova_hush.toml model): the output spectrum of the model at its
                   worst corner -> docs/ds_spectrum.png; the model's SNDR against input amplitude at
                   that corner (scripts/model_sndr_amp.py) -> docs/model_sndr_amp.png, .txt; and the
                   model against the transistor runs given with --dc, --sine and --ra-store
                   (scripts/model_vs_transistors.py) -> docs/model_vs_{dc,sine,trim}.png and
                   build/cmp/model_vs_transistors.md
  --sine DIR..     robustness sine runs (signoff/blocks.toml sine), for the comparison only
"""
import argparse
import glob
import os
import re
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
MARKS = ["o", "s", "^"]
LSB = 2 * 1.0 / 32


def figures(path):
    """name = number lines of a run's log."""
    out = {}
    with open(path) as f:
        for line in f:
            m = re.match(r"\s*([A-Za-z_][\w]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", line)
            if m:
                out[m.group(1)] = float(m.group(2))
    return out


def runs(folders, bench):
    """{run name: figures} of every run of one bench in one or more signoff output folders."""
    found = {}
    if isinstance(folders, str):
        folders = [folders]
    # DIR[@label][#selection] as scripts/model_vs_transistors.py takes them: the folder alone here
    folders = [f.partition("@")[0].partition("#")[0] for f in folders]
    dirs = [d for f in folders for d in sorted(glob.glob(os.path.join(f, "spec", bench, "*")))]
    folder = " ".join(folders)
    for d in dirs:
        vals = {}
        for log in ("run.log", "post.log", "command.log"):
            p = os.path.join(d, log)
            if os.path.exists(p):
                vals.update(figures(p))
        if not vals:
            raise SystemExit(f"datasheet_plots: no figures in {d}")
        found[os.path.basename(d)] = vals
    if not found:
        raise SystemExit(f"datasheet_plots: no {bench} runs in {folder}")
    return found


def corner_of(name):
    for c in CORNERS:
        if name.startswith(c):
            return c
    return None


def footnote(fig, text):
    fig.text(0.01, 0.01, text.replace(os.getcwd() + os.sep, ""), fontsize=6, color="0.4")


def gain_vs_code(folder, out):
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(8, 3.2))
    for name, v in runs(folder, "ra_store").items():
        c = corner_of(name)
        codes = [k for k in range(32) if f"g_code_{k}" in v]
        if len(codes) != 32:
            raise SystemExit(f"datasheet_plots: {name} has no full code sweep")
        g = np.array([v[f"g_code_{k}"] for k in codes])
        a1.plot(codes, g, ".-", color=COLOURS.get(c), label=c)
        a2.plot(codes[1:], 100 * np.diff(g) / g[16], ".-", color=COLOURS.get(c), label=c)
    a1.set_xlabel("trim code T")
    a1.set_ylabel("stored gain at +-s")
    a1.grid(alpha=0.3)
    a1.legend(fontsize=7)
    a2.set_xlabel("trim code T")
    a2.set_ylabel("step to the next code (% of code 16)")
    a2.grid(alpha=0.3)
    fig.suptitle("Residue amplifier: gain against trim code (transistors, ra_store)", fontsize=9)
    footnote(fig, "runs: " + " ".join(folder))
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    fig.savefig(os.path.join(out, "ds_gain_vs_code.png"), dpi=110)


def power_split(folder, out):
    (name, v), = runs(folder, "power").items()
    parts = [("RA, trim, bias (VDDA)", v["vdda_uw"]), ("comparator", v["vddc_uw"]),
             ("switch drivers", v["vddd_uw"]), ("reference VREFP", v["vrefp_uw"]),
             ("controller", v["ctrl_uw"])]
    fig, ax = plt.subplots(figsize=(6.4, 3.0))
    left = 0.0
    for i, (label, p) in enumerate(parts):
        ax.barh([0], [p], left=left, color=plt.cm.tab10(i), label=f"{label}: {p:.2f} uW")
        left += p
    ax.axvline(25, color="k", ls="--", lw=1)
    ax.text(25, 0.45, " limit 25 uW", fontsize=7, va="bottom")
    ax.set_yticks([])
    ax.set_xlim(0, 27)
    ax.set_xlabel("uW at 1.2 V, 27 C, 512 kS/s")
    ax.legend(fontsize=7, loc="upper left", bbox_to_anchor=(0, -0.5), ncol=2, frameon=False)
    ax.set_title(f"Power: {v['power_uw']:.2f} uW in all (transistors, power bench)", fontsize=9)
    footnote(fig, f"run: {folder}")
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    fig.savefig(os.path.join(out, "ds_power.png"), dpi=110)


def dc_transfer(folder, out):
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(8, 3.2))
    x = np.linspace(-1, 1, 3)
    a1.plot(x, x / LSB + 15.5, "k-", lw=0.8, label="ideal vin/LSB + 15.5")
    for name, v in runs(folder, "dc").items():
        c = corner_of(name)
        m = re.search(r"vin_(-?[0-9.]+)", name)
        if not m or "err_lsb" not in v:
            raise SystemExit(f"datasheet_plots: {name} gives no vin or err_lsb")
        vin = float(m.group(1))
        k = CORNERS.index(c)
        dx = 0.03 * (k - 1)                 # the corners side by side where their figures coincide
        a1.plot([vin + dx], [vin / LSB + 15.5 + v["err_lsb"]], MARKS[k], color=COLOURS.get(c), ms=4)
        a2.plot([vin + dx], [v["err_lsb"]], MARKS[k], color=COLOURS.get(c), ms=4)
    for k, c in enumerate(CORNERS):
        a2.plot([], [], MARKS[k], color=COLOURS[c], label=f"{c} (shifted {30 * (k - 1):+d} mV in x)")
    a1.set_xlabel("vin (V)")
    a1.set_ylabel("mean of 16 words")
    a1.grid(alpha=0.3)
    a1.legend(fontsize=7)
    a2.axhline(0.5, color="k", ls="--", lw=0.8)
    a2.axhline(-0.5, color="k", ls="--", lw=0.8)
    a2.set_ylim(-0.6, 0.6)
    a2.set_xlabel("vin (V)")
    a2.set_ylabel("error (LSB)")
    a2.grid(alpha=0.3)
    a2.legend(fontsize=7)
    fig.suptitle("DC transfer after calibration (transistors, dc bench)", fontsize=9)
    footnote(fig, "runs: " + " ".join(folder))
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    fig.savefig(os.path.join(out, "ds_dc.png"), dpi=110)


def model_spectrum(folder, out):
    """The model's output spectrum at its worst corner (lowest sndr_db): scripts/model_plot.py."""
    import importlib.util
    found = runs(folder, "model")
    name = min(found, key=lambda k: found[k]["sndr_db"])
    folder = next(f for f in folder if os.path.isdir(os.path.join(f, "spec", "model", name)))
    spec = importlib.util.spec_from_file_location(
        "model_plot", os.path.join(os.path.dirname(os.path.abspath(__file__)), "model_plot.py"))
    mp = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mp)
    run = os.path.join(folder, "spec", "model", name)
    mp.plot(run, os.path.join(out, "ds_spectrum.png"),
            note=f"run: {run.replace(os.getcwd() + os.sep, '')} (the worst corner of the model bench)")


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--ra-store", nargs="+")
    ap.add_argument("--power")
    ap.add_argument("--dc", nargs="+")
    ap.add_argument("--model", nargs="+")
    ap.add_argument("--sine", nargs="+", default=[])
    ap.add_argument("--out", default="docs")
    o = ap.parse_args()
    if o.ra_store:
        gain_vs_code(o.ra_store, o.out)
    if o.power:
        power_split(o.power, o.out)
    if o.dc:
        dc_transfer(o.dc, o.out)
    if o.model:
        model_spectrum(o.model, o.out)
        here = os.path.dirname(os.path.abspath(__file__))
        subprocess.run([sys.executable, os.path.join(here, "model_sndr_amp.py"), "--model", *o.model,
                        "--out", o.out], check=True)
        cmp = [sys.executable, os.path.join(here, "model_vs_transistors.py"), "--model", *o.model,
               "--out", o.out]
        for flag, dirs in (("--dc", o.dc), ("--sine", o.sine), ("--ra-store", o.ra_store)):
            if dirs:
                cmp += [flag, *dirs]
        subprocess.run(cmp, check=True)


if __name__ == "__main__":
    main()
