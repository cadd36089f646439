#!/usr/bin/env bash
# The controller's place and route: RTL to a routed, extracted layout on ihp-sg13g2. Shared by the
# flow bench (flow/flow.sh) and the power bench (benches/power.py), each in its own folder.
#   1. synthesis (flow/ctrl_synth.tcl: the netlist the ctrl bench checks for hazards) and the
#      free-running flip-flop count (flow/ctrl_free_ffs.py), in OUT/syn
#   2. ORFS from that netlist to 6_final.odb / 6_final.gds / 6_final.v (flow/config.mk,
#      flow/ctrl.sdc; CORNERS = slow fast), WORK_HOME = OUT; nothing is written into $FLOW_HOME
#   3. OpenRCX extraction at typical (nominal R and C, typical Liberty; flow/ctrl_sta.tcl), the
#      parasitics that the controller's power reads: OUT/sta/typ/ctrl.spef
# Usage: flow/ctrl_pnr.sh OUT      (OUT is emptied first)
# Prints name = value lines: synth_netlist, routed_netlist, routed_odb, routed_spef (paths),
# free_ffs, route_drc_errors, orfs_s. Exits non-zero if a step fails or a product is missing.
# Environment: PDK_ROOT, FLOW_HOME; FLOW_JOBS (default 2) cores for OpenROAD.
set -euo pipefail
export TMPDIR=/tmp
root=$(cd "$(dirname "$0")/.." && pwd)
[ $# -eq 1 ] || { echo "usage: $0 OUT" >&2; exit 2; }
: "${PDK_ROOT:?PDK_ROOT is not set}"
: "${FLOW_HOME:?FLOW_HOME is not set}"
jobs=${FLOW_JOBS:-2}
for t in yosys openroad sta python3 make; do
    command -v $t > /dev/null || { echo "ctrl_pnr: $t not found" >&2; exit 2; }
done
plat="$FLOW_HOME/platforms/ihp-sg13g2"
lib_typ="$plat/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
rcx="$plat/rcx_patterns.rules"
for f in "$lib_typ" "$rcx"; do
    [ -r "$f" ] || { echo "ctrl_pnr: cannot read $f" >&2; exit 2; }
done
mkdir -p "$1"
out=$(cd "$1" && pwd)
case "$out" in /|"$root"|"$HOME") echo "ctrl_pnr: will not empty $out" >&2; exit 2;; esac
rm -rf "$out"
mkdir -p "$out/syn" "$out/sta"
t0=$(date +%s)
fail() { echo "ctrl_pnr: $*" >&2; exit 1; }

# 1. synthesis, free flip-flops
CTRL_OUT="$out/syn" yosys -q -l "$out/syn/synth.log" -c "$root/flow/ctrl_synth.tcl" > /dev/null 2>&1 \
    || { tail -20 "$out/syn/synth.log" >&2; fail "synthesis failed"; }
python3 "$root/flow/ctrl_free_ffs.py" "$out/syn/ctrl_flat.json" > "$out/syn/ffs.txt" \
    || fail "flip-flop count failed"
ffs=$(sed -n 's/^free_ffs = \([0-9][0-9]*\)$/\1/p' "$out/syn/ffs.txt")
[ -n "$ffs" ] || fail "no free_ffs"

# 2. ORFS, from the synthesised netlist (run in OUT: OpenRCX and others write to the working
# directory)
cd "$out"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out" \
    SYNTH_NETLIST_FILES="$out/syn/ctrl_net.v" NUM_CORES="$jobs" \
    OPENROAD_EXE="$(command -v openroad)" OPENSTA_EXE="$(command -v sta)" \
    YOSYS_EXE="$(command -v yosys)" finish > "$out/orfs.log" 2>&1 \
    || { tail -30 "$out/orfs.log" >&2; fail "ORFS failed ($out/orfs.log)"; }
res="$out/results/ihp-sg13g2/ctrl/base"
for f in 6_final.odb 6_final.gds 6_final.v; do
    [ -s "$res/$f" ] || fail "ORFS left no $f"
done
t_orfs=$(( $(date +%s) - t0 ))
drc=$(python3 -c "import json,sys; print(json.load(open(sys.argv[1]))['detailedroute__route__drc_errors'])" \
    "$out/logs/ihp-sg13g2/ctrl/base/5_2_route.json") || fail "no route DRC count"
grep -q "pre_floorplan: dont_touch on 21 clock gates" "$out/logs/ihp-sg13g2/ctrl/base/2_1_floorplan.log" \
    || fail "the clock gates were not kept (no dont_touch line in the floorplan log)"

# 3. extraction at typical (and the typical corner's timing reports beside it)
CTRL_ODB="$res/6_final.odb" CTRL_LIB="$lib_typ" CTRL_SDC="$root/flow/ctrl.sdc" CTRL_RCX="$rcx" \
    CTRL_RC=1.0 CTRL_OUT="$out/sta/typ" \
    openroad -no_init -no_splash -threads "$jobs" -exit "$root/flow/ctrl_sta.tcl" \
    > "$out/sta/typ.log" 2>&1 || { tail -20 "$out/sta/typ.log" >&2; fail "extraction at typical failed"; }
grep -q "^ctrl_sta: done" "$out/sta/typ.log" || fail "extraction at typical did not finish"
[ -s "$out/sta/typ/ctrl.spef" ] || fail "no typical SPEF"

echo "synth_netlist = $out/syn/ctrl_net.v"
echo "routed_netlist = $res/6_final.v"
echo "routed_odb = $res/6_final.odb"
echo "routed_spef = $out/sta/typ/ctrl.spef"
echo "free_ffs = $ffs"
echo "route_drc_errors = $drc"
echo "orfs_s = $t_orfs"
