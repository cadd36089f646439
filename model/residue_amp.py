"""The residue amplifier as the loop-filter capacitors store it: gain, compression, clip and offset.

In the P7 store the RA puts V = f(u + v_os) on Cr1 and on Cr_k, u the top-plate residue (differential
volts) and v_os the RA's input-referred offset (a store's offset, charge injection included). Over the
residues of normal conversions, |u| <= s (s: the top-plate step of the half-LSB unit), f is a cubic
with compression c at +-s:

    f(u) = G_lin (u - c u^3 / s^2),   G_lin = G_s / (1 - c),   |u| <= s

G_s, the chord gain at +-s, is what the trim search measures; c = 1 - G_s / G_small, G_small the gain at
+-s/4. The straight line that fits residues uniform over +-s has G_lin (1 - 3c/5), higher than the chord
by about 2c/5: the loop runs at that gain, not at the one the search aimed at (architecture, "Start-up
calibration").

Beyond +-s (an overload: the input out of range, residues of several s) the store follows the points
measured on transistors, (u_j, V_j), linear between them, held past the last one: the RA's output clip,
so that an overload recovers as the transistors do. f is odd: the measured points are the odd parts of
+-u_j stores.
"""
import numpy as np


class ResidueAmp:
    def __init__(self, g_s, c, s, large=(), v_os=0.0):
        """g_s: chord gain at +-s; c: compression at +-s (fraction); s: top-plate residue, V;
        large: [(u_j, V_j)] stored values (odd parts) at residues u_j > s, V; v_os: input offset, V."""
        self.g_s, self.c, self.s, self.v_os = float(g_s), float(c), float(s), float(v_os)
        self.g_lin = self.g_s / (1.0 - self.c)
        pts = sorted((float(a), float(b)) for a, b in large if a > s)
        self.u_pts = np.array([self.s] + [a for a, _ in pts])
        self.v_pts = np.array([self.g_s * self.s] + [b for _, b in pts])

    def fitted_gain(self):
        """The straight line through residues uniform over +-s: G_lin (1 - 3c/5)."""
        return self.g_lin * (1.0 - 0.6 * self.c)

    def store(self, u):
        x = u + self.v_os
        a = np.abs(x)
        inner = self.g_lin * (x - self.c * x ** 3 / self.s ** 2)
        outer = np.sign(x) * np.interp(a, self.u_pts, self.v_pts)
        return np.where(a <= self.s, inner, outer)

    def scaled(self, g_s):
        """The same amplifier at another trim code: every stored value scales with the chord gain."""
        k = g_s / self.g_s
        return ResidueAmp(g_s, self.c, self.s, list(zip(self.u_pts[1:], k * self.v_pts[1:])), self.v_os)


def linear(gain):
    """An ideal store: f(u) = gain u."""
    return ResidueAmp(gain, 0.0, 1.0)
