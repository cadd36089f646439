"""merge_fingers.py: a drawn block's extracted netlist with its parallel fingers merged, for simulation.

    python3 scripts/merge_fingers.py MAGIC.spice SCHEMATIC.spice OUT.spice

Magic's extraction (scripts/extract_own.tcl) writes every drawn finger as its own MOS: ra's two
600u/0.25u ng=60 devices come out as 120 devices of 10u, and every device is evaluated at every time
point of a converter transient. Here the MOS whose model, gate, bulk, source/drain pair (either way
round), L and finger width are equal become one device of that finger with m = the number of fingers,
and each finger's junction area and perimeter the mean of theirs (the junction charge is linear in
them, so the sum is kept; a finger drawn the other way round gives its as to the merged device's ad).
The kit's wrapper evaluates such a device once and multiplies it by m, so it simulates as the fingers
do one by one, and draws its mismatch once for the whole area (sigma / sqrt(m w l)), as for a single
device of all the fingers. Not ng: the kit's models scale the outer fringe capacitance as cfrw / ng
per finger, so one device of ng fingers carries the fringe of one finger only, against every finger's
in the extraction (ra's pair: about 0.67 pF less input capacitance at 1 MHz, and the trim found at tt
moved 3 codes; docs/design-notes.md).
Devices whose terminals are all one net (the shorted dummies at the array ends) carry no current and
no charge and are dropped. Every wiring capacitance of the extraction is kept as it is (those of 0 F
left out), and so are the resistors (series segments stay in series) and the capacitors. pre_layout=0
tells the kit's model that the layout's overlap capacitance is in the extraction, as for any extracted
MOS. A net that only capacitors reach gets 1e15 ohm to ground (a DC path for the operating point, as
in signoff's own extracted netlists). The subcircuit gets the schematic's name and port order;
internal nets keep Magic's names ('#' left out). Prints the device counts before and after.
"""
import re
import sys
from collections import OrderedDict

MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def num(text):
    m = re.fullmatch(r"([-+0-9.eE]+)([afpnum]?)", text.strip().lower())
    if not m:
        raise ValueError(f"not a number: {text}")
    return float(m.group(1)) * SCALE[m.group(2)]


def fmt(x):
    return f"{x:.6g}"


def read_lines(path):
    """SPICE lines with '+' continuations joined."""
    out = []
    for raw in open(path):
        line = raw.rstrip("\n")
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def schematic_ports(path, name):
    for line in read_lines(path):
        t = line.split()
        if len(t) >= 2 and t[0].lower() == ".subckt" and t[1] == name:
            return t[2:]
    raise SystemExit(f"no .subckt {name} in {path}")


def clean(net):
    return net.replace("#", "")


