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

The outer plates' own capacitance C_o. Each loop-filter capacitor Cr sits between an outer plate P (the
one its switches reach: OUTP in the store, VTP or VTN in the share, J in the reset) and the joined node J
of its pair (the inner plates of the P and the N capacitor, design review R7). The outer plate also has
capacitance of its own, C_o, to nodes that hold still (the substrate under the MIM plate, the off
switches' junctions and overlaps to their gates and far terminals). Charge on one outer plate P, with
voltages against ground:

    Q_P = Cr (V_P - V_J) + C_o V_P.

  Reset (LR): P, N and J all at VCMT. Store (STO): P and N follow OUTP and OUTN, J floats; J's charge,
  Cr (V_J - V_P) + Cr (V_J - V_N) + C_J V_J, is conserved, so V_J moves only with (V_P + V_N) / 2, the
  common mode: J carries no differential charge, ever (no switch gives it one, and the pair is
  symmetric). At the end of the store the outer plates hold the differential voltage G u, and the
  differential part of Q_P - Q_N is (Cr + C_o) G u: C_o was charged to the stored voltage as much as
  Cr. Hold: both switches off, Q_P conserved. Share (SH1, or SH2X / SH3X crossed): P joins a top
  plate, whose differential charge balance then holds Q_P with it. For differential voltages J is a
  fixed node, so Cr and C_o both load the top plate, and after the share

    C_S v[n] = C_DAC (...) + G ((Cr1 + C_o1) u[n-1] - (Cr_k + C_ok) u[n-2]),
    C_S = C_DAC + Cr1 + Cr_k + C_p,   C_p containing C_o1 + C_ok,

so the share terms are G (Cr + C_o) / C_S, while C_S is unchanged: the measured step s already sees
C_o, as it sees every capacitance on the top plate. With C_o = 0 (the default) this is the model above.
C_o is measured on its own (benches/coef.sp: one outer plate ramped with J held gives Cr + C_o, with
J ramped alike gives C_o), never fitted to the loop.
"""


def c_s(c_dac, cr1, cr_k, c_p):
    """Total capacitance on one top plate while the loop filter is shared."""
    return c_dac + cr1 + cr_k + c_p


def g0(c_dac, c_lf, c_p):
    """The nominal gain that regenerates the shared charge exactly: C_S / C_LF."""
    return c_s(c_dac, 2 * c_lf, c_lf, c_p) / c_lf


def coefficients(gain, c_dac, cr1, cr_k, c_p, c_o1=0.0, c_ok=0.0):
    """Loop-filter coefficients (a1, a2) on the input-referred residues e[n-1], e[n-2].

    c_o1, c_ok: the outer plates' own capacitance of Cr1 and of Cr_k (per side, as cr1 and cr_k; part
    of c_p too, which is measured with them on the top plate). Each is charged to the stored voltage
    with its capacitor and shared with it: a1 = G (Cr1 + C_o1) / C_S, a2 = -G (Cr_k + C_ok) / C_S.
    """
    cs = c_s(c_dac, cr1, cr_k, c_p)
    return gain * (cr1 + c_o1) / cs, -gain * (cr_k + c_ok) / cs


def c_s_from_step(c_unit, v_step, s_step):
    """C_S from a measured top-plate step s_step (V, differential) of one unit c_unit switched by v_step."""
    return c_unit * v_step / s_step


def c_p_from_step(c_unit, v_step, s_step, c_dac, cr1, cr_k):
    """The top plate's parasitic capacitance from the same measured step."""
    return c_s_from_step(c_unit, v_step, s_step) - (c_dac + cr1 + cr_k)


def filtered_input(x, e1, e2, a1, a2):
    """What the SAR search sees, referred to the input: x + a1 e[n-1] + a2 e[n-2]."""
    return x + a1 * e1 + a2 * e2
