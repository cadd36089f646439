#!/usr/bin/env python3
"""Static-hazard check of the controller's mapped output decode by ternary simulation.

For every distinct transition of the decode's inputs that the bench produced (tests/ctrl_tb.sv
+trans=FILE: lines "KIND A B", KIND rise / fall / comp, A and B the input bits q[3:0] lr run nrm
sa st stp npar d[5:1]), the inputs that move are set to X and the mapped netlist (module ctrl_out
of the Yosys JSON, cell functions from the Liberty file) is evaluated in 0/1/X logic. An output
equal in A and B but X in between can glitch for some gate delays (a static hazard).
CE (the comparator clock enable) is gated by ~CLK, so it is checked only for falls and comparator
moves (CLK low). Prints hazards = N (transition x output pairs), transitions = M; exits 2 if
anything cannot be read.
Usage: ctrl_hazards.py ctrl_all.json LIBERTY TRANSITIONS
"""
import json
import re
import sys

X = 2


def t_not(a):
    return X if a == X else 1 - a


def t_and(a, b):
    if a == 0 or b == 0:
        return 0
    if a == 1 and b == 1:
        return 1
    return X


def t_or(a, b):
    if a == 1 or b == 1:
        return 1
    if a == 0 and b == 0:
        return 0
    return X


def t_xor(a, b):
    if a == X or b == X:
        return X
    return a ^ b


def parse_func(expr):
    """Liberty function string -> nested tuples. Operators: ! ' * & + | ^, juxtaposition = AND."""
    toks = re.findall(r"[A-Za-z_][A-Za-z0-9_]*|[!'*&+|^()01]", expr)
    pos = [0]

    def peek():
        return toks[pos[0]] if pos[0] < len(toks) else None

    def take():
        pos[0] += 1
        return toks[pos[0] - 1]

    def p_or():
        node = p_xor()
        while peek() in ("+", "|"):
            take()
            node = ("or", node, p_xor())
        return node

    def p_xor():
        node = p_and()
        while peek() == "^":
            take()
            node = ("xor", node, p_and())
        return node

    def p_and():
        node = p_un()
        while peek() is not None and peek() not in ("+", "|", "^", ")"):
            if peek() in ("*", "&"):
                take()
            node = ("and", node, p_un())
        return node

    def p_un():
        t = take()
        if t == "!":
            node = ("not", p_un())
        elif t == "(":
            node = p_or()
            take()
        elif t in ("0", "1"):
            node = ("const", int(t))
        else:
            node = ("pin", t)
        while peek() == "'":
            take()
            node = ("not", node)
        return node

    tree = p_or()
    if pos[0] != len(toks):
        raise ValueError(f"cannot parse function {expr!r}")
    return tree


def ev(tree, pins):
    op = tree[0]
    if op == "pin":
        return pins[tree[1]]
    if op == "const":
        return tree[1]
    if op == "not":
        return t_not(ev(tree[1], pins))
    a, b = ev(tree[1], pins), ev(tree[2], pins)
    return {"and": t_and, "or": t_or, "xor": t_xor}[op](a, b)


def liberty_functions(path, types):
    text = open(path).read()
    funcs = {}
    for t in types:
        m = re.search(r"cell\s*\(\s*\"?" + re.escape(t) + r"\"?\s*\)\s*\{", text)
        if not m:
            raise ValueError(f"cell {t} not in Liberty")
        depth, i = 1, m.end()
        while depth:
            depth += {"{": 1, "}": -1}.get(text[i], 0)
            i += 1
        body = text[m.end():i]
        for pm in re.finditer(r"pin\s*\(\s*\"?(\w+)\"?\s*\)\s*\{", body):
            seg = body[pm.end():pm.end() + 400]
            fm = re.search(r"function\s*:\s*\"([^\"]+)\"", seg.split("pin (")[0])
            dm = re.search(r"direction\s*:\s*\"?(\w+)", seg)
            if fm and dm and dm.group(1) == "output":
                funcs.setdefault(t, {})[pm.group(1)] = parse_func(fm.group(1))
    return funcs


def main(json_path, lib_path, trans_path):
    design = json.load(open(json_path))["modules"]
    name = next(n for n in design if n.startswith("ctrl_out"))
    mod = design[name]
    cells = mod["cells"]
    funcs = liberty_functions(lib_path, sorted({c["type"] for c in cells.values()}))
    order = ["q", "lr", "run", "nrm", "sa", "st", "stp", "npar", "d"]
    in_bits = []                                  # (bit id) in the order of the state string
    for p in order:
        bits = mod["ports"][p]["bits"]
        in_bits += list(reversed(bits))           # MSB first, as %b prints
    outs = {p: v["bits"] for p, v in mod["ports"].items() if v["direction"] == "output"}

    # topological evaluation by relaxation (small netlist)
    def evaluate(inputs):
        val = dict(zip(in_bits, inputs))
        val["0"], val["1"] = 0, 1
        pending = list(cells.values())
        for _ in range(len(pending) + 1):
            left = []
            for c in pending:
                conn = c["connections"]
                dirs = c["port_directions"]
                ins = {p: val.get(conn[p][0]) for p in conn if dirs[p] == "input"}
                if any(v is None for v in ins.values()):
                    left.append(c)
                    continue
                for p in conn:
                    if dirs[p] == "output":
                        val[conn[p][0]] = ev(funcs[c["type"]][p], ins)
            pending = left
            if not pending:
                break
        if pending:
            raise ValueError("netlist did not settle (loop or unknown cell)")
        return {f"{p}[{i}]" if len(b) > 1 else p: val[bit]
                for p, b in outs.items() for i, bit in enumerate(b)}

    hazards, ntrans = 0, 0
    for line in open(trans_path):
        f = line.split()
        if len(f) != 3:
            continue
        kind, a, b = f
        if len(a) != len(in_bits) or len(b) != len(in_bits):
            raise ValueError(f"bad transition line: {line.strip()}")
        ntrans += 1
        va = evaluate([int(c) for c in a])
        vb = evaluate([int(c) for c in b])
        vm = evaluate([int(x) if x == y else X for x, y in zip(a, b)])
        for o in va:
            if o == "CE" and kind == "rise":
                continue
            if va[o] == vb[o] and vm[o] == X:
                hazards += 1
                if hazards <= 20:
                    print(f"hazard: {o} on {kind} {a} -> {b}")
    if ntrans == 0:
        raise ValueError("no transitions")
    print(f"transitions = {ntrans}")
    print(f"hazards = {hazards}")


if __name__ == "__main__":
    try:
        main(*sys.argv[1:4])
    except (OSError, ValueError, KeyError, StopIteration, TypeError) as e:
        print(f"ctrl_hazards: {e}", file=sys.stderr)
        sys.exit(2)
