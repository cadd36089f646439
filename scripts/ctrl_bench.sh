#!/usr/bin/env bash
# Controller bench: builds and runs the self-checking Verilator bench tests/ctrl_tb.sv (DUT
# rtl/ctrl_cosim.sv + rtl/ctrl.sv), synthesises the controller onto sg13g2_stdcell (typical
# Liberty, flow/ctrl_synth.tcl), counts the flip-flops on the free CLK, and checks the mapped
# output decode for static hazards over every input transition the bench produced
# (flow/ctrl_hazards.py). Run from anywhere; products in build/ctrl/.
# Prints: failures = N, checks = M (the bench's, plus two: free_ffs <= 12 (R11) and no hazard),
# free_ffs = K, hazards = H, transitions = T. Exits non-zero if any step cannot run or its output
# cannot be parsed (a failing check is a figure, not an exit status).
# Option: --stim FILE also writes the power stimulus (reset, calibration, 40 normal conversions)
# in the format of flow/ctrl_power.sh; tests/cases/ctrl_power_stim.txt was made this way.
set -euo pipefail
export TMPDIR=/tmp
root=$(cd "$(dirname "$0")/.." && pwd)
stim=""
if [ "${1:-}" = "--stim" ]; then
    [ -n "${2:-}" ] || { echo "usage: $0 [--stim FILE]" >&2; exit 2; }
    stim=$(cd "$(dirname "$2")" && pwd)/$(basename "$2")
fi
: "${PDK_ROOT:?PDK_ROOT is not set}"
for t in verilator yosys python3; do
    command -v $t > /dev/null || { echo "ctrl_bench: $t not found" >&2; exit 2; }
done
lib="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
[ -r "$lib" ] || { echo "ctrl_bench: no Liberty $lib" >&2; exit 2; }
out="$root/build/ctrl"
mkdir -p "$out/syn"
cd "$out"

# 1. bench (two build jobs; Verilator's default flags, no -march)
verilator --binary --timing --build-jobs 2 -Wno-fatal -Wno-DECLFILENAME -Wno-UNUSEDSIGNAL \
    -Wno-ASCRANGE -Wno-WIDTHEXPAND -Wno-ZERODLY --top-module ctrl_tb -Mdir obj_tb \
    "$root/rtl/ctrl.sv" "$root/rtl/ctrl_cosim.sv" "$root/tests/ctrl_tb.sv" -o ctrl_tb \
    > build.log 2>&1 || { tail -30 build.log >&2; echo "ctrl_bench: build failed" >&2; exit 1; }
args=(+trans="$out/trans.txt")
[ -n "$stim" ] && args+=(+stim="$stim")
rc=0
./obj_tb/ctrl_tb "${args[@]}" > bench.log 2>&1 || rc=$?
grep '^FAIL' bench.log || true
bfail=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' bench.log)
bchk=$(sed -n 's/^checks = \([0-9][0-9]*\)$/\1/p' bench.log)
if [ $rc -ne 0 ] || [ -z "$bfail" ] || [ -z "$bchk" ] || [ "$bchk" -eq 0 ]; then
    tail -20 bench.log >&2
    echo "ctrl_bench: bench did not run to its summary (exit $rc)" >&2
    exit 1
fi

# 2. synthesis, free flip-flops
CTRL_OUT="$out/syn" yosys -q -l syn/synth.log -c "$root/flow/ctrl_synth.tcl" > /dev/null 2>&1 \
    || { tail -20 syn/synth.log >&2; echo "ctrl_bench: synthesis failed" >&2; exit 1; }
python3 "$root/flow/ctrl_free_ffs.py" syn/ctrl_flat.json > syn/ffs.txt \
    || { echo "ctrl_bench: flip-flop count failed" >&2; exit 1; }
ffs=$(sed -n 's/^free_ffs = \([0-9][0-9]*\)$/\1/p' syn/ffs.txt)
[ -n "$ffs" ] || { echo "ctrl_bench: no free_ffs" >&2; exit 1; }

# 3. static hazards of the mapped output decode
python3 "$root/flow/ctrl_hazards.py" syn/ctrl_all.json "$lib" trans.txt > hazards.txt \
    || { cat hazards.txt >&2; echo "ctrl_bench: hazard check failed to run" >&2; exit 1; }
haz=$(sed -n 's/^hazards = \([0-9][0-9]*\)$/\1/p' hazards.txt)
ntr=$(sed -n 's/^transitions = \([0-9][0-9]*\)$/\1/p' hazards.txt)
[ -n "$haz" ] && [ -n "$ntr" ] || { echo "ctrl_bench: no hazard figures" >&2; exit 1; }
grep '^hazard:' hazards.txt || true

fail=$bfail
[ "$ffs" -le 12 ] || { echo "FAIL free_ffs = $ffs > 12 (R11)"; fail=$((fail + 1)); }
[ "$haz" -eq 0 ] || { echo "FAIL output decode has $haz static hazards"; fail=$((fail + 1)); }
echo "failures = $fail"
echo "checks = $((bchk + 2))"
echo "free_ffs = $ffs"
cat syn/ffs.txt | grep -v '^free_ffs'
echo "hazards = $haz"
echo "transitions = $ntr"
