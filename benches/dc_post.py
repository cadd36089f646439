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

That single slope assumes one gain for both loop-filter terms, and with Cr1 and Cr_k apart it lies
anywhere between (2 g1 + g2)/3 and 2 g1 - g2, as the residues of the run happen to go together. So the
bench also reads the two terms apart from the loop-filter plates (readout.fitted_store_gains): the
stored gains of Cr1 (store_g1) and of Cr2/Cr3 (store_gk) over the residues as they come, their ratio,
G0 from the share (share_g0), the two coefficients (fit_g1_err_pct, fit_g2_err_pct) and the loop's gain
at DC (loop_dc_err_pct = 2 g1 - g2 - 1, the NTF's value at DC with its sign turned): the figure that
sets the unshaped quantization noise in the band, to be compared with the calibration's aim, which
reads (2 g1 + g2)/3 - 1 at +-s. A two-coefficient fit of v1 straight on u[n] and u[n-1] was tried first
and moved by about 1 % with the residues (compression folds into the two terms unevenly over 14 points).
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
    f = ro.fitted_store_gains(c, st)
    ro.emit("store_g1", f["G1"])
    ro.emit("store_gk", f["Gk"])
    ro.emit("store_gk_over_g1", f["Gk"] / f["G1"])
    ro.emit("share_g0", f["G0"])
    ro.emit("fit_g1_err_pct", 100.0 * (f["g1"] - 1.0))
    ro.emit("fit_g2_err_pct", 100.0 * (f["g2"] - 1.0))
    ro.emit("loop_dc_err_pct", 100.0 * (f["g_dc"] - 1.0))


if __name__ == "__main__":
    ro.main(run)
