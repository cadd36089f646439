#!/usr/bin/env bash
# nova-hush demo: the whole converter at tt on a DC input of 0.03 V (transistors, controller in d_cosim):
# the start-up calibration, the trim it found and the first words. Runs the dc bench of the whole
# sign-off (signoff/nova_hush_full.toml) once, nominal devices, into build/demo.
set -euo pipefail
cd "$(dirname "$0")/.."
vin=${VIN:-0.03}
echo "make demo: one transistor transient of the converter at tt, vin = $vin V (calibration, then 20 words;"
echo "  about 6 minutes on one core, up to 15 with the machine busy); nothing more is printed until it ends"
signoff sim --out build/demo signoff/nova_hush_full.toml dc --corner tt --samples 0 --at vin="$vin"
run=$(ls -d build/demo/spec/dc/tt* | head -n 1)
python3 scripts/demo_words.py "$run/wave.txt" "$vin"
