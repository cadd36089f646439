"""Spectrum of the model's words (docs/ds_spectrum.png through scripts/datasheet_plots.py) from a model bench run's model_words.npz.

Usage: python3 scripts/model_plot.py RUN_DIR [OUT.png]
RUN_DIR is a model bench run folder (build/m_<corner>/spec/model/<corner>); the plot shows the 3-sigma
and the median CDAC draw, 4-term Blackman-Harris window, in dBFS (a full-scale sine at 0 dBFS).
"""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model import quantizer as qz  # noqa: E402
from model import spectrum as sp  # noqa: E402


def plot(run, out, note=""):
    z = np.load(os.path.join(run, "model_words.npz"))
    vref, b = float(z["vref"]), int(z["bin_in"])
    fig, ax = plt.subplots(figsize=(7, 3.6), dpi=100)
    for key, lab in (("words_median", "median draw"), ("words_3sigma", "3-sigma draw")):
        y = qz.level(z[key].astype(float), vref)[None, :]
        n = y.shape[-1]
        p = sp.power_spectrum(y)[0]
        ref = (vref * n * 0.35875 / 2) ** 2          # a full-scale tone's peak bin (window's mean 0.35875)
        f = np.arange(p.size) * sp.FS / n
        s = sp.sndr_db(y, b)[0]
        ax.semilogx(f[1:], 10 * np.log10(p[1:] / ref), lw=0.6, label=f"{lab}: SNDR {s:.1f} dB")
    ax.axvline(sp.BAND, color="k", lw=0.6, ls="--")
    ax.set_xlim(sp.FS / n, sp.FS / 2)
    ax.set_ylim(-160, 0)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("dBFS (peak of a full-scale tone = 0)")
    ax.set_title(f"nova-hush model, {z['corner']}: -2 dBFS {b * sp.FS / n:.0f} Hz, {n} words", fontsize=9)
    ax.legend(fontsize=8, loc="lower right")
    ax.grid(True, which="both", lw=0.3)
    if note:
        fig.text(0.01, 0.01, note, fontsize=6, color="0.4")
        fig.tight_layout(rect=(0, 0.04, 1, 1))
    else:
        fig.tight_layout()
    fig.savefig(out)


def main():
    plot(sys.argv[1], sys.argv[2] if len(sys.argv) > 2 else "docs/ds_spectrum.png")


if __name__ == "__main__":
    main()
