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


class TrimLaw:
    """The stored gain against the trim code: the tail is 51 + code identical fingers of one mirror
    (ra_trim), so its current goes as 51 + code, and the RA's gain as a power of that current
    (1/2 for a pair in strong inversion, 1 in weak inversion):

        G(code) = G_ref ((51 + code) / (51 + code_ref))^alpha

    alpha and G_ref are fitted (least squares on log G) to gains measured at a few codes; code_ref is
    the middle of those codes. gain() returns the measured value where a code was measured when
    exact=True, the law otherwise."""
    FINGERS = 51

    def __init__(self, codes, gains):
        self.measured = {int(c): float(g) for c, g in zip(codes, gains)}
        if len(self.measured) < 2:
            raise ValueError("a trim law needs gains at two codes or more")
        c = np.array(sorted(self.measured))
        g = np.array([self.measured[k] for k in c])
        self.code_ref = int(round(np.median(c)))
        xf = np.log((self.FINGERS + c) / (self.FINGERS + self.code_ref))
        self.alpha, log_g = np.polyfit(xf, np.log(g), 1)
        self.g_ref = float(np.exp(log_g))
        self.fit_rms = float(np.sqrt(np.mean((np.log(g) - np.log(self.law(c))) ** 2)))

    def law(self, code):
        code = np.asarray(code, dtype=float)
        return self.g_ref * ((self.FINGERS + code) / (self.FINGERS + self.code_ref)) ** self.alpha

    def gain(self, code, exact=True):
        if exact and int(code) in self.measured:
            return self.measured[int(code)]
        return float(self.law(code))
