"""CDAC mismatch distortion of nova-hush: the first part of the behavioural model, and the unit-capacitor sizing.

The loop (nova-hush architecture, section "Loop"), in input-referred volts, with an ideal loop gain g = 1:

    x_eff[n] = x[n] + 2 e[n-1] - e[n-2]          the loop filter adds the last two residues
    w[n]     = SAR(x_eff[n]) over the drawn DAC   one decision a group, MSB first, then the half-LSB unit
    e[n]     = x_eff[n] - D(w[n])                 the residue the next conversions take back

The word stands for the ideal level (w - 15.5) LSB while the loop holds the mean of the drawn level D(w) on
the input, so the output carries

    y[n] = x[n] - (1 - z^-1)^2 e[n] + (ideal(w[n]) - D(w[n]))

and the last term, the DAC's error at the word it chose, is not shaped. Its harmonics 2 to 8 of a -2 dBFS
tone, against the tone, are the "mismatch distortion in band" of the specification.

The drawn DAC: per side, 16 unit capacitors, each its own draw with sigma(dC/C) = 1 % / sqrt(area in um2)
(the kit's cap_cmim mismatch); groups of 8, 4, 2, 1 units and the half-LSB unit. In LSB, with a_sk the
number of units of group k on side s counted against that side's own mean unit (C_sk / (C_DAC,s / 16)):

    D(w) = sum_k (2 d_k - 1) (a_Pk + a_Nk) / 2  +  (d_5 ? + a_P4 / 2 : - a_N4 / 2)

(group k on both sides: one unit a side is one LSB; the half-LSB unit sits on one side).

Run: python3 model/cdac_mismatch.py [--cu 1.0,1.2,...] [--draws 1000] [--words 16384] [--seeds a,b,c]
It prints, for each unit capacitor and each set of 1000 seeded draws, the distortion at the 3-sigma draw
(the 0.135 % of draws that are worst, i.e. the 99.865 % quantile of the dBc figures) and its median, and
the smallest Cu on the grid whose 3-sigma draw is at or below -76 dBc in every set. One set's 0.135 %
quantile is about the second-worst of 1000 draws and moves by about 0.9 dB from set to set (three sets
at 1.2 pF: -76.7, -75.8, -76.0 dBc), so the sizing asks it of three sets, not of one lucky one.
"""
import argparse

import numpy as np

FS = 512e3                 # conversion rate, Hz
VREF = 1.0                 # V: differential full scale +-VREF
LSB = 2 * VREF / 32        # V
CMIM_DENSITY = 1.5e-15     # F/um2, cap_cmim at the typical cap corner
CMIM_SIGMA_UM = 0.01       # sigma(dC/C) * sqrt(area in um2)
UNITS = {3: 8, 2: 4, 1: 2, 0: 1, 4: 1}   # group -> units; group 4 is the half-LSB unit
LIMIT_DBC = -76.0          # the specification: mismatch distortion below -76 dBc in band
Q3SIGMA = 1.0 - 0.00135    # the 3-sigma draw: 0.135 % of draws are worse


def unit_sigma(cu):
    """sigma(dC/C) of one drawn unit of capacitance cu (its area at the typical cap corner)."""
    return CMIM_SIGMA_UM / np.sqrt(cu / CMIM_DENSITY)


def draw_units(cu, draws, seed):
    """Every unit drawn, summed per group and side, in units of the nominal Cu: shape (draws, side, group)."""
    sigma = unit_sigma(cu)
    rng = np.random.default_rng(seed)
    a = np.zeros((draws, 2, 5))
    for k, n in UNITS.items():
        a[:, :, k] = (1.0 + sigma * rng.standard_normal((draws, 2, n))).sum(axis=2)
    return a


def draw_groups(cu, draws, seed):
    """Units per group and side, each side counted against its own mean unit: shape (draws, side, group)."""
    a = draw_units(cu, draws, seed)
    return a * (16.0 / a.sum(axis=2, keepdims=True))


LF_UNITS = (4, 2, 2)       # Cr1, Cr2, Cr3: units of Cu a side (C_LF = 2 Cu)


def draw_lf(cu, draws, seed):
    """The loop-filter capacitors' units, drawn like the DAC's (a stream of their own, so the DAC's draws
    stay those of the sizing run): (draws, side, capacitor) in units of the nominal Cu."""
    sigma = unit_sigma(cu)
    rng = np.random.default_rng([seed, 1])
    r = np.zeros((draws, 2, 3))
    for j, n in enumerate(LF_UNITS):
        r[:, :, j] = (1.0 + sigma * rng.standard_normal((draws, 2, n))).sum(axis=2)
    return r


def dac_weights(a, vref=VREF):
    """(both, half_up, half_dn) in volts, input-referred: group k on both sides, the half-LSB unit on
    one side (P up, N down). a: draw_groups' units."""
    lsb = 2 * vref / 32
    return (a[:, 0, :4] + a[:, 1, :4]) / 2.0 * lsb, a[:, 0, 4] / 2.0 * lsb, a[:, 1, 4] / 2.0 * lsb


