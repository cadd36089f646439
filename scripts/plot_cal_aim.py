"""docs/cal_aim.png: the loop gain calibration sets against the one normal conversions see (pending cal_aim).

The figures are the runs' printed values (2026-12-20, nominal devices), written here with the run that
made each; the plot only draws them.
  Left: G2/G1, the gain Cr2 takes from one store against Cr1's, at +-s and +-s/4, with Cr2/Cr3's store
    switches at 2u (cells of commit 9fdc64d) and 4u (commit e301661):
    signoff sim -j 1 signoff/blocks.toml store_balance --corner C --samples 0 --at code=K
    (K = 25 at ss_cold, the trim calibration finds there; 16 at tt and ff_hot).
  Right: ss_cold and tt, dc bench at vin = 0.03 (signoff sim -j 1 signoff/nova_hush_full.toml dc --corner C
    --samples 0 --at vin=0.03, the loop-filter plates saved; figures of benches/dc_post.py of commit
    e301661): the old single-slope fit, the loop's gain at DC (2 g1 - g2); and the calibrated chord at +-s
    (cal bench, signoff sim -j 1 signoff/nova_hush.toml cal --corner C --samples 0; its own calibration,
    which ended at the dc run's trim except at ss_cold with 4u: 26 against the dc run's 25).
    Before (2u): the dc deck of commit 9fdc64d copied by hand with the loop-filter plates saved, read by
    the dc_post.py of e301661; after (4u): the dc bench of e301661.
Run: python3 scripts/plot_cal_aim.py
"""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["ss_cold", "tt", "ff_hot"]
RATIO = {  # (at +-s, at +-s/4)
    "2u": {"ss_cold": (0.97569, 0.99497), "tt": (1.0011, 1.0013), "ff_hot": (1.003, 1.003)},
    "4u": {"ss_cold": (0.99687, 0.99995), "tt": (1.0004, 1.0004), "ff_hot": (1.0005, 1.0005)},
}
# dc at vin 0.03 and cal, in %: (single-slope fit, gain at DC 2 g1 - g2, calibrated chord at +-s)
DC = {
    "ss_cold, 2u": (0.374, 1.909, -0.920),
    "ss_cold, 4u": (0.259, 0.267, 0.827),
    "tt, 2u": (0.349, 0.421, -0.831),
    "tt, 4u": (1.424, 1.387, 0.384),
}


def main(out):
    dc = DC
    fig, (a, b) = plt.subplots(1, 2, figsize=(9.0, 3.4), dpi=110)
    x = range(len(CORNERS))
    for j, (w, m) in enumerate((("2u", "o"), ("4u", "s"))):
        for i, (amp, ls) in enumerate((("+-s", "-"), ("+-s/4", "--"))):
            a.plot(x, [RATIO[w][c][i] for c in CORNERS], ls, marker=m, color=f"C{j}",
                   label=f"Cr2/Cr3 switch {w}, {amp}")
    a.axhline(1.0, color="0.6", lw=0.8)
    a.set_xticks(list(x), CORNERS)
    a.set_ylabel("G2 / G1 (one store)")
    a.set_title("store_balance: Cr2 against Cr1", fontsize=9)
    a.legend(fontsize=7)
    names = list(dc)
    w = 0.27
    for i, (lab, col) in enumerate((("single-slope fit (old)", "0.6"), ("gain at DC, 2 g1 - g2", "C3"),
                                    ("calibrated chord at +-s", "C0"))):
        b.bar([k + (i - 1) * w for k in range(len(names))], [dc[n][i] for n in names], w, color=col,
              label=lab)
    b.axhline(0.0, color="0.3", lw=0.8)
    b.set_xticks(range(len(names)), names, fontsize=8)
    b.set_ylabel("loop gain error (%)")
    b.set_title("dc (vin 0.03) and cal, nominal devices", fontsize=9)
    b.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "docs/cal_aim.png")
