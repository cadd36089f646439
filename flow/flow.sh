#!/usr/bin/env bash
# The controller from RTL to a routed layout on ihp-sg13g2, and its sign-off figures (bench flow).
#   1-2. place and route, flow/ctrl_pnr.sh (shared with the power bench): synthesis
#      (flow/ctrl_synth.tcl, the netlist the ctrl bench checks for hazards), the free-running
#      flip-flop count, ORFS to 6_final.odb / 6_final.gds (flow/config.mk, flow/ctrl.sdc;
#      CORNERS = slow fast) fresh in build/flow/ (WORK_HOME), and the typical extraction
#   3. timing of the routed design at each Liberty corner on its own (flow/ctrl_sta.tcl, one
#      OpenROAD session a corner, only that corner's Liberty loaded): OpenRCX extraction with R and
#      C scaled by 1.11 at slow (1.08 V, 125 C) and 0.89 at fast (1.32 V, -40 C); worst slack from
#      the path reports (flow/ctrl_slack.py, latch borrowing counted as the margin left)
#   4. power of the routed netlist at typical (1.2 V, 25 C, nominal RC) with the activity of the
#      committed stimulus tests/cases/ctrl_power_stim.txt (flow/ctrl_power.sh: Icarus gate-level
#      run of tests/ctrl_power_tb.sv to a VCD, OpenSTA read_vcd, report_power); the same run on the
#      synthesised netlist, and the output ports of the two compared before every CLK edge
#      (flow/ctrl_vcd_compare.py)
# Prints name = number lines: setup_slack_ns, hold_slack_ns (worst of the two corners) and each
# corner's, free_ffs, power_uw, cells, core_area_um2 and the checks behind them (electrical
# violations, route DRC errors, glitches and output mismatches of the routed netlist). Exits
# non-zero if a step fails or a figure cannot be read. Run from anywhere; products in build/flow/.
# Environment: PDK_ROOT, FLOW_HOME; FLOW_JOBS (default 2) cores for OpenROAD.
set -euo pipefail
export TMPDIR=/tmp
root=$(cd "$(dirname "$0")/.." && pwd)
: "${PDK_ROOT:?PDK_ROOT is not set}"
: "${FLOW_HOME:?FLOW_HOME is not set}"
jobs=${FLOW_JOBS:-2}
for t in yosys openroad sta iverilog vvp python3 make; do
    command -v $t > /dev/null || { echo "flow: $t not found" >&2; exit 2; }
done
plat="$FLOW_HOME/platforms/ihp-sg13g2"
lib_slow="$plat/lib/sg13g2_stdcell_slow_1p08V_125C.lib"
lib_fast="$plat/lib/sg13g2_stdcell_fast_1p32V_m40C.lib"
rcx="$plat/rcx_patterns.rules"
stim="$root/tests/cases/ctrl_power_stim.txt"
for f in "$lib_slow" "$lib_fast" "$rcx" "$stim"; do
    [ -r "$f" ] || { echo "flow: cannot read $f" >&2; exit 2; }
done
out="$root/build/flow"
t0=$(date +%s)
fail() { echo "flow: $*" >&2; exit 1; }

# 1-2. synthesis, place and route, typical extraction (empties build/flow first)
mkdir -p "$out"
FLOW_JOBS="$jobs" bash "$root/flow/ctrl_pnr.sh" "$out" > "$root/build/flow.pnr.txt" \
    || fail "place and route failed"
mv "$root/build/flow.pnr.txt" "$out/pnr.txt"
pnr() { sed -n "s/^$1 = \(.*\)$/\1/p" "$out/pnr.txt"; }
res="$out/results/ihp-sg13g2/ctrl/base"
ffs=$(pnr free_ffs)
drc=$(pnr route_drc_errors)
t_orfs=$(pnr orfs_s)
[ -n "$ffs" ] && [ -n "$drc" ] && [ -n "$t_orfs" ] && [ "$(pnr routed_netlist)" = "$res/6_final.v" ] \
    || fail "place and route left no figures"
mkdir -p "$out/power"
cd "$out"

# 3. timing, one corner a session
sta_corner() {  # name lib rc_factor
    CTRL_ODB="$res/6_final.odb" CTRL_LIB="$2" CTRL_SDC="$root/flow/ctrl.sdc" CTRL_RCX="$rcx" \
        CTRL_RC="$3" CTRL_OUT="$out/sta/$1" \
        openroad -no_init -no_splash -threads "$jobs" -exit "$root/flow/ctrl_sta.tcl" \
        > "$out/sta/$1.log" 2>&1 || { tail -20 "$out/sta/$1.log" >&2; fail "timing at $1 failed"; }
    grep -q "^ctrl_sta: done" "$out/sta/$1.log" || fail "timing at $1 did not finish"
}
sta_corner slow "$lib_slow" 1.11
sta_corner fast "$lib_fast" 0.89
declare -A setup hold
for c in slow fast; do
    python3 "$root/flow/ctrl_slack.py" "$out/sta/$c" > "$out/sta/$c.slack" || fail "slack at $c unread"
    setup[$c]=$(sed -n 's/^setup_slack_ns = \(-\?[0-9.]*\)$/\1/p' "$out/sta/$c.slack")
    hold[$c]=$(sed -n 's/^hold_slack_ns = \(-\?[0-9.]*\)$/\1/p' "$out/sta/$c.slack")
    [ -n "${setup[$c]}" ] && [ -n "${hold[$c]}" ] || fail "no slack at $c"
