"""untrimmed bench, after the run: g = G/G0 at trim code 16 from the top-plate node voltages.

u[n] is the top-plate difference at the end of conversion n's store (what the residue amplifier sees);
v1[n] the difference after conversion n's share, 10 ns before its first decision (P1 fall). With a DC
input v1[n] = -k vin + g (2 u[n-1] - u[n-2]) + c, so the slope of v1 on x = 2 u[n-1] - u[n-2] is g.
The final half-LSB step at P6 rise (one unit on one side) is s_unit, and G0 = (VREFP - VCM) / (2 s_unit).
"""
import os

import numpy as np

import readout as ro


def run():
    d = ro.run_dir()
    vdd, vref = ro.env_float("SIGNOFF_VDD"), ro.env_float("SIGNOFF_VREF")
    c = ro.load(os.path.join(d, "wave.txt"))
    t = c["time"]
    top = c["vtp"] - c["vtn"]
    t_rel = ro.first_edge(t, c["rstn"], vdd / 2, what="reset release")
    st = [(s, e) for s, e in ro.stores(c, vdd) if s > t_rel]
    if len(st) < 12:
        raise ro.BenchError(f"only {len(st)} conversions after reset release")
    st = st[1:]                                   # the first conversion shares reset capacitors
    g, points = ro.fitted_loop_gain(c, st)
    p6 = np.array([s for s, _ in st]) - ro.T_CLK   # P6 rise: one phase before the store
    step = ro.at(t, top, p6 + 0.5 * ro.T_CLK - 10e-9) - ro.at(t, top, p6 - 10e-9)
    s_unit = np.mean(np.abs(step))
    ro.emit_gain(g, s_unit, vref)
    ro.emit("points", points)
    ro.emit("trim", ro.trim_code(c, t[-1], vdd))


if __name__ == "__main__":
    ro.main(run)
