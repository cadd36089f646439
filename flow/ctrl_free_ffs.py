#!/usr/bin/env python3
"""Count the flip-flops clocked by the free CLK in a flattened Yosys JSON netlist (sg13g2 cells).

A flip-flop is on the free clock when its CLK pin is driven from the top-level port CLK through
inverters and buffers only (a clock gate, sg13g2_lgcp_1, or any other cell ends the trace).
Prints free_ffs, the flip-flops behind clock gates (gated_ffs), the latches, and the other cells
with an input on CLK (clk_gate_cells: CLK-qualified gates, clock-gate cells).
Usage: ctrl_free_ffs.py ctrl_flat.json
"""
import json
import sys

FF_PREFIXES = ("sg13g2_dfrbp", "sg13g2_sdfbbp", "sg13g2_sdfrbp", "sg13g2_dfrbpq")
BUF = {"sg13g2_inv": "Y", "sg13g2_buf": "X"}


def main(path):
    mod = json.load(open(path))["modules"]["ctrl"]
    clk_bits = set(mod["ports"]["CLK"]["bits"])
    driver = {}
    for name, c in mod["cells"].items():
        for pin, d in c.get("port_directions", {}).items():
            if d == "output":
                for b in c["connections"][pin]:
                    driver[b] = (name, c, pin)

    def from_clk(bit):
        """True if bit is CLK through inverters/buffers only; depth-limited."""
        for _ in range(20):
            if bit in clk_bits:
                return True
            if bit not in driver:
                return False
            _, c, _ = driver[bit]
            kind = next((k for k in BUF if c["type"].startswith(k)), None)
            if kind is None:
                return False
            bit = c["connections"]["A"][0]
        return False

    free, gated, gates, latch = 0, 0, 0, 0
    for name, c in mod["cells"].items():
        t = c["type"]
        dirs = c.get("port_directions", {})
        if t.startswith(FF_PREFIXES):
            if from_clk(c["connections"]["CLK"][0]):
                free += 1
            else:
                gated += 1
        elif t.startswith("sg13g2_dl"):
            latch += 1
        elif not any(t.startswith(k) for k in BUF) and any(
                dirs.get(p) == "input" and from_clk(b[0])
                for p, b in c["connections"].items()):
            gates += 1
    print(f"free_ffs = {free}")
    print(f"gated_ffs = {gated}")
    print(f"latches = {latch}")
    print(f"clk_gate_cells = {gates}")


if __name__ == "__main__":
    main(sys.argv[1])
