#!/usr/bin/env bash
# Controller power at typical (sg13g2_stdcell typical Liberty, 1.2 V, 25 C) with the activity of a
# stimulus: run a gate-level netlist through the stimulus in Icarus (tests/ctrl_power_tb.sv, kit
# cell models made compilable by flow/ctrl_cells_fn.py) to a VCD, read_vcd in OpenSTA and
# report_power (flow/ctrl_power.tcl). Used by the power bench (benches/power.py) and the flow
# bench (flow/flow.sh).
# Usage: flow/ctrl_power.sh [--out DIR] [--net NETLIST [--spef SPEF]] STIM_FILE
#   STIM_FILE  format: tests/ctrl_power_tb.sv
#   --net      the netlist to run: the routed one (ORFS 6_final.v, flow/ctrl_pnr.sh) with --spef its
#              parasitics, or the synthesised one; without --net the controller is synthesised here
#              (flow/ctrl_synth.tcl) and its wires count as zero
#   --out      products (VCD, logs); default build/ctrl/power
# Prints ctrl_power_uw = X (total: internal + switching + leakage), the parts, the periods run and
# the glitches seen; exits non-zero if any step cannot run or its output cannot be parsed, or if the
# VCD leaves a pin's activity unannotated.
set -euo pipefail
export TMPDIR=/tmp
root=$(cd "$(dirname "$0")/.." && pwd)
out="$root/build/ctrl/power"
net=""
spef=""
usage() { echo "usage: $0 [--out DIR] [--net NETLIST [--spef SPEF]] STIM_FILE" >&2; exit 2; }
absf() { [ -r "$1" ] || { echo "ctrl_power: cannot read $1" >&2; exit 2; }; echo "$(cd "$(dirname "$1")" && pwd)/$(basename "$1")"; }
while [ $# -gt 1 ]; do
    case "$1" in
        --out) out="$2"; shift 2;;
        --net) net=$(absf "$2"); shift 2;;
        --spef) spef=$(absf "$2"); shift 2;;
        *) usage;;
    esac
done
[ $# -eq 1 ] || usage
stim=$(absf "$1")
[ -z "$spef" ] || [ -n "$net" ] || usage
: "${PDK_ROOT:?PDK_ROOT is not set}"
for t in yosys iverilog vvp sta python3; do
    command -v $t > /dev/null || { echo "ctrl_power: $t not found" >&2; exit 2; }
done
mkdir -p "$out"
out=$(cd "$out" && pwd)
cd "$out"

if [ -z "$net" ]; then
    CTRL_OUT="$out" yosys -q -l synth.log -c "$root/flow/ctrl_synth.tcl" > /dev/null
    [ -s ctrl_net.v ] || { echo "ctrl_power: no netlist" >&2; exit 1; }
    net="$out/ctrl_net.v"
fi

python3 "$root/flow/ctrl_cells_fn.py" \
    "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog" cells_fn.v
iverilog -g2012 -o power_tb.vvp "$root/tests/ctrl_power_tb.sv" "$net" cells_fn.v \
    > iverilog.log 2>&1 || { cat iverilog.log >&2; exit 1; }
vvp -n power_tb.vvp +stim="$stim" +vcd="$out/ctrl_power.vcd" > sim.log 2>&1 \
    || { cat sim.log >&2; exit 1; }
periods=$(sed -n 's/^periods = \([0-9]*\)$/\1/p' sim.log)
glitches=$(sed -n 's/^glitches = \([0-9]*\)$/\1/p' sim.log)
[ -n "$periods" ] && [ "$periods" -gt 0 ] && [ -n "$glitches" ] \
    || { echo "ctrl_power: gate-level run did not finish" >&2; cat sim.log >&2; exit 1; }
period=$(sed -n 's/^# *period_ns=\([0-9.eE+-]*\).*/\1/p' "$stim" | head -1)
[ -n "$period" ] || period=244.140625

if [ -n "$spef" ]; then
    CTRL_NET="$net" CTRL_VCD="$out/ctrl_power.vcd" CTRL_PERIOD="$period" CTRL_SPEF="$spef" \
        sta -no_init -no_splash -exit "$root/flow/ctrl_power.tcl" > sta.log 2>&1 \
        || { cat sta.log >&2; exit 1; }
else
    CTRL_NET="$net" CTRL_VCD="$out/ctrl_power.vcd" CTRL_PERIOD="$period" \
        sta -no_init -no_splash -exit "$root/flow/ctrl_power.tcl" > sta.log 2>&1 \
        || { cat sta.log >&2; exit 1; }
fi
if [ -n "$spef" ]; then
    grep -q "^Found 0 unannotated drivers" sta.log \
        || { echo "ctrl_power: the SPEF leaves nets of $net without parasitics" >&2; exit 1; }
fi
unannot=$(awk '$1 == "unannotated" {print $2}' sta.log)
[ "$unannot" = "0" ] || { echo "ctrl_power: activity of '$unannot' pins not in the VCD" >&2; exit 1; }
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
