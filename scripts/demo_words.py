"""Print what the demo's run did: reset release, CAL_DONE, DVALID, the trim, and the first 16 words."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import readout as ro  # noqa: E402


def main():
    path, vin = sys.argv[1], float(sys.argv[2])
    c = ro.load(path)
    t = c["time"]
    vdd = 1.2
    t_rel = ro.first_edge(t, c["rstn"], vdd / 2, what="reset release")
    t_cd = ro.first_edge(t, c["caldone"], 0.5, after=t_rel, what="CAL_DONE")
    t_dv = ro.first_edge(t, c["dvalid"], 0.5, after=t_rel, what="DVALID")
    when = t_dv + (np.arange(16) + 0.5) * ro.T_CONV
    words = ro.word(c, when).astype(int)
    print(f"reset released at {t_rel * 1e6:.2f} us")
    print(f"CAL_DONE after {(t_cd - t_rel) / ro.T_CONV:.1f} conversion periods, DVALID after "
          f"{(t_dv - t_rel) / ro.T_CONV:.1f}")
    print(f"trim found: T = {ro.trim_code(c, when[-1], vdd)}")
    print(f"first words at vin = {vin} V: {' '.join(str(w) for w in words)}")
    print(f"mean of 16 = {words.mean():.3f}, ideal vin/LSB + 15.5 = {vin / 0.0625 + 15.5:.3f}")


if __name__ == "__main__":
    main()
