"""cal bench, after the run: calibration time, trim and the trimmed loop gain from node voltages.

Conversions are counted as stores (one P7 store a conversion, in every mode) from reset release to the
rise of DVALID. In probe mode each conversion k stores s_k (the top-plate difference at the end of its
store) and conversion k + 1 shares it back with three units switched the other way, leaving
v_{k+1} = 3 g s_k - 3 s_unit,k + c at the top plates before its decision (P3 fall). Over the +s / -s pairs
the slope of v_{k+1} against s_k is 3 (g - 1) (constant offsets fall out), and with s_unit = (s+ - s-)/2
the unit step gives G0 = C_S / C_LF = (VREFP - VCM) / (2 s_unit).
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
    t_dv = ro.first_edge(t, c["dvalid"], 0.5, after=t_rel, what="DVALID rise")
    t_cd = ro.first_edge(t, c["caldone"], 0.5, after=t_rel, what="CAL_DONE rise")
    st = ro.stores(c, vdd)
    n_conv = sum(1 for s, _ in st if t_rel < s < t_dv)
    ro.emit("cal_conversions", n_conv)
    ro.emit("caldone_conversions", sum(1 for s, _ in st if t_rel < s < t_cd))
    # probe conversions: the stores after CAL_DONE, each read 10 ns before its end, and the next
    # conversion's top plates 10 ns before its decision at P3 fall (3.5 phases after its start)
    probe = [(s, e) for s, e in st if s > t_cd]
    if len(probe) < 3:
        raise ro.BenchError(f"only {len(probe)} probe stores after CAL_DONE")
    s_k = ro.at(t, top, [e - 10e-9 for _, e in probe[:-1]])
    v_next = ro.at(t, top, [e + 3.5 * ro.T_CLK - 10e-9 for _, e in probe[:-1]])
    pos, neg = s_k > 0, s_k < 0
    if not pos.any() or not neg.any():
        raise ro.BenchError("the probe stores do not alternate in sign")
    slope = np.polyfit(s_k, v_next, 1)[0]
    g = 1.0 + slope / 3.0
    s_unit = (s_k[pos].mean() - s_k[neg].mean()) / 2.0
    ro.emit_gain(g, s_unit, vref)
    ro.emit("probe_pairs", len(s_k))
    ro.emit("trim", ro.trim_code(c, t[-1], vdd))
    ro.emit("cal_fail", float(ro.at(t, c["calfail"], t[-1])[0] > 0.5))


if __name__ == "__main__":
    ro.main(run)
