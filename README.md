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

Where it stands: the whole converter runs in transistors at the three corners with mismatch. The CDAC's
unit capacitor is sized by the model's mismatch part (Cu = 1.3 pF); the residue amplifier was redesigned
for that load (its tail's gate held through every store, a trim of identical fingers, a weak-inversion
pair that keeps the power row). The core is drawn in Magic: the loop-filter capacitors, the residue
amplifier and its trim branch, each signed off on its own (DRC, LVS, extraction, one row); the
converter's sign-off simulates the drawn core extracted (`make extracted`). The behavioural model
(model/, one file a mechanism, its parameters from its own transistor runs at each corner) gives the
SNDR row; the coefficient bench sets model and transistors side by side on the loop filter; the
controller is placed and routed by ORFS (flow/) and timed at the kit's slow and fast Liberty corners.
The datasheet is `docs/datasheet.md`. What is not met or not built is listed in `signoff/pending`.

## Block diagram

    VINP/VINN --TG--> bottom plates | CDAC 2 x 16 x 1.3 pF | top plates VTP/VTN --+--> comparator (StrongARM, PMOS in) --COMP--> controller
                 VCM, VREFP, VREFN ^  (cells/cdac.spice)                        |    (cells/comp.spice)                     (rtl/ctrl.sv, d_cosim)
                                                                                |                                               |
        Cr1 (5.2 pF), Cr2 | Cr3 (2.6 pF) a side, joined second plates <---------+--> residue amplifier --> store in P7          | 47 controls
        (cells/lf_caps.spice, drawn by layout/lf_caps.tcl; cells/lf_switch.spice)    (cells/ra.spice, ra_trim, ra_bias)             v
                                                                                switch drivers, break before make (cells/drv.spice, drv_late.spice; trim bits: trim_inv.spice)

Ports, levels and the phase tables: `docs/interfaces.md`. The plan: nova-hush architecture (shared
design documents); the review findings R1..R13 and where each is covered: `docs/review.md`.

## Results

<!-- results -->
Figures from CI's sign-off in a clean clone of commit f7b065b (2026-12-21, 1198 s on 8 cores, empty HOME; drawn core extracted); each cell is the least .. greatest value over the row's samples and inputs at that corner (one value where the row runs once).