done
# What check_setup leaves out must be only the seven configuration latches (TEST, TRIM_IN): they
# are opened by RST_N, not a clock, and hold still after reset release.
for c in slow fast; do
    cs="$out/sta/$c/check_setup.rpt"
    [ -f "$cs" ] || fail "no check_setup report at $c"
    grep -q "There are 7 unclocked register/latch pins" "$cs" \
        && grep -q "There are 7 unconstrained endpoints" "$cs" \
        && [ "$(grep -c '^Warning' "$cs")" -eq 2 ] \
        || { cat "$cs" >&2; fail "check_setup at $c has more than the seven configuration latches"; }
done
elec=0
for c in slow fast; do
    [ -f "$out/sta/$c/electrical.rpt" ] || fail "no electrical report at $c"
    n=$(grep -c "VIOLATED" "$out/sta/$c/electrical.rpt" || true)
    elec=$((elec + n))
done
read -r cells core_area die_area cell_area < <(awk '$1 == "figures" {print $2, $3, $4, $5}' \
    "$out/sta/typ/worst.rpt") || fail "no cell count and areas"
[ -n "$cell_area" ] || fail "no cell count and areas"

# 4. power of the routed netlist, typical corner, the committed stimulus; the synthesised netlist
# through the same stimulus, and the outputs of the two compared
bash "$root/flow/ctrl_power.sh" --out "$out/power" --net "$res/6_final.v" --spef "$out/sta/typ/ctrl.spef" \
    "$stim" > "$out/power/power.txt" || fail "power of the routed netlist failed"
bash "$root/flow/ctrl_power.sh" --out "$out/power_syn" --net "$out/syn/ctrl_net.v" \
    "$stim" > "$out/power/power_syn.txt" || fail "the synthesised netlist's run failed"
pw() { sed -n "s/^$1 = \([0-9.eE+-]*\)$/\1/p" "$out/power/power.txt"; }
pint=$(pw ctrl_internal_uw); psw=$(pw ctrl_switching_uw); pleak=$(pw ctrl_leakage_uw)
ptot=$(pw ctrl_power_uw); periods=$(pw ctrl_periods); glitches=$(pw ctrl_glitches)
psyn=$(sed -n 's/^ctrl_power_uw = \([0-9.eE+-]*\)$/\1/p' "$out/power/power_syn.txt")
[ -n "$ptot" ] && [ -n "$pint" ] && [ -n "$psw" ] && [ -n "$pleak" ] && [ -n "$psyn" ] \
    && [ -n "$periods" ] && [ "$periods" -gt 0 ] && [ -n "$glitches" ] || fail "no power figures"
python3 "$root/flow/ctrl_vcd_compare.py" "$out/power_syn/ctrl_power.vcd" "$out/power/ctrl_power.vcd" \
    > "$out/power/compare.txt" || { cat "$out/power/compare.txt" >&2; fail "output comparison failed"; }
mism=$(sed -n 's/^output_mismatches = \([0-9]*\)$/\1/p' "$out/power/compare.txt")
nsamp=$(sed -n 's/^compared_samples = \([0-9]*\)$/\1/p' "$out/power/compare.txt")
[ -n "$mism" ] && [ -n "$nsamp" ] && [ "$nsamp" -gt 0 ] || fail "no output comparison figures"
t_all=$(( $(date +%s) - t0 ))

awk -v ss="${setup[slow]}" -v sf="${setup[fast]}" -v hs="${hold[slow]}" -v hf="${hold[fast]}" \
    'BEGIN { s = (ss < sf) ? ss : sf; h = (hs < hf) ? hs : hf
    printf "setup_slack_ns = %.4f\nhold_slack_ns = %.4f\n", s, h
    printf "setup_slack_slow_ns = %.4f\nsetup_slack_fast_ns = %.4f\n", ss, sf
    printf "hold_slack_slow_ns = %.4f\nhold_slack_fast_ns = %.4f\n", hs, hf }'
grep -h '^#' "$out/sta/slow.slack" | sed 's/^# /# slow /'
grep -h '^#' "$out/sta/fast.slack" | sed 's/^# /# fast /'
echo "electrical_violations = $elec"
echo "route_drc_errors = $drc"
echo "free_ffs = $ffs"
echo "power_uw = $ptot"
echo "power_internal_uw = $pint"
echo "power_switching_uw = $psw"
echo "power_leakage_uw = $pleak"
echo "power_synth_uw = $psyn"
echo "power_periods = $periods"
echo "glitches = $glitches"
echo "compared_samples = $nsamp"
echo "output_mismatches = $mism"
grep '^# mismatch' "$out/power/compare.txt" || true
echo "cells = $cells"
echo "cell_area_um2 = $cell_area"
echo "core_area_um2 = $core_area"
echo "die_area_um2 = $die_area"
echo "orfs_s = $t_orfs"
echo "flow_s = $t_all"
