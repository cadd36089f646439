"""dc bench, after the run: the mean of 16 words after calibration against the ideal 5-bit transfer.

Words are read in the middle of each conversion after DVALID rises (DOUT changes at a conversion's
start); the first 16 valid words are averaged (DVALID rises two conversions after CAL_DONE, when the loop
filter holds no calibration charge; dropping more words does not tighten the mean: for the loop's
error feedback the mean of N words differs from the input by a telescoping sum of at most two
quantization errors at each end, over N). The ideal mean word is vin/LSB + 15.5.

Beside the row's figure it prints the loop gain that the normal conversions' residues see at the trim
the calibration found (fit_gain_err_pct: the straight line through residues spread over +-s, from the
top-plate node voltages, as the untrimmed bench reads it), for comparison with the calibration's aim, the
chord at +-s (cal.gain_err_pct).
"""
import os

import numpy as np

import readout as ro


def run():
    d = ro.run_dir()
    vdd, vref, vin = ro.env_float("SIGNOFF_VDD"), ro.env_float("SIGNOFF_VREF"), ro.env_float("SIGNOFF_VIN")
    c = ro.load(os.path.join(d, "wave.txt"))
    t = c["time"]
    t_rel = ro.first_edge(t, c["rstn"], vdd / 2, what="reset release")
    t_dv = ro.first_edge(t, c["dvalid"], 0.5, after=t_rel, what="DVALID rise")
    when = t_dv + (np.arange(16) + 0.5) * ro.T_CONV
    w = ro.word(c, when)
    lsb = ro.LSB_FRACTION * vref
    ideal = vin / lsb + 15.5
    ro.emit("err_lsb", w.mean() - ideal)
    ro.emit("mean_word", w.mean())
    ro.emit("ideal_word", ideal)
    ro.emit("word_min", w.min())
    ro.emit("word_max", w.max())
    ro.emit("trim", ro.trim_code(c, when[-1], vdd))
    ro.emit("cal_fail", float(ro.at(t, c["calfail"], when[-1])[0] > 0.5))
    st = [(s, e) for s, e in ro.stores(c, vdd) if s > t_dv - 0.5 * ro.T_CONV]
    g, points = ro.fitted_loop_gain(c, st)
    ro.emit("fit_gain_err_pct", 100.0 * (g - 1.0))
    ro.emit("fit_points", points)


if __name__ == "__main__":
    ro.main(run)
