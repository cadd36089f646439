#!/usr/bin/env bash
# The controller from RTL to a routed layout on ihp-sg13g2, and its sign-off figures (bench flow).
#   1. synthesis (flow/ctrl_synth.tcl: the netlist the ctrl bench checks for hazards) and the
#      free-running flip-flop count (flow/ctrl_free_ffs.py)
#   2. ORFS from that netlist to 6_final.odb / 6_final.gds (flow/config.mk, flow/ctrl.sdc;
#      CORNERS = slow fast), fresh in build/flow/ (WORK_HOME); nothing is written into $FLOW_HOME
#   3. timing of the routed design at each Liberty corner on its own (flow/ctrl_sta.tcl, one
#      OpenROAD session a corner, only that corner's Liberty loaded): OpenRCX extraction with R and
#      C scaled by 1.11 at slow (1.08 V, 125 C) and 0.89 at fast (1.32 V, -40 C); worst slack from
#      the path reports (flow/ctrl_slack.py, latch borrowing counted as the margin left)
#   4. power of the routed netlist at typical (1.2 V, 25 C, nominal RC) with the activity of the
#      committed stimulus tests/cases/ctrl_power_stim.txt, as flow/ctrl_power.sh does for the
#      synthesised one: Icarus gate-level run (tests/ctrl_power_tb.sv) to a VCD, OpenSTA read_vcd,
#      report_power; the same run on the synthesised netlist, and the output ports of the two
#      compared before every CLK edge (flow/ctrl_vcd_compare.py)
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
lib_typ="$plat/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
rcx="$plat/rcx_patterns.rules"
stim="$root/tests/cases/ctrl_power_stim.txt"
for f in "$lib_slow" "$lib_fast" "$lib_typ" "$rcx" "$stim"; do
    [ -r "$f" ] || { echo "flow: cannot read $f" >&2; exit 2; }
done
out="$root/build/flow"
rm -rf "$out"
mkdir -p "$out/syn" "$out/sta" "$out/power"
t0=$(date +%s)
fail() { echo "flow: $*" >&2; exit 1; }

# 1. synthesis, free flip-flops
CTRL_OUT="$out/syn" yosys -q -l "$out/syn/synth.log" -c "$root/flow/ctrl_synth.tcl" > /dev/null 2>&1 \
    || { tail -20 "$out/syn/synth.log" >&2; fail "synthesis failed"; }
python3 "$root/flow/ctrl_free_ffs.py" "$out/syn/ctrl_flat.json" > "$out/syn/ffs.txt" \
    || fail "flip-flop count failed"
ffs=$(sed -n 's/^free_ffs = \([0-9][0-9]*\)$/\1/p' "$out/syn/ffs.txt")
[ -n "$ffs" ] || fail "no free_ffs"

# 2. ORFS, from the synthesised netlist (run in build/flow: OpenRCX and others write to the
# working directory)
cd "$out"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out" \
    SYNTH_NETLIST_FILES="$out/syn/ctrl_net.v" NUM_CORES="$jobs" \
    OPENROAD_EXE="$(command -v openroad)" OPENSTA_EXE="$(command -v sta)" \
    YOSYS_EXE="$(command -v yosys)" finish > "$out/orfs.log" 2>&1 \
    || { tail -30 "$out/orfs.log" >&2; fail "ORFS failed (build/flow/orfs.log)"; }
res="$out/results/ihp-sg13g2/ctrl/base"
for f in 6_final.odb 6_final.gds 6_final.v; do
    [ -s "$res/$f" ] || fail "ORFS left no $f"
done
t_orfs=$(( $(date +%s) - t0 ))
drc=$(python3 -c "import json,sys; print(json.load(open(sys.argv[1]))['detailedroute__route__drc_errors'])" \
    "$out/logs/ihp-sg13g2/ctrl/base/5_2_route.json") || fail "no route DRC count"
grep -q "pre_floorplan: dont_touch on 14 clock gates" "$out/logs/ihp-sg13g2/ctrl/base/2_1_floorplan.log" \
    || fail "the clock gates were not kept (no dont_touch line in the floorplan log)"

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
sta_corner typ "$lib_typ" 1.0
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

