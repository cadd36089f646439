"""Quantization: the SAR search over the drawn DAC, and the comparator's offset (input-referred).

The word w = 0..31 stands for the level (w - 15.5) LSB, LSB = 2 vref / 32. The search, MSB first, one
decision a group (8, 4, 2, 1 units a side, then the half-LSB unit on one side):

    dac_0 = 0
    d_k   = [x_eff + v_os > dac_k]                 k = 1..5, v_os the comparator's offset at the input
    dac_k+1 = dac_k + (2 d_k - 1) b_k              b_k the group's drawn weight, LSB x (8, 4, 2, 1)
    last:   dac = dac_4 + (d_5 ? +h_up : -h_dn)    the half-LSB unit, on the P side up, on the N side down

    w = sum_k d_k 2^(5-k),    the DAC then holds D(w) = dac, ideally (w - 15.5) LSB

The residue x_eff - D(w) is what the loop filter carries on. The comparator compares the top plates,
which hold (C_DAC / C_S)(x_eff - dac): an offset V_c there is V_c C_S / C_DAC at the input.
"""
import numpy as np

LEVELS = 32
MID = 15.5


def lsb(vref):
    return 2.0 * vref / LEVELS


def level(word, vref):
    """The ideal level of a word, V."""
    return (word - MID) * lsb(vref)


def ideal_weights(vref, draws=1):
    """Weights of an ideal DAC in the layout of cdac_mismatch.draw_groups' volts: (both, half_up, half_dn)."""
    l = lsb(vref)
    both = np.tile(np.array([1.0, 2.0, 4.0, 8.0]) * l, (draws, 1))
    half = np.full(draws, 0.5 * l)
    return both, half, half.copy()


def sar(x_eff, both, half_up, half_dn, v_os=0.0):
    """One conversion for every draw: the word and the DAC level it leaves (V, input-referred).

    both: (draws, 4) weights of groups 0..3 (1, 2, 4, 8 units, both sides), half_up / half_dn: (draws,)."""
    x = x_eff + v_os
    dac = np.zeros_like(x_eff)
    word = np.zeros(x_eff.shape, dtype=np.int64)
    for k in (3, 2, 1, 0):
        d = x > dac
        dac = dac + np.where(d, both[:, k], -both[:, k])
        word = 2 * word + d
    d = x > dac
    dac = dac + np.where(d, half_up, -half_dn)
    return 2 * word + d, dac
