# nova-hush

nova-hush is the always-on voice-activity channel of a wearable hearing-and-health patch: a 5-bit,
second-order, quasi-passive error-feedback noise-shaping SAR ADC on IHP SG13G2 (sg13_lv MOS, cap_cmim,
rsil, rhigh). It converts at 512 kS/s (OSR 32 over 8 kHz) from an eight-phase 4.096 MHz clock, with a
1.0 V reference and a +-1.0 V differential full scale, and aims at 70 dB SNDR in 8 kHz for at most
25 uW. The loop filter shares each residue onto passive capacitors (Cr1 = 2 C_LF, Cr2 = Cr3 = C_LF,
C_LF = C_DAC/8); a duty-cycled open-loop residue amplifier restores the charge lost in the sharing at a
gain G0 near 11, and trims its own gain at every power-up with a two-pass, offset-cancelled
successive-approximation search on a 5-bit tail DAC. The design grows from the doctoral thesis "Design
of an Ultra-Low Power Quasi-Passive Error-Feedback Noise-Shaping SAR Converter for Audio Activity
Detection" (chapter 2, the architecture and the residue amplifier).

This is the first whole converter in transistors at the typical corner (issue 2): every block is a
first cut, the controller calibrates and converts, and each transistor row of the specification has its
bench. Corners, mismatch, the layout of the core, the behavioural model and the controller's flow follow;
what is not met or not built is listed in `signoff/pending`.

## Block diagram

    VINP/VINN --TG--> bottom plates | CDAC 2 x 16 x 1 pF | top plates VTP/VTN --+--> comparator (StrongARM, PMOS in) --COMP--> controller
                 VCM, VREFP, VREFN ^  (cells/cdac.spice)                      |    (cells/comp.spice)                     (rtl/ctrl.sv, d_cosim)
                                                                              |                                               |
                    Cr1 (4 pF), Cr2 | Cr3 (2 pF) a side, joined second plates <-+--> residue amplifier --> store in P7          | 47 controls
                    (cells/lf_caps.spice, cells/lf_switch.spice)                 (cells/ra.spice, ra_trim, ra_bias)             v
                                                                              switch drivers, break before make (cells/drv.spice, drv_late.spice)

Ports, levels and the phase tables: `docs/interfaces.md`. The plan: nova-hush architecture (shared
design documents); the review findings R1..R13 and where each is covered: `docs/review.md`.

## Results

<!-- results -->
Figures from the sign-off run of 2026-12-20 (signoff run signoff/nova_hush.toml, commit a4c2455, clean clone, 4896 s on 8 cores); each cell is the least .. greatest value over the row's samples and inputs at that corner (one value where the row runs once).

| row | limit | tt | ss_cold | ff_hot | state |
|---|---|---|---|---|---|
| RA gain after trim (%) | -3 to 3 | -3.469 .. 1.365 (8) | -3.013 .. 0.6797 (8) | -1.206 .. 1.541 (8) | missed (2 of 24 samples); pending |
| calibration time (conversions) | <= 20 | 13 | 13 | 13 | met |
| DC error, mean of 16 words (LSB) | -0.5 to 0.5 | -0.0425 .. 0.0375 (18) | -0.0425 .. 0.0875 (17) | -0.0425 .. 0.0825 (18) | met in 53 of 54 runs; one run gave no value; pending |
| SNDR at -2 dBFS, model (dB) | >= 70 | - | - | - | no bench yet; pending |
| power at 1.2 V, 27 C (uW) | <= 25 | 21.9 | - | - | met |
| loop-filter coefficients, model vs transistors (%) | <= 2 | - | - | - | no bench yet; pending |
| controller bench (failures) | 0 | 0 | - | - | met (326 checks) |
| controller setup slack (ns) | >= 0 | - | - | - | no bench yet; pending |
| controller hold slack (ns) | >= 0 | - | - | - | no bench yet; pending |
| stretch: SNDR, model (dB) | >= 76 | - | - | - | no bench yet (stretch) |
| stretch: comparator offset (mV, values; sigma in the state) | sigma <= 4 | - | - | - | met: sigma 1.04 mV over 30 samples (stretch) |
| reported: RA gain before trim, code 16 (%) | none | 2.634 .. 16.21 (8) | -5.733 .. 10.28 (8) | -0.8132 .. 7.814 (7) | reported; 23 of 24 runs gave a value |
<!-- /results -->

The table is written by `scripts/results_table.py` from the sign-off run's `spec/values.csv`; "state" is
what that run's `signoff` said of the row, and `signoff/pending` says why each open row is open.

Single runs at the nominal corners while designing (`signoff sim signoff/nova_hush.toml BENCH --corner C
--samples 0`, 2026-12-19/20, the cells of this commit unless said):

