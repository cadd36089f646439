#!/usr/bin/env bash
# Controller power from Yosys onto sg13g2_stdcell (typical Liberty, 1.2 V, 25 C) and OpenSTA with
# the activity of a stimulus: synthesise (flow/ctrl_synth.tcl), run the gate-level netlist
# through the stimulus in Icarus (tests/ctrl_power_tb.sv, kit cell models made compilable by
# flow/ctrl_cells_fn.py) to a VCD, read_vcd in OpenSTA and report_power.
# Usage: flow/ctrl_power.sh STIM_FILE     (format: tests/ctrl_power_tb.sv)
# Prints ctrl_power_uw = X (total: internal + switching + leakage) and the parts; exits non-zero
# if any step cannot run or its output cannot be parsed. Products in build/ctrl/power/.
set -euo pipefail
export TMPDIR=/tmp
root=$(cd "$(dirname "$0")/.." && pwd)
[ $# -eq 1 ] || { echo "usage: $0 STIM_FILE" >&2; exit 2; }
stim=$(cd "$(dirname "$1")" && pwd)/$(basename "$1")
[ -r "$stim" ] || { echo "ctrl_power: cannot read $stim" >&2; exit 2; }
: "${PDK_ROOT:?PDK_ROOT is not set}"
for t in yosys iverilog vvp sta python3; do
    command -v $t > /dev/null || { echo "ctrl_power: $t not found" >&2; exit 2; }
done
out="$root/build/ctrl/power"
mkdir -p "$out"
cd "$out"

CTRL_OUT="$out" yosys -q -l synth.log -c "$root/flow/ctrl_synth.tcl" > /dev/null
[ -s ctrl_net.v ] || { echo "ctrl_power: no netlist" >&2; exit 1; }

python3 "$root/flow/ctrl_cells_fn.py" \
    "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog" cells_fn.v
iverilog -g2012 -o power_tb.vvp "$root/tests/ctrl_power_tb.sv" ctrl_net.v cells_fn.v \
    > iverilog.log 2>&1 || { cat iverilog.log >&2; exit 1; }
vvp -n power_tb.vvp +stim="$stim" +vcd="$out/ctrl_power.vcd" > sim.log 2>&1 \
    || { cat sim.log >&2; exit 1; }
periods=$(sed -n 's/^periods = \([0-9]*\)$/\1/p' sim.log)
glitches=$(sed -n 's/^glitches = \([0-9]*\)$/\1/p' sim.log)
[ -n "$periods" ] && [ "$periods" -gt 0 ] && [ -n "$glitches" ] \
    || { echo "ctrl_power: gate-level run did not finish" >&2; cat sim.log >&2; exit 1; }
period=$(sed -n 's/^# *period_ns=\([0-9.eE+-]*\).*/\1/p' "$stim" | head -1)
[ -n "$period" ] || period=244.140625

CTRL_NET="$out/ctrl_net.v" CTRL_VCD="$out/ctrl_power.vcd" CTRL_PERIOD="$period" \
    sta -no_init -no_splash -exit "$root/flow/ctrl_power.tcl" > sta.log 2>&1 \
    || { cat sta.log >&2; exit 1; }
# Total line: Total  internal  switching  leakage  total  (W)
read -r pint psw pleak ptot < <(awk '$1 == "Total" && NF >= 5 {print $2, $3, $4, $5; exit}' sta.log) \
    || { echo "ctrl_power: no Total line in report_power" >&2; cat sta.log >&2; exit 1; }
awk -v i="$pint" -v s="$psw" -v l="$pleak" -v t="$ptot" -v p="$periods" -v g="$glitches" 'BEGIN {
    printf "ctrl_periods = %d\n", p
    printf "ctrl_glitches = %d\n", g
    printf "ctrl_internal_uw = %.4f\n", i * 1e6
    printf "ctrl_switching_uw = %.4f\n", s * 1e6
    printf "ctrl_leakage_uw = %.4f\n", l * 1e6
    printf "ctrl_power_uw = %.4f\n", t * 1e6 }'
