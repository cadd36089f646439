#!/usr/bin/env bash
# nova-hush demo: the whole converter at tt on a DC input of 0.03 V (transistors, controller in d_cosim):
# the start-up calibration, the trim it found and the first words. Uses the dc bench through signoff.
set -euo pipefail
cd "$(dirname "$0")/.."
vin=${VIN:-0.03}
signoff sim signoff/nova_hush.toml dc --corner tt --samples 0 --at vin="$vin"
run=$(ls -d build/signoff/nova_hush.sim.dc/spec/dc/tt* | head -n 1)
python3 scripts/demo_words.py "$run/wave.txt" "$vin"