| bench, corner | figures |
|---|---|
| cal, tt / ss_cold / ff_hot | gain error +2.04 / -2.71 / +0.71 %, trim 15 / 17 / 18, 13 conversions to DVALID, G0 11.53 / 11.53 / 11.90 (before the calibration reset moved to P4..P5) |
| cal, ss_cold, 8 mismatch samples | gain error -3.01 .. +0.68 %, trim 13 .. 20 (after that change) |
| untrimmed, tt | g - 1 = +6.0 % at code 16 (trial deck with the d_cosim delay of this commit) |
| dc, tt, vin = 0.6 V | err +0.088 LSB (mean 25.19 against 25.10), trim 15 |
| power, tt | 21.9 uW: VDDA (RA, bias) 13.5, comparator 1.17, drivers 1.06, VREFP 3.00, VCM and VCMT absorb (counted 0), controller 3.14 (Yosys + OpenSTA on this run's activity); the sign-off run gave the same parts within 0.02 uW |

Block benches (`signoff sim signoff/blocks.toml BENCH --corner C`):

| bench | figures | cells |
|---|---|---|
| drv_timing | make 3.2 to 4.0 ns, break 0.3 to 0.8 ns; drv_late breaks 1.5 to 2.1 ns after drv and 0.8 ns or more before any make (three corners) | this commit |
| comp_char, compos | decision 19 / 22 / 19 ns at 1 mV (tt / ss_cold / ff_hot); 1.24 uW at tt; noise estimate 0.20 mV rms; offset sigma 1.04 mV (30 samples, tt) | this commit |
| cdac_settle, ss_cold | sampling 13.2 time constants in P0; largest DAC-step error 1.9 mV at the decision | this commit |
| ra_store, tt | stored gain 11.90 at +-s (code 16), settled fraction 0.991 (4.7 time constants), compression 2.40 % at +-s, 25.9 pJ a store, RA 13.3 uW and bias 0.76 uW at 512 kS/s; gain against code 0..31 monotonic, 6.81 to 15.72 (-42.8 / +32.2 % of code 16, about 0.3 a code) | this commit (run 2026-12-20) |
| ra_store, three corners | settled fraction 0.956 / 0.868 / 0.997, 3.1 / 2.0 / 5.8 time constants; hold droop 0.0066 LSB at ff_hot; offset sigma 0.34 mV (16 samples, tt) | before VB lost its decoupling capacitor and the units went from eleven to nine fingers; not rerun |
| ra_start, ss_cold | RA tail within 0.5 % 4.1 us after a 10 us supply ramp | this commit |

## Use

Operating conditions this first cut was built for: VDD 1.08 to 1.32 V, 0 to 70 C; VREFP = 1.0 V,
VREFN = VSS, VCM = 0.5 V, VCMT = 0.3 V from the bench; CLK 4.096 MHz. Hold RST_N low for at least 10 us
after the supply is valid (the residue amplifier's bias settles in 4.1 us at ss_cold); the cal bench
ramps the supplies from zero in 10 us and releases reset 10 us later. TEST (read at reset release): 00
calibrate then convert, 01 trim = TRIM_IN then convert, 10 calibrate then repeat the gain probe, 11
calibrate then convert with a one-unit residue step every 8th conversion. DVALID rises 13 conversions
after reset release in 00, 10, 11.


Tools the project needs on PATH: `signoff` (the sign-off command), ngspice 45 with d_cosim and
`ngspice vlnggen`, Verilator, Icarus Verilog, Yosys (read_slang built in), OpenSTA (`sta`), Python 3.11
with the packages in `requirements.txt`, and the IHP SG13G2 kit under `$PDK_ROOT`.

    make build   # the controller as a d_cosim library: build/cosim/ctrl_cosim.so
    make demo    # the converter at tt on 0.03 V: calibration, the trim found and the first words
    make test    # the whole sign-off: signoff run signoff/nova_hush.toml

The whole sign-off (`make test`, the same as `.ci/run`) took 4896 s (82 minutes) on 8 cores in a clean
clone on 2026-12-20, over the plan's 75 minutes (R13; pending). Its verdict then was SIGNOFF FAIL only
because `signoff/pending` was still empty; the pending list was written from that run's failures
afterwards and checked for syntax, not by another whole run.

`make demo` on 2026-12-20 (this commit's cells, tt, vin = 0.03 V): reset released at 3.06 us, CAL_DONE
after 11 conversions, DVALID after 13, trim T = 15, first words 15 17 15 17 15 17 15 16 17 15 16 16 17 15
16 16, mean 15.938 against the ideal 15.980.

`make test` is the project's sign-off. Its last line is the verdict: only `SIGNOFF PASS` is signed
off; `SIGNOFF OPEN` means all that failed is on the pending list (`signoff/pending`), which CI prints.
`.ci/run` installs the Python packages, runs `make test` and prints the pending list.

## Files

| path | what |
|---|---|
| cells/*.spice | one block a file: cdac, lf_caps, lf_switch, ra, ra_trim, ra_bias, comp, drv, drv_late; the top nova_hush.spice (instances only) |
| rtl/ctrl.sv, rtl/ctrl_cosim.sv | the controller and its co-simulation wrapper |
| benches/ | the sign-off benches (cal, untrimmed, dc, power, compos) and the block benches (ra_*, cdac_settle, comp_char, drv_timing) |
| tests/ctrl_tb.sv | the controller's self-checking Verilator bench (scripts/ctrl_bench.sh) |
| scripts/ | build, demo, controller bench and controller power (Yosys + OpenSTA) |
| signoff/ | nova_hush.toml (the sign-off: benches, cells), the locked nova_hush.limits.toml, pending; blocks.toml (block benches for designing, not the sign-off) |
| docs/ | interfaces.md, review.md (R1..R13), design-notes.md, design_review.rst (second review of the plan) |
