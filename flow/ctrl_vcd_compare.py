#!/usr/bin/env python3
"""Compare the controller's output ports in two gate-level runs of the same stimulus.

flow/flow.sh runs tests/ctrl_power_tb.sv on the synthesised netlist and on the routed one (ORFS's
6_final.v, with its clock, hold, fanout and port buffers) and passes both VCDs here. Every output
port of the dut scope is sampled 1 ns before each CLK edge (the outputs settle within a few
primitive delays of an edge; the edges are half a period apart) and the two runs are compared.

Usage: ctrl_vcd_compare.py A.vcd B.vcd    prints compared_samples and output_mismatches (with the
first few listed as comments); exits non-zero if a VCD cannot be read or holds no CLK edge.
"""
import bisect
import sys

OUTS = ["RST", "SMP", "PM", "PUP", "PDN", "PD", "NM", "NUP", "NDN", "ND", "SH1", "SH2X", "SH3X", "SH2S",
        "STO1", "STO2", "STO3", "LR1", "LR2", "LR3", "RA_EN", "COMP_CLK", "T", "DOUT", "DVALID",
        "CAL_DONE", "CAL_FAIL"]


def read_vcd(fname, names):
    """{name: ([times], [values])} for the dut scope's signals in names, times in ps."""
    code_of = {}
    scope = []
    waves = {}
    try:
        f = open(fname)
    except OSError as e:
        raise SystemExit(f"ctrl_vcd_compare: {e}")
    with f:
        for line in f:
            w = line.split()
            if not w:
                continue
            if w[0] == "$scope":
                scope.append(w[2])
            elif w[0] == "$upscope":
                scope.pop()
            elif w[0] == "$var" and scope and scope[-1] == "dut" and w[4] in names:
                code_of.setdefault(w[3], []).append(w[4])
                waves[w[4]] = ([], [])
            elif w[0] == "$enddefinitions":
                break
        t = 0
        for line in f:
            line = line.strip()
            if not line:
                continue
            c = line[0]
            if c == "#":
                t = int(line[1:])
            elif c in "01xzXZ":
                for n in code_of.get(line[1:], []):
                    waves[n][0].append(t)
                    waves[n][1].append(c.lower())
            elif c in "bB":
                val, code = line[1:].split()
                for n in code_of.get(code, []):
                    waves[n][0].append(t)
                    waves[n][1].append(val.lower())
    missing = [n for n in names if n not in waves]
    if missing:
        raise SystemExit(f"ctrl_vcd_compare: {fname} has no {missing}")
    return waves


def at(wave, t):
    i = bisect.bisect_right(wave[0], t) - 1
    return wave[1][i] if i >= 0 else "x"


def main(a_file, b_file):
    names = ["CLK"] + OUTS
    a = read_vcd(a_file, names)
    b = read_vcd(b_file, names)
    edges = [t for t, v in zip(*a["CLK"]) if v in "01"][1:]
    if not edges:
        raise SystemExit("ctrl_vcd_compare: no CLK edge")
    n = 0
    bad = []
    for e in edges:
        t = e - 1000
        for name in OUTS:
            n += 1
            va, vb = at(a[name], t), at(b[name], t)
            if va.lstrip("0") != vb.lstrip("0"):
                bad.append((t, name, va, vb))
    print(f"compared_samples = {n}")
    print(f"output_mismatches = {len(bad)}")
    for t, name, va, vb in bad[:10]:
        print(f"# mismatch at {t / 1000:.3f} ns: {name} {va} against {vb}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    sys.exit(main(sys.argv[1], sys.argv[2]))
