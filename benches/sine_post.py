"""sine bench, after the run: harmonics 2 and 3 and the in-band SNDR of the words (design review F4, F7).

The deck writes nwords and ncycles (params.txt): the sine makes ncycles whole cycles in the nwords words
read after DVALID, one in the middle of each conversion, so every tone sits on a bin of the record.

The words are weighted by the periodic 4-term Blackman-Harris window (a0..a3 = 0.35875, 0.48829,
0.14128, 0.01168). With few cycles in the record the window's main lobe (+-3 bins) of DC, the
fundamental and harmonics 2 and 3 overlap, so their amplitudes are not read off single bins: they are
the weighted least-squares fit of DC and harmonics 1..3 to the words with the window as the weight,
which is the windowed FFT's bins 0 .. 3 ncycles + 3 with the window's known leakage between the tones
solved for (for coherent tones it gives each tone's amplitude exactly; the window keeps the large
shaped quantization noise far above the band out of the fit, -92 dB sidelobes).

In-band noise and distortion: the words less the fitted DC and fundamental, windowed, summed over the
FFT bins 1 .. 8 kHz (the window's power gain removed); SNDR = (A1^2 / 2) / that. An estimate: with a
few hundred words the band holds few bins. Printed: h2_dbc, h3_dbc, sndr_db, the fundamental in dBFS,
the number of words and the trim.

Floor of the harmonic figures: the shaped quantization noise near the harmonics enters the fit. For an
ideal second-order error-feedback loop (a numpy loop, 12 phases of the sine, SNDR about 83 dB) the
estimates of a harmonic that is not there read -73 to -77 dBc at 128 words and -76 to -86 dBc at 384
words (largest, median); a converter with more in-band noise has a floor higher by about as much.
A harmonic near -76 dBc needs some thousands of words to be told from that floor.
"""
import os

import numpy as np

import readout as ro

FS = 1.0 / ro.T_CONV                     # 512 kS/s
BAND = 8e3
BH4 = (0.35875, 0.48829, 0.14128, 0.01168)


def params(d):
    p = {}
    with open(os.path.join(d, "params.txt")) as f:
        for line in f:
            k, v = line.split("=")
            p[k.strip()] = float(v)
    return int(round(p["nwords"])), int(round(p["ncycles"]))


def window(n):
    x = 2 * np.pi * np.arange(n) / n     # periodic: exact for whole cycles
    return BH4[0] - BH4[1] * np.cos(x) + BH4[2] * np.cos(2 * x) - BH4[3] * np.cos(3 * x)


def analyse(w, ncyc):
    """Words w (centred on 15.5), ncyc cycles: amplitudes of harmonics 1..3 (LSB) and in-band SNDR."""
    n = w.size
    win = window(n)
    ph = 2 * np.pi * ncyc * np.arange(n) / n
    cols = [np.ones(n)]
    for h in (1, 2, 3):
        cols += [np.cos(h * ph), np.sin(h * ph)]
    a = np.array(cols).T
    sw = np.sqrt(win)
    coef, *_ = np.linalg.lstsq(a * sw[:, None], w * sw, rcond=None)
    amp = {h: float(np.hypot(coef[2 * h - 1], coef[2 * h])) for h in (1, 2, 3)}
    resid = w - a[:, :3] @ coef[:3]                        # less DC and the fundamental
    spec = np.abs(np.fft.rfft(resid * win)) ** 2
    top = int(np.floor(BAND / FS * n))                     # last in-band bin
    p_nd = 2.0 * spec[1:top + 1].sum() / (n * np.sum(win ** 2))
    return amp, p_nd, top


def run():
    d = ro.run_dir()
    vdd = ro.env_float("SIGNOFF_VDD")
    nwords, ncyc = params(d)
    c = ro.load(os.path.join(d, "wave.txt"))
    t = c["time"]
    t_rel = ro.first_edge(t, c["rstn"], vdd / 2, what="reset release")
    t_dv = ro.first_edge(t, c["dvalid"], 0.5, after=t_rel, what="DVALID rise")
    when = t_dv + (np.arange(nwords) + 0.5) * ro.T_CONV
    w = ro.word(c, when) - 15.5
    amp, p_nd, top = analyse(w, ncyc)
    if amp[1] <= 0:
        raise ro.BenchError("no fundamental in the words")
    ro.emit("fund_dbfs", 20 * np.log10(amp[1] / 16.0))
    ro.emit("h2_dbc", 20 * np.log10(max(amp[2], 1e-12) / amp[1]))
    ro.emit("h3_dbc", 20 * np.log10(max(amp[3], 1e-12) / amp[1]))
    ro.emit("sndr_db", 10 * np.log10((amp[1] ** 2 / 2) / p_nd))
    ro.emit("band_bins", top)
    ro.emit("words", nwords)
    ro.emit("fin_hz", ncyc * FS / nwords)
    ro.emit("trim", ro.trim_code(c, when[-1], vdd))
    ro.emit("cal_fail", float(ro.at(t, c["calfail"], when[-1])[0] > 0.5))


if __name__ == "__main__":
    ro.main(run)
