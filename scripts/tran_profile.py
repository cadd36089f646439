"""Where a converter transient spends its time points (design review F5).

    python3 scripts/tran_profile.py RUN_DIR/wave.txt [RUN_DIR/run.log]

Reads the time column of a converter deck's wave.txt (every accepted point is written) and prints the
accepted points a conversion after reset release, split by phase and by position in the clock period
(the first 12 ns after each CLK edge hold the bridges' and drivers' events). With a run.log that holds
ngspice's `rusage everything` (trial decks), it adds the iterations and the load time.
"""
import sys

import numpy as np

T_CLK = 1.0 / 4.096e6


def main(wave, log=None):
    with open(wave) as f:
        names = f.readline().split()
    d = np.loadtxt(wave, skiprows=1, ndmin=2)
    t = d[:, 0]
    rst = d[:, [n.lower() for n in names].index("v(rstn)")]
    vdd = rst.max()
    i_rel = np.nonzero(rst > vdd / 2)[0]
    t_rel = t[i_rel[0]] if i_rel.size else 0.0
    # the bench clock rises at t_rel - 1 us + k T_CLK: position of a point in its period
    after = t[t >= t_rel]
    n_conv = (after[-1] - t_rel) / (8 * T_CLK)
    print(f"points: {t.size} in all, {(t < t_rel).sum()} before reset release, "
          f"{after.size / n_conv:.0f} a conversion over {n_conv:.1f} conversions")
    pos = ((after - (t_rel - 1e-6)) / T_CLK) % 1.0
    edge = ((pos < 0.05) | ((pos >= 0.5) & (pos < 0.55))).sum()
    print(f"within 12 ns after a CLK edge: {100.0 * edge / after.size:.0f} % of the points")
    ph = np.floor((after - (t_rel - 1e-6)) / T_CLK).astype(int) % 8
    print("points a conversion by phase (from the CLK rise):",
          " ".join(f"{c / n_conv:.0f}" for c in np.bincount(ph, minlength=8)))
    if log:
        stats = {}
        for line in open(log, errors="replace"):
            for key in ("Total iterations", "Accepted timepoints", "Rejected timepoints",
                        "Transient load time", "Total analysis time"):
                if line.strip().startswith(key):
                    stats[key] = float(line.split("=")[1])
        for k, v in stats.items():
            print(f"{k}: {v:g}")


if __name__ == "__main__":
    main(*sys.argv[1:3])