# 4. power of the routed netlist, typical corner, the committed stimulus
cd "$out/power"
python3 "$root/flow/ctrl_cells_fn.py" "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog" cells_fn.v
iverilog -g2012 -o power_tb.vvp "$root/tests/ctrl_power_tb.sv" "$res/6_final.v" cells_fn.v \
    > iverilog.log 2>&1 || { cat iverilog.log >&2; fail "iverilog failed on the routed netlist"; }
vvp -n power_tb.vvp +stim="$stim" +vcd="$out/power/ctrl_power.vcd" > sim.log 2>&1 \
    || { cat sim.log >&2; fail "gate-level run failed"; }
periods=$(sed -n 's/^periods = \([0-9]*\)$/\1/p' sim.log)
glitches=$(sed -n 's/^glitches = \([0-9]*\)$/\1/p' sim.log)
[ -n "$periods" ] && [ "$periods" -gt 0 ] && [ -n "$glitches" ] || fail "gate-level run did not finish"
period=$(sed -n 's/^# *period_ns=\([0-9.eE+-]*\).*/\1/p' "$stim" | head -1)
[ -n "$period" ] || period=244.140625
CTRL_NET="$res/6_final.v" CTRL_VCD="$out/power/ctrl_power.vcd" CTRL_PERIOD="$period" \
    CTRL_SPEF="$out/sta/typ/ctrl.spef" \
    sta -no_init -no_splash -exit "$root/flow/ctrl_power.tcl" > sta.log 2>&1 \
    || { cat sta.log >&2; fail "report_power failed"; }
# the same run on the synthesised netlist: the routed one must give the same outputs
iverilog -g2012 -o syn_tb.vvp "$root/tests/ctrl_power_tb.sv" "$out/syn/ctrl_net.v" cells_fn.v \
    > iverilog_syn.log 2>&1 || { cat iverilog_syn.log >&2; fail "iverilog failed on the synthesised netlist"; }
vvp -n syn_tb.vvp +stim="$stim" +vcd="$out/power/syn.vcd" > sim_syn.log 2>&1 \
    || { cat sim_syn.log >&2; fail "gate-level run of the synthesised netlist failed"; }
python3 "$root/flow/ctrl_vcd_compare.py" syn.vcd ctrl_power.vcd > compare.txt \
    || { cat compare.txt >&2; fail "output comparison failed"; }
mism=$(sed -n 's/^output_mismatches = \([0-9]*\)$/\1/p' compare.txt)
nsamp=$(sed -n 's/^compared_samples = \([0-9]*\)$/\1/p' compare.txt)
[ -n "$mism" ] && [ -n "$nsamp" ] && [ "$nsamp" -gt 0 ] || fail "no output comparison figures"
unannot=$(awk '$1 == "unannotated" {print $2}' sta.log)
[ "$unannot" = "0" ] || fail "activity of $unannot pins not in the VCD"
read -r pint psw pleak ptot < <(awk '$1 == "Total" && NF >= 5 {print $2, $3, $4, $5; exit}' sta.log) \
    || fail "no Total line in report_power"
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
awk -v i="$pint" -v s="$psw" -v l="$pleak" -v t="$ptot" -v p="$periods" -v g="$glitches" 'BEGIN {
    printf "power_uw = %.4f\n", t * 1e6
    printf "power_internal_uw = %.4f\n", i * 1e6
    printf "power_switching_uw = %.4f\n", s * 1e6
    printf "power_leakage_uw = %.4f\n", l * 1e6
    printf "power_periods = %d\n", p
    printf "glitches = %d\n", g }'
echo "compared_samples = $nsamp"
echo "output_mismatches = $mism"
grep '^# mismatch' compare.txt || true
echo "cells = $cells"
echo "cell_area_um2 = $cell_area"
echo "core_area_um2 = $core_area"
echo "die_area_um2 = $die_area"
echo "orfs_s = $t_orfs"
echo "flow_s = $t_all"