def main(magic, schematic, out):
    cell = re.sub(r"\.magic\.spice$", "", magic.split("/")[-1])
    ports = schematic_ports(schematic, cell)
    mos = OrderedDict()          # key -> merged device
    others, caps = [], []
    nets = set()
    wired = set()                # nets on a device terminal (a dropped dummy's too: they are supplies)
    n_in = {"mos": 0, "other": 0, "dropped": 0}
    for line in read_lines(magic):
        t = line.split()
        if not t or t[0].startswith("*") or t[0].lower() in (".subckt", ".ends", ".end"):
            continue
        kind = t[0][0].upper()
        if kind == "C":
            if num(t[3]) > 0:                    # Magic lists some couplings of 0
                caps.append((clean(t[1]), clean(t[2]), t[3]))
                nets.update((clean(t[1]), clean(t[2])))
            continue
        if kind != "X":
            raise SystemExit(f"unexpected line in {magic}: {line}")
        model_at = next((i for i in range(1, len(t)) if _is_model(t[i])), None)
        if model_at is None:
            raise SystemExit(f"no known device model in {magic}: {line}")
        nodes = [clean(n) for n in t[1:model_at]]
        model = t[model_at]
        params = OrderedDict(p.split("=", 1) for p in t[model_at + 1:])
        nets.update(nodes)
        wired.update(nodes)
        if len(set(nodes)) == 1:
            n_in["dropped"] += 1
            continue
        if model not in MOS:
            n_in["other"] += 1
            others.append((nodes, model, params))
            continue
        n_in["mos"] += 1
        d, g, s, b = nodes
        w, l = num(params["w"]), num(params["l"])
        ng = int(params.get("ng", "1"))
        ad, as_ = num(params.get("ad", "0")), num(params.get("as", "0"))
        pd, ps = num(params.get("pd", "0")), num(params.get("ps", "0"))
        key = (model, g, b, frozenset((d, s)), round(l * 1e9, 3), round(w * 1e9, 3), ng)
        if key not in mos:
            mos[key] = {"d": d, "g": g, "s": s, "b": b, "model": model, "l": l, "w": w, "ng": ng, "m": 0,
                        "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
        m = mos[key]
        if (d, s) != (m["d"], m["s"]):      # drawn the other way round: its drain is our source
            ad, as_, pd, ps = as_, ad, ps, pd
        m["m"] += 1
        m["ad"] += ad
        m["as"] += as_
        m["pd"] += pd
        m["ps"] += ps
    missing = [p for p in ports if p not in nets]
    if missing:
        raise SystemExit(f"ports {missing} of the schematic are not nets of {magic}")
    # nets that only capacitors reach (metal or an rhigh's body over no terminal) get a DC path of
    # 1e15 ohm, as signoff's own extracted netlists do, so that the operating point is defined
    floating = sorted(nets - wired - set(ports))
    # Magic's order of devices and couplings varies from run to run: a fixed order keeps the netlist,
    # and so a simulation, the same from one build to the next
    merged = sorted(mos.values(), key=lambda m: (m["model"], m["g"], m["d"], m["s"], m["b"], m["l"], m["w"]))
    others.sort(key=lambda o: (o[1], o[0], sorted(o[2].items())))
    caps = sorted((*sorted((a, b)), v) for a, b, v in caps)
    with open(out, "w") as f:
        f.write(f"* {cell}: extracted by Magic (scripts/extract_own.tcl), parallel fingers merged by\n"
                f"* scripts/merge_fingers.py: {n_in['mos']} MOS fingers into {len(mos)} MOS, "
                f"{n_in['dropped']} shorted dummies dropped, {len(caps)} wiring capacitances kept.\n")
        f.write(f".subckt {cell} {' '.join(ports)}\n")
        for i, m in enumerate(merged):
            k = m["m"]
            f.write(f"XM{i} {m['d']} {m['g']} {m['s']} {m['b']} {m['model']} w={fmt(m['w'])} "
                    f"l={fmt(m['l'])} ng={m['ng']} m={k} ad={fmt(m['ad'] / k)} as={fmt(m['as'] / k)} "
                    f"pd={fmt(m['pd'] / k)} ps={fmt(m['ps'] / k)} pre_layout=0\n")
        for i, (nodes, model, params) in enumerate(others):
            ps_ = " ".join(f"{k}={v}" for k, v in params.items())
            f.write(f"XD{i} {' '.join(nodes)} {model} {ps_}\n")
        for i, (a, b, v) in enumerate(caps):
            f.write(f"Cw{i} {a} {b} {v}\n")
        for i, n in enumerate(floating):
            f.write(f"Rfloat{i} {n} 0 1e15\n")
        f.write(f".ends {cell}\n")
    print(f"{cell}: {n_in['mos']} MOS -> {len(mos)} MOS; {n_in['other']} other devices kept; "
          f"{n_in['dropped']} shorted dummies dropped; {len(caps)} wiring capacitances kept")


def _is_model(word):
    return word in MOS or word in ("rhigh", "rsil", "rppd", "cap_cmim", "cap_rfcmim")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    main(*sys.argv[1:])
