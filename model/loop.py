"""The nova-hush loop with every mechanism of the model, vectorised over CDAC draws.

Input-referred volts (architecture, section "Loop"). At conversion n, with p = n mod 2 the ping-pong
capacitor that holds the store of conversion n - 2 (crossed):

    x_in[n]  = x[n] + k2 x[n]^2 + n_samp[n]                          even-order term (F7, default off), sampling kT/C
    C_S[n]   = C_DAC + Cr1 + Cr_p + C_p                              charge_sharing.c_s
    x_eff[n] = x_in[n] + ((Cr1 + C_o1) V1 - (Cr_p + C_ok) V_p) / C_DAC   the shared loop filter
    w[n], D  = SAR(x_eff[n] + V_c C_S / C_DAC) over the drawn DAC   quantizer.sar, comparator offset V_c
    u[n]     = (C_DAC / C_S)(x_eff[n] - D) + n_det[n]                top-plate residue, detach kT/C
    V1 <- f1(u[n]) + n_store[n] + n_1[n]                             residue_amp: gain, compression, clip, offset
    V_p <- fk(u[n]) + n_store[n] + n_p[n]                            the freed ping-pong capacitor: its own store gain

Cr1 and Cr_k store the same RA output through switches of equal W/C, but not exactly the same
gain (G2/G1 from the bench's store runs). With f(u) = G u and nominal capacitors this is x_eff = x + a1 e[n-1] + a2 e[n-2], e = x_eff - D, with
(a1, a2) = charge_sharing.coefficients(G, C_DAC, Cr1, Cr_k, C_p) = (2 g, -g), g = G / G0: the NTF
1 - g (2 z^-1 - z^-2). The words stand for (w - 15.5) LSB; the DAC's error at the chosen word,
(w - 15.5) LSB - D, is not shaped (cdac_mismatch).
C_o1, C_ok: the outer plates' own capacitance (charge_sharing.coefficients): charged to the stored voltage
with their capacitor and shared with it, so each share term is (Cr + C_o); they are already part of C_p
(measured from the step), so C_S does not change. Default 0: the share of Cr alone.
"""
from dataclasses import dataclass

import numpy as np

from . import charge_sharing as cs_mod
from . import noise as nz
from .quantizer import level, sar
from .spectrum import FS


@dataclass
class Caps:
    """Differential-mode capacitances (mean of the P and N sides), F; arrays over draws."""
    c_dac: np.ndarray
    cr1: np.ndarray
    crk: np.ndarray          # (draws, 2): Cr2 (even conversions' stores), Cr3 (odd)
    c_p: float
    c_o1: float = 0.0        # Cr1's outer plate's own capacitance (measured; part of c_p)
    c_ok: float = 0.0        # Cr2's and Cr3's

    @classmethod
    def nominal(cls, cu, c_p, draws=1, c_o1=0.0, c_ok=0.0):
        one = np.ones(draws)
        return cls(16 * cu * one, 4 * cu * one, 2 * cu * np.ones((draws, 2)), c_p, c_o1, c_ok)

    @classmethod
    def drawn(cls, cu, c_p, dac_units, lf_units, c_o1=0.0, c_ok=0.0):
        """From cdac_mismatch.draw_units / draw_lf (units of the nominal Cu, shape (draws, side, .))."""
        c_dac = cu * dac_units.sum(axis=2).mean(axis=1)
        lf = cu * lf_units.mean(axis=1)
        return cls(c_dac, lf[:, 0], lf[:, 1:3], c_p, c_o1, c_ok)


@dataclass
class Noise:
    """Noise sources of model/noise.py: variances (V^2) and the store's spectra; temperature for the record."""
    samp_var: float = 0.0
    det_var: float = 0.0
    store: object = None


def even_order_k2(hd2_dbc, amp):
    """k2 of x + k2 x^2 that gives a second harmonic hd2_dbc (dBc) at a tone of amplitude amp."""
    return 0.0 if hd2_dbc is None else 2.0 * 10 ** (hd2_dbc / 20.0) / amp


def run(x, weights, caps, ra, vref, v_os_comp=0.0, noise=None, seed=0, hd2_dbc=None, amp=None, ra_k=None):
    """Words (draws, N) and the DAC's error at each chosen word (V). weights: (both, half_up, half_dn)
    as quantizer.sar takes them; ra: residue_amp.ResidueAmp; v_os_comp: comparator offset at the top
    plates, V; noise: Noise or None; hd2_dbc: the transistor converter's even-order term (default off);
    ra_k: the store on Cr2 / Cr3 when it differs from Cr1's (default: the same)."""
    return run_from(x, weights, caps, ra, vref, v_os_comp, noise, seed, hd2_dbc, amp, ra_k)


def run_from(x, weights, caps, ra, vref, v_os_comp=0.0, noise=None, seed=0, hd2_dbc=None, amp=None,
             ra_k=None, v1=0.0, vk=(0.0, 0.0), parity=0):
    """run() from a given loop-filter state, as a converter bench starts its words:

        v1      the stored voltage on Cr1 before the first conversion (model sign: f(u))
        vk      the stored voltages on Cr2 and Cr3 (vk[0] is shared crossed by even conversions)
        parity  0: the first conversion shares Cr2; 1: it shares Cr3

    x may be (N,) (one input for every draw) or (N, draws) (an input a draw). After a start-up
    calibration (TEST 00) the first normal conversion (11, odd) finds Cr1 and Cr2 holding the last
    calibration store of +s in model sign (pass B's -s at the top plates) and Cr3 reset: v1 =
    f(s), vk = (f_k(s), 0), parity 1. With TEST 01 everything starts reset, parity 0."""
    ra_k = ra if ra_k is None else ra_k
    both, h_up, h_dn = weights
    draws, n = both.shape[0], x.shape[0]
    x_in = x + even_order_k2(hd2_dbc, amp) * x ** 2
    rng = np.random.default_rng(seed)
    zeros = np.zeros((draws, n))
    if noise is not None:
        n_samp = np.sqrt(noise.samp_var) * rng.standard_normal((draws, n))
        n_det = np.sqrt(noise.det_var) * rng.standard_normal((draws, n))
        if noise.store is not None:
            n_com, n_1, n_k = noise.store.draw(draws, n, FS, rng)
        else:
            n_com = n_1 = n_k = zeros
    else:
        n_samp = n_det = n_com = n_1 = n_k = zeros
    c_s = [cs_mod.c_s(caps.c_dac, caps.cr1, caps.crk[:, p], caps.c_p) for p in (0, 1)]
    k_os = [v_os_comp * c_s[p] / caps.c_dac for p in (0, 1)]
    k_top = [caps.c_dac / c_s[p] for p in (0, 1)]
    v1 = np.zeros(draws) + v1
    vk = np.zeros((draws, 2)) + np.asarray(vk, dtype=float)
    words = np.zeros((draws, n), dtype=np.int64)
    err = np.zeros((draws, n))
    for i in range(n):
        p = (i + parity) & 1
        xe = x_in[i] + n_samp[:, i] + ((caps.cr1 + caps.c_o1) * v1
                                       - (caps.crk[:, p] + caps.c_ok) * vk[:, p]) / caps.c_dac
        w, d = sar(xe, both, h_up, h_dn, k_os[p])
        u = k_top[p] * (xe - d) + n_det[:, i]
        v1 = ra.store(u) + n_com[:, i] + n_1[:, i]
        vk[:, p] = ra_k.store(u) + n_com[:, i] + n_k[:, i]
        words[:, i] = w
        err[:, i] = level(w, vref) - d
    return words, err
