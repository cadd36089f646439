"""Charge-sharing loss and its regeneration: the loop filter of nova-hush (architecture, section "Loop").

At P1 the top plates (C_DAC and the parasitic C_p) take Cr1, which holds G u[n-1], and the Cr_k that holds
G u[n-2], crossed. Charge is conserved on the node, so after sharing

    v[n] = (C_DAC / C_S) (vin[n] - DAC) + (G / C_S) (Cr1 u[n-1] - Cr_k u[n-2]),
    C_S  = C_DAC + Cr1 + Cr_k + C_p,

with u the top-plate residue at the end of a conversion and G the residue amplifier's stored gain.
Referred to the input (divided by C_DAC / C_S), residues e = u C_S / C_DAC enter with the coefficients

    a1 = G Cr1 / C_S,    a2 = - G Cr_k / C_S,

which are (+2 g, -g) with g = G C_LF / C_S = G / G0 when Cr1 = 2 C_LF and Cr_k = C_LF, and
G0 = C_S / C_LF = 11 + 8 C_p / C_DAC at C_LF = C_DAC / 8.

C_p is measured, never read from the capacitor list: one unit Cu switched by v_step on one side moves the
differential top plate by s = Cu v_step / C_S, so C_S = Cu v_step / s (the cal bench's G0 = (VREFP - VCM) / 2 s
is the same relation at Cu = C_LF / 2, v_step = VREFP - VCM).
"""


def c_s(c_dac, cr1, cr_k, c_p):
    """Total capacitance on one top plate while the loop filter is shared."""
    return c_dac + cr1 + cr_k + c_p


def g0(c_dac, c_lf, c_p):
    """The nominal gain that regenerates the shared charge exactly: C_S / C_LF."""
    return c_s(c_dac, 2 * c_lf, c_lf, c_p) / c_lf


def coefficients(gain, c_dac, cr1, cr_k, c_p):
    """Loop-filter coefficients (a1, a2) on the input-referred residues e[n-1], e[n-2]."""
    cs = c_s(c_dac, cr1, cr_k, c_p)
    return gain * cr1 / cs, -gain * cr_k / cs


def c_s_from_step(c_unit, v_step, s_step):
    """C_S from a measured top-plate step s_step (V, differential) of one unit c_unit switched by v_step."""
    return c_unit * v_step / s_step


def c_p_from_step(c_unit, v_step, s_step, c_dac, cr1, cr_k):
    """The top plate's parasitic capacitance from the same measured step."""
    return c_s_from_step(c_unit, v_step, s_step) - (c_dac + cr1 + cr_k)


def filtered_input(x, e1, e2, a1, a2):
    """What the SAR search sees, referred to the input: x + a1 e[n-1] + a2 e[n-2]."""
    return x + a1 * e1 + a2 * e2
