#!/usr/bin/env bash
# Build the controller's co-simulation library for ngspice d_cosim:
#   build/cosim/ctrl_cosim.so  (from rtl/ctrl_cosim.sv and rtl/ctrl.sv, Verilator via vlnggen)
# Run from anywhere; idempotent (rebuilds from clean); exits non-zero if the .so is not produced.
# vlnggen names its output after the first argument ending in ".v" (with only .sv sources it
# writes a hidden ".so"), so the sources are linked here as .v files.
# Benches must load the library by its absolute path: d_cosim only prints a message and goes on
# when it cannot load it.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
out="$root/build/cosim"
mkdir -p "$out"
cd "$out"
rm -rf ctrl_cosim_obj_dir ctrl_cosim.so _obj_dir .so inputs.h outputs.h inouts.h
ln -sf "$root/rtl/ctrl_cosim.sv" ctrl_cosim.v
ln -sf "$root/rtl/ctrl.sv" ctrl.v
# ngspice runs vlnggen in batch mode; its own verilator calls add -fpic only
ngspice -b -- vlnggen --top-module ctrl_cosim -Wno-fatal --build-jobs 2 ctrl_cosim.v ctrl.v \
    > vlnggen.log 2>&1 || true
if [ ! -s "$out/ctrl_cosim.so" ]; then
    echo "build_cosim: $out/ctrl_cosim.so was not produced; see $out/vlnggen.log" >&2
    tail -20 vlnggen.log >&2
    exit 1
fi
# d_cosim takes the output ports in the order of outputs.h: it must be out_v_hi, out_v_lo
order=$(grep -o 'VL_DATA([0-9]*,[a-z_]*,[0-9]*,[0-9]*)' ctrl_cosim_obj_dir/outputs.h | tr '\n' ' ')
inord=$(grep -o 'VL_DATA([0-9]*,[a-z_]*,[0-9]*,[0-9]*)' ctrl_cosim_obj_dir/inputs.h | tr '\n' ' ')
if [ "$order" != "VL_DATA(,out_v_hi,23,0) VL_DATA(,out_v_lo,30,0) " ] || \
   [ "$inord" != "VL_DATA(16,in_v,9,0) " ]; then
    echo "build_cosim: unexpected port order: inputs [$inord] outputs [$order]" >&2
    rm -f "$out/ctrl_cosim.so"
    exit 1
fi
echo "build_cosim: $out/ctrl_cosim.so (in_v[9:0]; out_v_hi[23:0] = out_v[54:31], out_v_lo[30:0])"
