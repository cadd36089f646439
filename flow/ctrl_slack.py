#!/usr/bin/env python3
"""Worst slack of one corner from the path reports that flow/ctrl_sta.tcl writes.

setup.rpt and hold.rpt hold every endpoint's worst paths (report_checks -format
full_clock_expanded). A path into a latch that arrives while the latch is open borrows time:
OpenSTA prints its slack as 0 and passes the borrowed time on to the paths that leave the latch
(their slack counts it). The margin of such a latch check is the time it could still borrow,
max time borrow - actual time borrow; a path that borrows more than the limit is a violation
with a negative slack of its own. Every other path counts by its slack.

Usage: ctrl_slack.py REPORT_DIR   prints setup_slack_ns, hold_slack_ns, the endpoint and kind of
each, the number of paths read, and the number of latch checks that borrow. Exits non-zero if a
report is missing or a path block cannot be read.
"""
import re
import sys

NUM = r"(-?[0-9]+\.[0-9]+)"


def paths(fname):
    try:
        text = open(fname).read()
    except OSError as e:
        raise SystemExit(f"ctrl_slack: {e}")
    blocks = re.split(r"^(?=Startpoint: )", text, flags=re.M)[1:]
    if not blocks:
        raise SystemExit(f"ctrl_slack: no paths in {fname}")
    out = []
    for b in blocks:
        m_end = re.search(r"^Endpoint: (\S+)", b, re.M)
        m_sl = re.search(r"^\s*" + NUM + r"\s+slack \((MET|VIOLATED)\)", b, re.M)
        if not m_end or not m_sl:
            raise SystemExit(f"ctrl_slack: unreadable path block in {fname}:\n{b[:400]}")
        slack = float(m_sl.group(1))
        m_max = re.search(r"^max time borrow\s+" + NUM, b, re.M)
        m_act = re.search(r"^actual time borrow\s+" + NUM, b, re.M)
        borrow = False
        if m_max and m_act:
            borrow = True
            margin = float(m_max.group(1)) - float(m_act.group(1))
            value = min(slack, margin) if slack < 0 else margin
        elif m_max or m_act:
            raise SystemExit(f"ctrl_slack: half a borrow section in {fname}:\n{b[:400]}")
        else:
            value = slack
        out.append((value, m_end.group(1), borrow))
    return out


def main(d):
    res = {}
    for kind in ("setup", "hold"):
        p = paths(f"{d}/{kind}.rpt")
        worst = min(p, key=lambda x: x[0])
        res[kind] = worst
        print(f"{kind}_slack_ns = {worst[0]:.4f}")
        print(f"# {kind}: worst at {worst[1]}{' (latch, margin of borrowing)' if worst[2] else ''}; "
              f"{len(p)} paths read, {sum(1 for x in p if x[2])} latch checks that borrow")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit(__doc__)
    sys.exit(main(sys.argv[1]))
