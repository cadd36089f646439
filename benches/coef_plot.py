"""The coef bench's main curves from finished runs: python3 benches/coef_plot.py OUT.png TITLE DIR:LABEL ...

Each DIR is a coef run folder (its wave.txt) and LABEL its corner (tt, ss_cold, ff_hot: vdd from the
corner). Left: the stored-to-residue ratio on Cr1 against the residue (|u| > 0.2 s), with its linear-plus-cubic fit
(the residue amplifier's compression; the code steps reach +-2 s). Right: what the transistors' loop
adds over the model's linear terms, (y - c - cubic terms) - (a1_model u[n-1] + a2_model u[n-2]),
against the model's linear terms: a straight line whose slope is the coefficients' common error.
"""
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import coef_post  # noqa: E402
import readout as ro  # noqa: E402

VDD = {"tt": 1.2, "ss_cold": 1.08, "ff_hot": 1.32}


def main():
    out, title, runs = sys.argv[1], sys.argv[2], sys.argv[3:]
    fig, (ax1, ax2) = plt.subplots(1, 2, figsize=(9, 3.6))
    for run in runs:
        d, label = run.split(":")
        c = ro.load(os.path.join(d, "wave.txt"))
        figs, a = coef_post.analyse(c, VDD[label], 1.0)
        f = dict(figs)
        s, u = a["s"], a["u"]
        k = a["g_set1"][np.abs(u[a["g_set1"]]) > 0.2 * s]       # the ratio is ill-defined near zero
        uk = u[k]
        line = ax1.plot(uk / s, (a["held1"][k] - a["h1"]) / uk, "o", ms=3, label=label)[0]
        x = np.linspace(uk.min(), uk.max(), 100)
        ax1.plot(x / s, a["gain1"] + a["d1"] * x ** 2 / s ** 3, "-", lw=0.8, color=line.get_color())
        p = a["pts"]
        x1, x2 = u[p - 1], u[p - 2]
        lin_model = a["a1_model"] * x1 + a["a2_model"] * x2
        meas = a["y"] - a["c0"] - a["b"][0] * (x1 / s) ** 3 - a["b"][1] * (x2 / s) ** 3
        ax2.plot(1e3 * lin_model, 1e3 * (meas - lin_model), "o", ms=3, color=line.get_color(),
                 label=f"{label}: coef_err {f['coef_err_pct']:.2f} %")
    ax1.set_xlabel("residue u / s")
    ax1.set_ylabel("(held on Cr1 - offset) / u")
    ax1.set_title("stored-to-residue ratio (Cr1)", fontsize=9)
    ax1.grid(alpha=0.3)
    ax1.legend(fontsize=8)
    ax2.set_xlabel("model: a1 u[n-1] + a2 u[n-2] (mV)")
    ax2.set_ylabel("transistors - model (mV)")
    ax2.set_title("loop-filter terms: transistors against the model", fontsize=9)
    ax2.grid(alpha=0.3)
    ax2.legend(fontsize=8)
    fig.suptitle(title, fontsize=8)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


if __name__ == "__main__":
    main()