| row | limit | tt | ss_cold | ff_hot | state |
|---|---|---|---|---|---|
| RA gain after trim (%) | -3 to 3 | -0.8004 .. 0.09672 (8) | -0.8502 .. 0.4125 (8) | -1.01 .. 0.6486 (8) | met at all 24 samples on the drawn core extracted |
| calibration time (conversions) | <= 20 | 13 | 13 | 13 | met |
| DC error, mean of 16 words (LSB) | -0.5 to 0.5 | - | - | - | not run in CI; the same analog cells (commit 0e4e52e) with nominal devices: -0.025 / -0.0425 / -0.0375 LSB at vin -0.6 / 0.03 / 0.6 V at each corner, trims 13 / 24 / 12 (signoff sim -j 8 signoff/nova_hush_full.toml dc --corner tt,ss_cold,ff_hot --samples 0 --at vin=-0.6,0.03,0.6, 2026-12-21); with mismatch only older cells' runs (pending nova_hush:spec:dc_error) |
| SNDR at -2 dBFS, model (dB) | >= 70 | 74.62 | 73.1 | 73.65 | met: worst corner ss_cold (model bench: CDAC mismatch at the 3-sigma draw of 1000, the worse neighbouring trim code) |
| power at 1.2 V, 27 C (uW) | <= 25 | 24.33 | - | - | met (VDDA 14.98, comparator 1.21, drivers 1.15, VREFP 3.87, controller 3.12 as placed and routed) |
| loop-filter coefficients, model vs transistors (%) | <= 2 | 0.1288 | 0.08923 | 0.3844 | met (the plates' own capacitance in the model's share) |
| controller bench (failures) | 0 | 0 | - | - | met |
| controller setup slack (ns) | >= 0 | 7.26 | - | - | met (slow 7.26, fast 8.79 ns) |
| controller hold slack (ns) | >= 0 | 0.096 | - | - | met (slow 0.32, fast 0.096 ns) |
| RA tail settled after the supply ramp (us) | <= 10 | 2.408 .. 2.498 (4) | 3.33 .. 4.006 (4) | 1.53 .. 1.609 (4) | met at all 12 runs on the drawn core extracted |
| stretch: SNDR, model (dB) | >= 76 | 74.62 | 73.1 | 73.65 | missed at every corner (pending sndr_stretch) |
| stretch: comparator offset (mV, values; sigma in the state) | sigma <= 4 | - | - | - | met: sigma 1.044 mV of 30 samples |
| reported: RA gain before trim, code 16 (%) | none | - | - | - | not run in CI: whole sign-off only (last figures: CI's sign-off of 613b58a, -2.78 .. +7.80 / -14.25 .. -4.72 / +1.11 .. +8.68 %; pending untrimmed_spread) |
<!-- /results -->

CI's sign-off: `bash .ci/run` in a clean clone of commit f7b065b (2026-12-21, 8 cores, empty HOME) took
1198 s (20.0 minutes) and ended `SIGNOFF OPEN nova_hush`: 9 of its 10 binding items met, the one open
being dc_error, whose bench CI does not run (pending). The block configurations: lf_caps and ra SIGNOFF
PASS, ra_trim SIGNOFF OPEN (its ratio row at three samples of 90, pending). No run stopped. The
converter's rows are judged with the drawn core extracted (lf_caps as signoff extracts it, ra and
ra_trim on the project's own extraction, fingers merged) and the other seven blocks as schematics;
signoff's table therefore says "met on the schematic" (those blocks are not drawn: pending
layout_rest). CI's sign-off runs every row's bench but dc_error's and the reported stretch row
ra_gain_untrimmed's (both in signoff/nova_hush_full.toml, outside CI). The same configuration without
the start-up bench took 3249 s on commit 89ad237, its cal runs about 6 minutes each against about 2 here
with eight sharing the machine; what changed (the machine's load then, or its speed) was not measured.

The model bench (sndr): its own transistor runs at each corner took 74 to 90 s and the model over 1000
CDAC draws of 16384 words 7 to 9 s (CI's run of f7b065b). In-band lines at -2 dBFS (dBc, that run; tt /
ss_cold / ff_hot): CDAC mismatch harmonics at the 3-sigma draw -77.1 at each; quantization leaked by
the loop's gain error at the worse neighbouring code -78.5 / -76.2 / -76.4; noise (kT/C, the RA's
.noise; an estimate) -95.3 / -94.9 / -94.8; the ideal loop's floor 92.1 dB. Against CI's run of
89ad237 the ss_cold figure rose from 71.44 to 73.10 dB and its leaked quantization fell from -73.4 to
-76.2 dBc (the model's trim search there ends at code 23, worse neighbour 24; the cause of the change
was not analysed). The model and its parameters:
docs/model.md; the model against the transistor converter's own benches: docs/model-vs-transistors.md.

### Unit capacitor (design review F6)

`python3 model/cdac_mismatch.py` (2026-12-20; the model's first part: the second-order error-feedback loop
over drawn DACs, the DAC's error at the chosen word, harmonics 2 to 8 of a -2 dBFS 1031 Hz tone, 16384
words, 4-term Blackman-Harris window; the 3-sigma draw is the 0.135 % quantile of 1000 seeded draws, asked
of three sets of draws):

| Cu (pF) | 3-sigma draw, three sets (dBc) | median (dBc) |
|---|---|---|
| 1.0 (first cut) | -75.94 / -75.05 / -75.19 | -86.6 |
| 1.2 | -76.72 / -75.84 / -75.98 | -87.3 |
| **1.3 (chosen)** | -77.07 / -76.19 / -76.32 | -87.7 |
| 1.4 | -77.40 / -76.51 / -76.67 | -88.0 |

