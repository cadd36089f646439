"""Checks of the model against the plan's own figures (architecture, "Loop" and "Start-up calibration").

    python3 -m model.check

1. The ideal loop (g = 1, ideal DAC): second-order shaping of a 5-bit quantizer at OSR 32, about
   6.02 N + 1.76 - 12.9 + 50 log10(OSR) - 2 = 92.2 dB at -2 dBFS.
2. A loop gain error |g - 1| leaves an NTF floor of |g - 1| at DC: the plan reads about 81 dB at 1.5 %
   and 75 dB at 3 %.
3. The cubic f(u) = G_lin (u - c u^3 / s^2): its chord at s is (1 - c) G_lin, the least-squares line
   over residues uniform in +-s is (1 - 3c/5) G_lin.
Each prints the model's figure beside the plan's; it fails (exit 1) if one is off by more than the
tolerance given.
"""
import sys

import numpy as np

from . import loop
from . import quantizer as qz
from . import residue_amp as ramp
from . import spectrum as sp


def main():
    n, vref = 16384, 1.0
    amp = vref * 10 ** (-2 / 20)
    b = sp.tone_bin(n, 1e3)
    x = sp.sine(n, b, amp)
    cu, c_p = 1.3e-12, 1.1e-12
    caps = loop.Caps.nominal(cu, c_p)
    g0 = (22 * cu + c_p) / (2 * cu)
    fails = 0

    def sndr(g):
        w, _ = loop.run(x, qz.ideal_weights(vref), caps, ramp.linear(g0 * g), vref)
        return sp.sndr_db(qz.level(w, vref), b)[0]

    for g, plan, tol in ((1.0, 92.2, 1.5), (1.015, 81.0, 1.5), (1.03, 75.0, 1.5)):
        v = sndr(g)
        ok = abs(v - plan) <= tol
        fails += not ok
        print(f"g = {g:.3f}: SNDR {v:.2f} dB, plan about {plan} dB ({'ok' if ok else 'OFF'})")
    c, s = 0.03, 0.0227
    ra = ramp.ResidueAmp(10.0 * (1 - c), c, s)
    u = np.linspace(-s, s, 20001)
    slope = np.polyfit(u, ra.store(u), 1)[0]
    chord = ra.store(np.array([s]))[0] / s
    for name, v, plan in (("chord at s", chord / ra.g_lin, 1 - c), ("fitted line", slope / ra.g_lin, 1 - 0.6 * c)):
        ok = abs(v - plan) < 1e-4
        fails += not ok
        print(f"cubic, c = {c}: {name} {v:.5f} of G_lin, plan {plan:.5f} ({'ok' if ok else 'OFF'})")
    sys.exit(1 if fails else 0)


if __name__ == "__main__":
    main()
