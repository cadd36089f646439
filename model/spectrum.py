"""The measurement: a coherent sine, a 4-term Blackman-Harris window and the in-band SNDR of the words.

    x[n]   = A sin(2 pi k_in n / N),   A = vref 10^(-2/20) (-2 dBFS of the +-vref differential full scale),
             k_in odd and near fin N / Fs (coherent: every word a different phase)
    Y[k]   = sum_n w[n] (y[n] - mean y) e^(-j 2 pi k n / N),  w the 4-term Blackman-Harris window
    P_tone = sum |Y[k]|^2 over k_in - 4 .. k_in + 4
    P_nd   = sum |Y[k]|^2 over 5 .. k_band, less the tone's bins    (k_band = 8 kHz N / Fs)
    SNDR   = 10 log10(P_tone / P_nd)

The first five bins (DC and its window leakage, +-4 bins as the tone's) are not counted: an offset is
not noise. Both sums are over the same windowed spectrum, so the window's noise bandwidth cancels.
Harmonics 2..8 fold about Fs/2 and are counted +-4 bins each (harmonics_dbc).
"""
import numpy as np

FS = 512e3            # conversion rate, Hz
BAND = 8e3            # signal band, Hz
HALF_WIDTH = 4        # bins each side of a tone (the window's main lobe)
DC_BINS = 5           # bins 0..4: DC and its leakage


def blackman_harris4(n):
    k = np.arange(n)
    a = (0.35875, 0.48829, 0.14128, 0.01168)
    return (a[0] - a[1] * np.cos(2 * np.pi * k / n) + a[2] * np.cos(4 * np.pi * k / n)
            - a[3] * np.cos(6 * np.pi * k / n))


def tone_bin(n, fin, fs=FS):
    """The odd bin nearest fin: coherent, every word a different phase."""
    b = int(round(fin * n / fs))
    return b + 1 if b % 2 == 0 else b


def sine(n, bin_in, amp):
    return amp * np.sin(2 * np.pi * bin_in * np.arange(n) / n)


def power_spectrum(y):
    """|Y[k]|^2 of the windowed, mean-removed rows of y (any leading shape), k = 0 .. N/2."""
    n = y.shape[-1]
    y = y - y.mean(axis=-1, keepdims=True)
    return np.abs(np.fft.rfft(y * blackman_harris4(n), axis=-1)) ** 2


def band_bins(n, fs=FS, band=BAND):
    return int(np.floor(band * n / fs))


def sndr_db(y, bin_in, fs=FS, band=BAND):
    """In-band SNDR (dB) of each row of y."""
    p = power_spectrum(y)
    n = y.shape[-1]
    kb = band_bins(n, fs, band)
    tone = p[..., bin_in - HALF_WIDTH:bin_in + HALF_WIDTH + 1].sum(axis=-1)
    inband = p[..., DC_BINS:kb + 1].sum(axis=-1) - tone
    return 10 * np.log10(tone / inband)


def inband_dbc(y, bin_in, tone_power, fs=FS, band=BAND):
    """In-band power of y (everything, no tone removed) against a tone power measured the same way."""
    p = power_spectrum(y)
    kb = band_bins(y.shape[-1], fs, band)
    return 10 * np.log10(p[..., DC_BINS:kb + 1].sum(axis=-1) / tone_power)


def tone_power(amp, n, bin_in):
    """The windowed power a sine of amplitude amp puts in its +-4 bins."""
    p = power_spectrum(sine(n, bin_in, amp)[None, :])[0]
    return p[bin_in - HALF_WIDTH:bin_in + HALF_WIDTH + 1].sum()


def harmonics_dbc(err, amp, bin_in, orders=range(2, 9)):
    """Power of harmonics 2..8 of err (+-4 bins each, folded about Fs/2) against a tone of amplitude amp."""
    n = err.shape[-1]
    p = power_spectrum(err)
    tot = np.zeros(err.shape[:-1])
    for h in orders:
        b = (h * bin_in) % n
        b = min(b, n - b)
        tot = tot + p[..., max(b - HALF_WIDTH, 1):b + HALF_WIDTH + 1].sum(axis=-1)
    return 10 * np.log10(tot / tone_power(amp, n, bin_in))