def blackman_harris4(n):
    k = np.arange(n)
    a = (0.35875, 0.48829, 0.14128, 0.01168)
    return (a[0] - a[1] * np.cos(2 * np.pi * k / n) + a[2] * np.cos(4 * np.pi * k / n)
            - a[3] * np.cos(6 * np.pi * k / n))


def run_loop(x, a):
    """The second-order error-feedback loop over the drawn DACs: words w (draws, N) and the DAC error
    ideal(w) - D(w) in volts."""
    draws, n = a.shape[0], x.size
    both = (a[:, 0, :4] + a[:, 1, :4]) / 2.0 * LSB        # group k on both sides, V
    half_up, half_dn = a[:, 0, 4] / 2.0 * LSB, a[:, 1, 4] / 2.0 * LSB
    w = np.zeros((draws, n), dtype=np.int64)
    err = np.zeros((draws, n))
    e1 = np.zeros(draws)
    e2 = np.zeros(draws)
    for i in range(n):
        xe = x[i] + 2.0 * e1 - e2
        dac = np.zeros(draws)
        word = np.zeros(draws, dtype=np.int64)
        for k in (3, 2, 1, 0):
            d = xe > dac
            dac += np.where(d, both[:, k], -both[:, k])
            word = 2 * word + d
        d = xe > dac
        dac += np.where(d, half_up, -half_dn)
        word = 2 * word + d
        e2, e1 = e1, xe - dac
        w[:, i] = word
        err[:, i] = (word - 15.5) * LSB - dac
    return w, err


def harmonics_dbc(err, tone_amp, bin_in, n):
    """Power of harmonics 2..8 of err (Blackman-Harris, +-4 bins each) against a tone of amplitude tone_amp."""
    win = blackman_harris4(n)
    spec = np.abs(np.fft.rfft(err * win, axis=-1)) ** 2
    ref = np.abs(np.fft.rfft(tone_amp * np.sin(2 * np.pi * bin_in * np.arange(n) / n) * win)) ** 2
    tone = ref[bin_in - 4:bin_in + 5].sum()
    p = np.zeros(err.shape[0])
    for h in range(2, 9):
        b = (h * bin_in) % n
        b = min(b, n - b)
        p += spec[:, max(b - 4, 1):b + 5].sum(axis=-1)
    return 10 * np.log10(p / tone)


def size(cus, draws, words, seeds, fin):
    n = words
    bin_in = int(round(fin * n / FS))
    if bin_in % 2 == 0:
        bin_in += 1                      # odd bin: coherent, every word a different phase
    amp = VREF * 10 ** (-2 / 20)         # -2 dBFS
    x = amp * np.sin(2 * np.pi * bin_in * np.arange(n) / n)
    rows = []
    for cu in cus:
        for seed in seeds:
            a = draw_groups(cu, draws, seed)
            _, err = run_loop(x, a)
            dbc = harmonics_dbc(err, amp, bin_in, n)
            rows.append((cu, seed, np.quantile(dbc, Q3SIGMA), np.median(dbc)))
    return bin_in * FS / n, rows


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--cu", default="1.0,1.1,1.2,1.3,1.4,1.5", help="unit capacitors, pF")
    ap.add_argument("--draws", type=int, default=1000)
    ap.add_argument("--words", type=int, default=16384)
    ap.add_argument("--seeds", default="20261220,7,11", help="one set of draws a seed")
    ap.add_argument("--fin", type=float, default=1e3)
    o = ap.parse_args()
    cus = [float(c) * 1e-12 for c in o.cu.split(",")]
    seeds = [int(v) for v in o.seeds.split(",")]
    f, rows = size(cus, o.draws, o.words, seeds, o.fin)
    print(f"tone = {f:.2f} Hz, -2 dBFS; {o.words} words; {o.draws} seeded draws a set; "
          f"harmonics 2..8, 4-term Blackman-Harris, +-4 bins")
    best = None
    for cu in cus:
        worst = -np.inf
        for c, seed, q, med in rows:
            if c == cu:
                print(f"cu_pf = {cu * 1e12:.2f}  seed = {seed}  hd2_8_3sigma_dbc = {q:.2f}  "
                      f"hd2_8_median_dbc = {med:.2f}")
                worst = max(worst, q)
        ok = worst <= LIMIT_DBC
        print(f"cu_pf = {cu * 1e12:.2f}  worst_3sigma_dbc = {worst:.2f}  {'meets' if ok else 'misses'} "
              f"{LIMIT_DBC:.0f} dBc")
        if ok and best is None:
            best = cu
    print(f"smallest_cu_pf = {best * 1e12:.2f}" if best else "smallest_cu_pf = none on this grid")

if __name__ == "__main__":
    main()
