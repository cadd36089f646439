"""kT/C and amplifier noise: an estimate, from kT/C and from the RA's `.noise` at this corner.

Three sources, each a sequence a conversion, input-referred where it enters:

1. Sampling kT/C. Bottom-plate sampling: the top-plate switch opens first and freezes the charge on
   each top plate, q^2 = k T C_top with C_top = C_DAC + C_p. Referred to the input (q / C_DAC), both
   sides together:
       sigma_samp^2 = 2 k T C_top / C_DAC^2                     added to the input, white, not shaped
2. Loop-filter kT/C at the detach (P6 fall): the share switches open while Cr1 + Cr_k (3 C_LF) hang on
   the top plate; the charge splits with q^2 = k T C_top C_3 / (C_top + C_3), so each top plate keeps
       sigma_det^2 = 2 k T C_3 / (C_top (C_top + C_3))         (differential, V at the top plate)
   on the residue u that the RA stores: it comes back through the loop filter, a1 z^-1 + a2 z^-2.
3. The store (RA, its bias and the store switches): `.noise` of the RA storing into Cr1 and Cr2 gives
   the one-sided PSD S(f) of the stored differential voltage. Each conversion takes one sample of it,
   so the sequence has the aliased PSD
       S_d(f) = S(f) + P_above / (Fs/2),   0 <= f <= Fs/2,   P_above = integral of S over f > Fs/2
   (the RA's wideband thermal noise folds flat; its flicker noise stays where it is, in band).
   Cr1 and Cr_k store the same RA output: the part common to both is the PSD at the RA's outputs
   (min of the three spectra), the rest of each capacitor's spectrum is its own switch's.
   Stored noise n enters the input as (Cr1 n1[n-1] - Cr_k nk[n-2]) / C_DAC.
The stationary spectrum overstates a store that settles for 2 to 5.5 time constants, and the reset
(LFRST) noise left by an incomplete store is not counted: it is an estimate.
"""
import numpy as np

K_B = 1.380649e-23


def sampling_var(temp_c, c_dac, c_p):
    c_top = c_dac + c_p
    return 2.0 * K_B * (temp_c + 273.15) * c_top / c_dac ** 2


def detach_var(temp_c, c_dac, c_p, c_3):
    c_top = c_dac + c_p
    return 2.0 * K_B * (temp_c + 273.15) * c_3 / (c_top * (c_top + c_3))


def integrate(f, s, lo, hi):
    """Integral of a PSD given at frequencies f (log-log interpolated) from lo to hi."""
    grid = np.geomspace(max(lo, f[0]), min(hi, f[-1]), 4000)
    val = np.exp(np.interp(np.log(grid), np.log(f), np.log(np.maximum(s, 1e-300))))
    return float(np.trapezoid(val, grid))


def aliased_psd(f, s, fs, n):
    """S_d at the bins k fs / n, k = 0..n/2, of a PSD S(f) sampled once a conversion."""
    fk = np.arange(n // 2 + 1) * fs / n
    above = integrate(f, s, fs / 2, f[-1])
    inside = np.exp(np.interp(np.log(np.maximum(fk, f[0])), np.log(f), np.log(np.maximum(s, 1e-300))))
    return inside + above / (fs / 2)


def colored(psd_bins, draws, n, fs, rng):
    """Sequences (draws, n) whose one-sided PSD is psd_bins (at k fs / n): shaped white noise."""
    w = rng.standard_normal((draws, n))
    h = np.sqrt(psd_bins * fs / 2.0)            # unit-variance white noise has PSD 2 / fs
    return np.fft.irfft(np.fft.rfft(w, axis=-1) * h, n=n, axis=-1)


class StoreNoise:
    """The stored-voltage noise of the RA store, split into the part common to Cr1 and Cr_k and each
    capacitor's own. f: Hz; s_ra, s_1, s_k: one-sided PSDs (V^2/Hz) at the RA outputs, on Cr1, on Cr2."""

    def __init__(self, f, s_ra, s_1, s_k):
        self.f = np.asarray(f)
        common = np.minimum(np.minimum(s_ra, s_1), s_k)
        self.s_common = common
        self.s_1 = np.maximum(np.asarray(s_1) - common, 1e-300)
        self.s_k = np.maximum(np.asarray(s_k) - common, 1e-300)

    def draw(self, draws, n, fs, rng):
        """(common, own on Cr1, own on Cr_k) sequences, stored volts."""
        return tuple(colored(aliased_psd(self.f, s, fs, n), draws, n, fs, rng)
                     for s in (self.s_common, self.s_1, self.s_k))

    def inband_power(self, fs, band, f_lo, w1, wk):
        """In-band input power (V^2) of the stored noise entering as w1 n1[n-1] - wk nk[n-2]
        (w1 = Cr1 / C_DAC, wk = Cr_k / C_DAC), from f_lo to band."""
        f = np.linspace(f_lo, band, 2000)
        z1 = np.exp(-2j * np.pi * f / fs)
        h_common = np.abs(w1 * z1 - wk * z1 ** 2) ** 2

        def sd(s):
            above = integrate(self.f, s, fs / 2, self.f[-1])
            return np.exp(np.interp(np.log(f), np.log(self.f), np.log(s))) + above / (fs / 2)
        p = sd(self.s_common) * h_common + sd(self.s_1) * w1 ** 2 + sd(self.s_k) * wk ** 2
        return float(np.trapezoid(p, f))


def white_inband_power(var, fs, band, f_lo, gain2=1.0):
    """In-band power of a white sequence of variance var (PSD var / (fs/2)) through |H|^2 = gain2."""
    return var / (fs / 2.0) * (band - f_lo) * gain2
