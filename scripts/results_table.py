"""Write the README's table of results from a sign-off run's spec/values.csv.

    python3 scripts/results_table.py build/signoff/nova_hush/spec/values.csv "RUN NAME" > table.md

One line a row of the specification: its limit, the least and greatest value at each corner (over the
samples and inputs the row runs), and the state the run gave it. A row that signoff left out of
values.csv because one of its runs gave no value is read from its runs' post.log files instead (the
count in brackets then shows how many runs gave a value). Rows the run did not measure say so.
The README's table between the markers `<!-- results -->` and `<!-- /results -->` is this output.
"""
import csv
import glob
import os
import sys

FIGURE = {"ra_gain_trimmed": ("cal", "gain_err_pct"), "cal_conversions": ("cal", "cal_conversions"),
          "dc_error": ("dc", "err_lsb"), "ra_gain_untrimmed": ("untrimmed", "gain_err_pct")}
ROWS = [
    ("ra_gain_trimmed", "RA gain after trim (%)", "-3 to 3"),
    ("cal_conversions", "calibration time (conversions)", "<= 20"),
    ("dc_error", "DC error, mean of 16 words (LSB)", "-0.5 to 0.5"),
    ("sndr", "SNDR at -2 dBFS, model (dB)", ">= 70"),
    ("power", "power at 1.2 V, 27 C (uW)", "<= 25"),
    ("lf_coefficients", "loop-filter coefficients, model vs transistors (%)", "<= 2"),
    ("ctrl_bench", "controller bench (failures)", "0"),
    ("ctrl_setup_slack", "controller setup slack (ns)", ">= 0"),
    ("ctrl_hold_slack", "controller hold slack (ns)", ">= 0"),
    ("bias_startup", "RA tail settled after the supply ramp (us)", "<= 10"),
    ("sndr_stretch", "stretch: SNDR, model (dB)", ">= 76"),
    ("comp_offset_sigma", "stretch: comparator offset (mV, values; sigma in the state)", "sigma <= 4"),
    ("ra_gain_untrimmed", "reported: RA gain before trim, code 16 (%)", "none"),
]
CORNERS = ["tt", "ss_cold", "ff_hot"]


def main():
    path, run = sys.argv[1], sys.argv[2]
    states = dict(a.split("=", 1) for a in sys.argv[3:])
    vals = {}
    with open(path) as f:
        for r in csv.DictReader(f):
            corner = r["where"].split()[0]
            try:
                v = float(r["value"])
            except ValueError:
                continue
            vals.setdefault((r["row"], corner), []).append(v)
    spec = os.path.dirname(os.path.abspath(path))
    for row, (bench, fig) in FIGURE.items():
        if any(k[0] == row for k in vals):
            continue
        for log in sorted(glob.glob(os.path.join(spec, bench, "*", "post.log"))):
            corner = os.path.basename(os.path.dirname(log)).split("_sample")[0].split("_vin")[0]
            for line in open(log):
                name, _, value = line.partition("=")
                if name.strip() == fig:
                    vals.setdefault((row, corner), []).append(float(value))
    print(f"Figures from {run}; each cell is the least .. greatest value over the row's samples "
          "and inputs at that corner (one value where the row runs once).")
    print()
    print("| row | limit | tt | ss_cold | ff_hot | state |")
    print("|---|---|---|---|---|---|")
    for key, name, limit in ROWS:
        cells = []
        for c in CORNERS:
            v = vals.get((key, c))
            if not v:
                cells.append("-")
            elif len(v) == 1 or min(v) == max(v):
                cells.append(f"{v[0]:.4g}")
            else:
                cells.append(f"{min(v):.4g} .. {max(v):.4g} ({len(v)})")
        print(f"| {name} | {limit} | {' | '.join(cells)} | {states.get(key, 'not measured')} |")


if __name__ == "__main__":
    main()