Cu = 1.3 pF is the smallest on a 0.1 pF grid whose 3-sigma draw meets -76 dBc in all three sets (one
set's 0.135 % quantile is about its second-worst draw and moves by about 0.9 dB between sets).

### Power at Cu = 1.3 pF (the plan's lines at this Cu)

The plan's power lines hold for C_DAC near 16 pF; the residue amplifier's load (3 C_LF) and the reference
charge grow with Cu. At 1.3 pF the reference line becomes 4.6 uW and the residue amplifier's 15.6 uW at the
plan's gm/ID, 26.7 uW in all: over the 25 uW row. What gave way is the residue amplifier's linear range:
a moderate-inversion pair (gm/ID 22) held compression at +-s to 1.4 / 1.9 / 2.25 % but drew 18.85 uW
(converter 27.15 uW, power bench at tt on commit 280e965); the pair is back in weak inversion (gm/ID 28.5)
at 14.75 uW with 2.45 / 3.39 / 3.10 % (plan: 2 %; pending `ra_compression`).

Power bench at tt (CI's sign-off of commit d970391, 2026-12-20; TEST 00, 32 conversions of a -2 dBFS
sine after the first valid word): 23.94 uW in all: VDDA (residue amplifier, trim, bias) 14.70,
comparator 1.18, drivers 1.06 (1.15 before six drivers were shared), VREFP 3.87, VCM and VCMT absorb
(counted 0), controller 3.13 (Yosys + OpenSTA on this run's activity). The controller's line (2.5 uW)
is the one still over (pending ctrl_power_line); with the moderate-inversion pair the same bench gave
27.15 uW (VDDA 17.74, commit 280e965).

### Design runs of this commit

Block benches (`signoff sim signoff/blocks.toml BENCH --corner C -j 1`, cells of this commit; ra and
ra_trim as schematics). The ra_store and ra_repeat rows are the final cells' (`signoff sim -j 3
signoff/blocks.toml ra_store --corner tt,ss_cold,ff_hot --samples 0`, likewise ra_repeat, 2026-12-21, the
cells of commit 0e4e52e); the ra_start row is the drawn core's, extracted (`signoff sim -j 3
signoff/nova_hush.toml ra_start --samples 0`, same cells); the other rows are of 2026-12-20 unless said:

| bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| ra_store: RA + bias power (uW) | 15.00 (14.01 + 0.99) | 8.77 (8.18 + 0.59) | 29.37 (27.47 + 1.90) |
| ra_store: time constants in the store / settled fraction | 3.06 / 0.953 | 2.00 / 0.864 | 5.54 / 0.996 |
| ra_store: stored gain at +-s, code 16 (small signal) | 11.04 (11.32) | 10.15 (10.51) | 10.91 (11.26) |
| ra_store: stored gain extrapolated to full settling against DC | -0.11 % | +1.34 % | -1.75 % |
| ra_store: compression at +-s | 2.45 % | 3.46 % | 3.10 % |
| ra_store: trim ends against code 16 | -19.3 / +15.7 % | -20.7 / +17.4 % | -16.2 / +10.5 % |
| ra_store: trim step (least .. largest), monotonic | 0.97 .. 1.30 %, yes | 1.09 .. 1.35 %, yes | 0.55 .. 1.15 %, yes |
| ra_store: held tail gate, step at turn-on / left after a store (mV) | -0.24 / 0.03 | +0.25 / 0.04 | -0.89 / 0.03 |
| ra_store: hold droop of Cr2 over two conversions (LSB) | 0.00015 | 0.00016 | 0.0021 |
| ra_repeat: first store against the 101st (the second against the 100th) | -0.029 % (0.000 %) | -0.128 % (+0.001 %) | +0.001 % (0.000 %) |
| ra_start: tail within 0.5 % after the supply ramp, nominal devices (row bias_startup: 4 samples a corner) | 2.51 us | 3.49 us | 1.59 us |
| ra_store, 8 mismatch samples: offset sigma; untrimmed gain at code 16 | 0.44 mV; -6.5 .. +3.6 % | | |
| ra_cp: the RA's top-plate load a side | 0.90 pF | | |
| comp_char: decision at 1 mV; power (new output latch) | 19.1 ns; 1.30 uW | 22.6 ns; 0.83 uW | 19.1 ns; 2.24 uW |
| drv_timing, drv on the RST load of both sides: make / break (run on a trial branch with this drv) | 3.46 / 0.64 ns | 4.06 / 0.89 ns | 3.36 / 0.52 ns |
| drv_timing: drv_late's break after drv's, bottom-plate sampling (same trial branch) | 1.74 ns | 2.16 ns | 1.58 ns |

The crossed corners (`signoff sim signoff/crossings.toml BENCH --corner ...`, nine corners: ss cold at
1.32 V, ff hot at 1.08 V, ss hot at 1.08 V, sf and fs cold and hot at 1.08 V, ss with bcs passives, ff
with wcs; 2026-12-20; `docs/design_review.rst`): comparator decisions 17.3 to 26.2 ns; drivers make 3.1
to 5.0 ns and break 0.5 to 1.0 ns after their input, break before make everywhere; CDAC sampling and
top reset 17 to 64 time constants in their phase; the tail settles 1.5 to 3.9 us after the supply ramp
(ra_start, cells of commit 0e4e52e);
the residue amplifier stores 2.09 to 5.50 time constants, its stored gain within -2.2 to +1.5 % of DC,
compression 2.38 to 3.36 %. Nothing failed that the locked corners do not already show.

Drift after trim at converter level (nominal devices, the untrimmed bench's loop gain at the code the
calibration found; `signoff sim signoff/nova_hush_full.toml untrimmed --samples 0 --at trim_in=T`, commit
0e4e52e): ff calibrated at 70 C (code 12) +1.53 % there, +3.54 % at 35 C and +5.31 % at 0 C; ss
calibrated at 0 C (code 24) -0.70 % there and +1.07 % at 70 C; tt (code 13) +0.35 % at 1.2 V, -3.63 %
at 1.08 V and +3.31 % at 1.32 V. Recalibrate after VDD or the die temperature has moved (Use).

The drawn core (each `signoff run signoff/BLOCK.toml`, 2026-12-20, ra_trim on commit 0e4e52e; pictures
from `make png`):

| block | size (um) | area (um2) | its row | verdict |
|---|---|---|---|---|
| lf_caps (`docs/lf_caps_layout.png`) | 210.78 x 271.54 | 57,235 | Cr1 : Cr2 : Cr3 within 0.121 % of 2 : 1 : 1 (limit 0.2 %), 30 samples a corner; 652.7 fF of wiring | SIGNOFF PASS |
| ra (`docs/ra_layout.png`) | 54.00 x 78.73 | 4,252 | input offset sigma 0.432 / 0.455 / 0.408 mV (tt / ss_cold / ff_hot; limit 0.5 mV), 30 samples a corner; INP / INN wiring 57.8 / 57.9 fF, OUTP / OUTN 171.9 / 172.3 fF | SIGNOFF PASS |
| ra_trim (`docs/ra_trim_layout.png`) | 113.33 x 39.50 | 4,477 | tail current at codes 0 and 31 against code 16 within 1 % of the finger count: 0.072 to 1.631 %, 3 of 90 values over, sample 22 the worst at every corner (pending `ra_trim:spec:trim_ratio`) | SIGNOFF OPEN |

The converter with the drawn core extracted: CI's sign-off now simulates ra and ra_trim on the project's
own extraction (`make extracted`: Magic's extraction of the flattened layout with every wiring
capacitance, scripts/extract_own.tcl, then scripts/merge_fingers.py merges the parallel fingers into one
device of one finger with m = their count, and drops the shorted dummies): ra 4 MOS and ra_trim 35,
against Magic's 134 and 146 (schematics 4 and 38), with the same 505.3 / 900.7 fF of wiring as signoff's
extraction (ra_trim's as of commit 0e4e52e).
`signoff sim -j 2 signoff/nova_hush.toml cal --corner C --samples 0` (nominal devices, 2026-12-20, cells
and layouts of commit 9fdc64d, two runs at once on the shared machine; tt and ff_hot rerun on commit
0d99fc1, whose netlists are written in a fixed order, gave the same figures in 266 and 259 s):

| corner | trim | gain_err_pct | cal_conversions | wall time (s) | finger by finger (trim, %) | schematics of ra, ra_trim |
|---|---|---|---|---|---|---|
| tt | 12 | -1.255 | 13 | 243 | 12, -1.253 (387 s) | 16, -0.831 (252 s) |
| ss_cold | 26 | +0.402 | 13 | 265 | 26, +0.39 | - |
| ff_hot | 12 | -0.428 | 13 | 282 | 12, -0.43 | - |

Merged, the core costs what the schematics cost and gives the finger-by-finger results (the
finger-by-finger figures at ss_cold and ff_hot are those of the earlier drawn-core configuration, the
same netlists). The untrimmed bench at tt on the drawn core: +3.559 % at code 16 (nominal devices,
358 s). These runs were made before the comparator's step-control watch and the store-switch change; on the final cells CI's sign-off calibrates the drawn core within the row at all 24 samples (the table).

The converter's robustness run (`signoff sim signoff/blocks.toml sine --corner C --at nwords=128`, 142
conversions of a 4 kHz -2 dBFS sine after calibration, nominal devices, 2026-12-20, cells of commit
8d832ab): ran through at tt and ss_cold at the 20 ns step; harmonic 2 / 3 -72.2 / -75.5 dBc and in-band
SNDR estimate 76.0 dB at tt (trim 16); -57.8 / -62.2 dBc and 62.5 dB at ss_cold (trim 25). The 5 ns step
at tt also ran through: -76.2 / -82.1 dBc, 75.5 dB, trim 16. 128 words put the harmonic figures' floor near -73 to -77 dBc for an ideal loop, and higher
by as much as the in-band noise is: at ss_cold the noise is 13.5 dB above tt's (pending `robust_sine`,
`cal_aim`).

The comparator's decisions under the converter decks' step control (design review F4; design notes).
The decks' charge tolerance (chgtol 1e-13, set for the picofarad arrays) is about a hundred times the
charge on the comparator's latch nodes, so the truncation-error control never looked at the latch: gear
took steps of 1 to 1.5 ns through a regeneration whose time constant at the balanced point is about
0.35 ns and held the latch there. On the comparator alone under the decks' options (`signoff sim
signoff/blocks.toml comp_steps --corner C`, nominal devices, commit 7b1de04), of 8 decisions at +-20, +-5,
+-1 and +-0.2 mV, 8 / 6 / 8 were wrong or undecided at tt / ss_cold / ff_hot without the watch and 0 / 0
/ 0 with it. The watch (benches/converter.inc) copies o1 - o2 through an ideal E source onto a 100 pF
capacitor of the deck's own: it loads no node and no supply, and costs about 28 % more time points. It
closes the stops the whole sign-off had at ff_hot: the three stopped cases run through, and all 18
ff_hot dc runs went through (`signoff sim -j 3 signoff/nova_hush_full.toml dc --corner ff_hot`, commit
7b1de04, schematics of ra and ra_trim: -0.0875 .. -0.025 LSB). The robustness sine with the watch (128
words, nominal devices, commit 7b1de04, before the store-switch change below): h2 / h3 -72.2 / -75.5 dBc
and 76.0 dB at tt (trim 16, as without the watch), -59.5 / -64.3 dBc and 63.9 dB at ss_cold (trim 26),
-70.5 / -72.4 dBc and 76.1 dB at ff_hot (trim 17).

Loop gain at DC against the calibration's aim (pending `cal_aim`; design notes). Calibration shares Cr1
and Cr2 straight and sets (2 g1 + g2)/3 at +-s; normal conversions share Cr_k crossed and see 2 g1 - g2 at
DC. At ss_cold Cr2/Cr3's 2u store switches (half Cr1's W/C) took 2.4 % less gain than Cr1 at +-s
(`signoff sim signoff/blocks.toml store_balance --corner ss_cold --at code=25`); with 4u (commit e301661)
G2/G1 is 0.997 at +-s and 1.000 at +-s/4 (within 0.05 % at tt and ff_hot). On the same dc run at
ss_cold (vin 0.03, nominal devices) the loop's gain at DC went from +1.91 % to +0.27 % (at tt from
+0.42 % to +1.39 %, the calibration there ending one code higher, 16 -> 17) and the robustness sine at ss_cold from 62.5 to 82.9 dB in-band SNDR estimate (h2 / h3 -76.4 /
-70.4 dBc, trim 25), but at tt from 76.0 to 69.6 dB (h2 / h3 -66.4 / -75.3 dBc, trim 17: one code
higher, most likely the cause); cal at nominal devices +0.83 % (trim 26) at ss_cold, +0.38 % (17) at tt and -0.46 % (17) at ff_hot, power
24.16 uW at tt (`docs/cal_aim.png`; the whole sign-off is not re-run on this commit).

## Use

Operating conditions: VDD 1.08 to 1.32 V, 0 to 70 C; VREFP = 1.0 V, VREFN = VSS, VCM = 0.5 V, VCMT =
0.3 V from the bench; CLK 4.096 MHz. Hold RST_N low for at least 10 us after the supply is valid (the
residue amplifier's tail settles within 4.1 us of a valid supply at each corner and sample run so far,
row bias_startup); the cal bench ramps the supplies from zero in 10 us and releases reset 10 us later. TEST (read at reset release): 00
calibrate then convert, 01 trim = TRIM_IN then convert, 10 calibrate then repeat the gain probe, 11
calibrate then convert with a one-unit residue step every 8th conversion. DVALID rises 13 conversions
after reset release in 00, 10, 11.

Recalibrate (a reset pulse: 13 conversions) after VDD or the die temperature has moved since the last
calibration: the trim holds only near the VDD and temperature at which it was found (converter-level
drift check, below; datasheet, "Gain drift after trim").


Tools the project needs on PATH: `signoff` (the sign-off command), ngspice 45 with d_cosim and
`ngspice vlnggen`, Verilator, Icarus Verilog, Yosys (read_slang built in), OpenSTA (`sta`), OpenROAD with
ORFS under `$FLOW_HOME`, Magic, KLayout, Python 3.11 with the packages in `requirements.txt`, and the IHP
SG13G2 kit under `$PDK_ROOT`.

    make build   # the controller as a d_cosim library: build/cosim/ctrl_cosim.so
    make demo    # the converter at tt on 0.03 V: calibration, the trim found and the first words (about 6 to 15 minutes)
    make layout  # the drawn blocks from their Magic scripts: build/layout/{lf_caps,ra,ra_trim}.gds
    make png     # the layout pictures in docs/ (KLayout)
    make flow    # the controller placed and routed (ORFS), its slack, flip-flops and power: about 4 minutes
    make test    # CI's sign-off: signoff run signoff/{lf_caps,ra,ra_trim}.toml, then signoff/nova_hush.toml (about 20 minutes)
    make signoff-full  # the whole sign-off with the dc and untrimmed benches (signoff/nova_hush_full.toml), outside CI

CI's sign-off (`.ci/run`, which runs `make test`) took 1198 s (20.0 minutes) in a clean clone of commit
f7b065b with an empty HOME on 8 cores (2026-12-21). The whole sign-off (`make signoff-full`) adds the dc
bench's 54 runs and the untrimmed bench's 24 (about 100 minutes of the machine with the comparator's
step-control watch); it was last run whole on commit c00010a, about two hours (design review F5;
pending sim_time and nova_hush:spec:dc_error).

`make demo` on 2026-12-20 with the first cut's cells (commit 58bcf0f; the same bench on the final cells gave -0.0425 LSB at trim 13, 2026-12-21, pending dc_error), tt, vin = 0.03 V: reset released at 3.06 us, CAL_DONE
after 11 conversions, DVALID after 13, trim T = 15, first words 15 17 15 17 15 17 15 16 17 15 16 16 17 15
16 16, mean 15.938 against the ideal 15.980.

`make test` is CI's sign-off and `make signoff-full` the whole one; `signoff` is the sign-off command
this project needs. The last line of each is the verdict: only `SIGNOFF PASS` is signed off; `SIGNOFF
OPEN` means all that failed is on the pending list (`signoff/pending`), which CI prints. CI's sign-off
runs every row's bench but dc_error's, whose 54 converter runs alone take about 70 minutes of the
machine, and the reported ra_gain_untrimmed's: CI lists dc_error as open, with the figures of its last runs. `.ci/run`
installs the Python packages, runs `make test` and prints the pending list.

## Files

| path | what |
|---|---|
| cells/*.spice | one block a file: cdac, lf_caps, lf_switch, ra, ra_trim, ra_bias, comp, drv, drv_late, trim_inv; the top nova_hush.spice (instances only) |
| layout/lf_caps.tcl, ra.tcl, ra_trim.tcl | the drawn core: Magic scripts with the kit's device generators, placement and straps by hand (`make layout` writes build/layout/*.gds) |
| model/ | the behavioural model, one file a mechanism: quantizer (SAR over the drawn DAC, levels (w - 15.5) LSB, comparator offset), charge_sharing (the loop filter's share, G0, C_p and the plates' own capacitance), residue_amp (gain, compression, clip, offset, trim law), noise (kT/C and the RA's .noise, an estimate), cdac_mismatch (seeded unit draws; the unit capacitor's sizing), loop, spectrum, check (the loop against the plan's figures); docs/model.md |
| rtl/ctrl.sv, rtl/ctrl_cosim.sv | the controller and its co-simulation wrapper |
| flow/ | the controller from RTL to layout: synthesis onto sg13g2_stdcell (ctrl_synth.tcl, ctrl_gates_map.v), the hazard, free flip-flop and cell-function checks, ORFS's configuration (config.mk, ctrl.sdc, clock-tree and track scripts), place and route (ctrl_pnr.sh), timing one corner a session (ctrl_sta.tcl, ctrl_slack.py), power with a run's activity (ctrl_power.sh, ctrl_power.tcl), the bench `flow` (flow.sh) |
| benches/ | the sign-off benches (cal, untrimmed, dc, power, model, coef, compos), the drawn blocks' benches (lf_ratio, ra_os, trim_ratio) and the block benches (ra_store, ra_repeat, ra_start, ra_drift, ra_cp, cdac_settle, comp_char, drv_timing, sine) |
| tests/ctrl_tb.sv | the controller's self-checking Verilator bench (scripts/ctrl_bench.sh); tests/cases/ctrl_power_stim.txt, the committed stimulus of the flow's power figure |
| scripts/ | extract_own.tcl, flatten_gds.py and merge_fingers.py (the own extraction of ra and ra_trim, fingers merged: `make extracted` writes build/extracted-own/), build, demo, the controller bench (ctrl_bench.sh), the transient profile, the layout pictures, the results table (results_table.py), the datasheet's curves (datasheet_plots.py, model_plot.py), the model against the transistors (model_vs_transistors.py, model_sndr_amp.py) |
| signoff/ | nova_hush.toml (the sign-off: benches, cells), the locked nova_hush.limits.toml, pending; lf_caps.toml, ra.toml, ra_trim.toml (each drawn block: DRC, LVS, extraction, its one row); blocks.toml (block benches for designing) and crossings.toml (the crossed corners), neither the sign-off |
| docs/ | datasheet.md (the datasheet), model.md (the model), model-vs-transistors.md, interfaces.md, review.md (R1..R13, F1..F7, F14), design-notes.md, design_review.rst (second review of the plan; the crossed corners), the layout pictures lf_caps_layout.png, ra_layout.png, ra_trim_layout.png, ctrl_layout.png, and the curves (ds_*.png from scripts/datasheet_plots.py, model_*.png, coef_fit.png, cal_aim.png) |
