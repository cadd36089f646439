# nova-hush datasheet

5-bit, second-order, quasi-passive error-feedback noise-shaping SAR ADC on IHP SG13G2: the always-on
voice-activity channel of a wearable hearing-and-health patch. 512 kS/s, OSR 32 over 8 kHz, +-1.0 V
differential full scale, at most 25 uW; the residue amplifier trims its own gain at every power-up.

Every figure here names the run that made it. "CI's sign-off" is `bash .ci/run` (which runs `make test`)
in a clean clone; "the whole sign-off" is `make signoff-full`. Figures marked *model* come from the
behavioural model (model/) with its parameters from its own transistor runs at that corner; all others
come from transistor simulations of the converter or of its blocks. The plots are made by
`scripts/datasheet_plots.py` from the runs it names (committed PNGs in docs/).

<!-- datasheet:summary -->
| | tt | ss_cold | ff_hot | limit | source |
|---|---|---|---|---|---|
| SNDR at -2 dBFS over 8 kHz, 3-sigma CDAC draw (dB) | 74.6 | **73.1** | 73.6 | >= 70 (stretch >= 76: not met) | *model*, CI's sign-off of commit f7b065b (2026-12-21) |
| SNDR, median CDAC draw (dB) | 77.8 | 75.4 | 76.1 | | *model*, same runs |
| power at 1.2 V, 27 C (uW) | 24.33 | | | <= 25 | power bench, CI's sign-off of commit f7b065b (2026-12-21) |
| RA gain after the start-up trim (%), 8 samples a corner | -0.80 .. +0.10 | -0.85 .. +0.41 | -1.01 .. +0.65 | -3 .. +3 | cal bench, drawn core extracted, CI's sign-off of commit f7b065b (2026-12-21) |
| conversions from reset to valid words | 13 | 13 | 13 | <= 20 | cal bench, same runs |
| DC error, mean of 16 words at -0.6 / 0.03 / 0.6 V (LSB) | -0.025 / -0.043 / -0.038 | the same | the same | +-0.5 | dc bench, nominal devices, commit 0e4e52e (not in CI; with mismatch see the rows) |
| loop-filter coefficients, model against transistors (%) | 0.13 | 0.09 | 0.38 | <= 2 | coef bench, CI's sign-off of commit f7b065b (2026-12-21) |
| controller: setup / hold slack (ns), slow and fast Liberty | 7.26 / 0.096 | | | >= 0 | flow bench, CI's sign-off of commit f7b065b (2026-12-21) |
| comparator offset sigma (mV), 30 samples | 1.04 | | | <= 4 (stretch) | compos, CI's sign-off of commit f7b065b (2026-12-21) |
| RA tail settled after a 10 us supply ramp (us), 4 samples a corner | 2.41 .. 2.50 | 3.33 .. 4.01 | 1.53 .. 1.61 | <= 10 | ra_start bench, drawn core extracted, CI's sign-off of commit f7b065b (2026-12-21) |
<!-- /datasheet:summary -->

## What it is

A bottom-sampling differential binary CDAC (16 units Cu = 1.3 pF a side, VCM-based switching) is the SAR
converter's DAC. After each conversion the residue on the top plates is amplified by an open-loop
residue amplifier (RA: a PMOS pair in weak inversion with rhigh loads, enabled for one clock phase) and
stored on three passive loop-filter capacitor pairs (Cr1 = 2 C_LF, Cr2 = Cr3 = C_LF, C_LF = C_DAC/8,
used ping-pong). At the next conversion's start Cr1 and the pair that holds the residue of two
conversions ago (crossed) are shared onto the top plates. The charge lost in that sharing is restored
by the RA's gain G, and with G = G0 the quantization noise is shaped by (1 - z^-1)^2. The RA's gain is
set by a 5-bit tail-current trim that a start-up calibration searches (two passes of successive
approximation on a known residue step, offsets cancelled), so G = G0 within the trim's step.

    VINP/VINN --TG--> CDAC 2 x 16 x 1.3 pF --top plates--+--> comparator (StrongARM) --> controller --> DOUT[4:0], DVALID
                       VCM / VREFP / VREFN               |                              (SystemVerilog, 4.096 MHz)
                                                         +--> Cr1, Cr2 | Cr3  <-- store -- residue amplifier (trimmed)

## Pins

| pin | dir | level | function |
|---|---|---|---|
| VINP, VINN | in | VCM +- 0.5 V | differential input, full scale +-VREFP (vin = VINP - VINN); sampled in P0 through transmission gates |
| VREFP | in | 1.0 V | DAC reference (VREFN is VSS); its charge counts in the power row |
| VCM | in | 0.5 V | input common mode and the bottom plates' mid level |
| VCMT | in | 0.3 V | top-plate and loop-filter reset level (headroom for the PMOS inputs at 1.08 V) |
| VDD, VSS | supply | 1.2 V (1.08 to 1.32 V) / 0 | one supply for the analog core, the comparator, the drivers and the controller |
| CLK | in | 0 / VDD | 4.096 MHz; one conversion is eight periods P0..P7 |
| RST_N | in | 0 / VDD | active low; clears the trim and the search |
| TEST[1:0] | in | 0 / VDD | read at reset release: 00 calibrate then convert; 01 trim = TRIM_IN, no calibration; 10 calibrate, then repeat the gain probe; 11 calibrate, then convert with a one-unit residue step every 8th conversion |
| TRIM_IN[4:0] | in | 0 / VDD | the trim code in TEST 01 |
| DOUT[4:0] | out | 0 / VDD | the word w = 0..31, standing for (w - 15.5) LSB, LSB = 2 VREFP / 32 = 62.5 mV; changes at the rise of P0 |
| DVALID | out | 0 / VDD | words are valid from its rise on |
| CAL_DONE | out | 0 / VDD | the trim is final |
| CAL_FAIL | out | 0 / VDD | a search pass ended at code 0 or 31 (a flag only: the trim is still set and DVALID still rises) |

Ports of every block, the phase tables and the controller's co-simulation wrapper: docs/interfaces.md.

## Operating conditions

| quantity | min | typ | max |
|---|---|---|---|
| VDD | 1.08 V | 1.2 V | 1.32 V |
| temperature | 0 C | 27 C | 70 C |
| VREFP | | 1.0 V | |
| VCM / VCMT | | 0.5 V / 0.3 V | |
| CLK | | 4.096 MHz | |
| source resistance at VINP, VINN | | 100 ohm (the benches') | |

The signed-off corners: tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, 0 C, passives wcs), ff_hot (ff, 1.32 V,
70 C, passives bcs). The crossings the ranges allow were run on each block's shortest bench
(docs/design_review.rst).

## Timing and start-up

- Conversion: eight CLK periods (1.953 us): sample in P0; decisions at the falls of P1..P5; the final DAC
  level (w - 15.5) LSB at P6; the residue stored in P7 (the RA is on for P7 only); DOUT at the next P0.
- Supply to reset release: hold RST_N low for at least 10 us after VDD is valid. The RA's tail is within
  0.5 % of its final current 1.5 to 4.1 us after a 10 us supply ramp (row bias_startup: tt 2.41 .. 2.50,
  ss_cold 3.33 .. 4.01, ff_hot 1.53 .. 1.61 us over 4 mismatch samples each, drawn core extracted;
  `signoff sim signoff/nova_hush.toml ra_start`, commit 0e4e52e; 0.79 .. 4.02 us on 24 further samples at
  ss_cold).
- Calibration: CAL_DONE rises at P0 of conversion 11 after reset release, DVALID at P0 of conversion 13
  (13 conversions, 25.4 us; row cal_conversions: 13 at every corner and sample of CI's sign-off).
- TEST 01: CAL_DONE at the first CLK rise, DVALID two conversions later.
- Recalibrate (a reset pulse: 13 conversions) after VDD or the die temperature has moved since the last
  calibration: the trim holds only near the VDD and die temperature at which it was found (see "Gain
  drift after trim").

## The nominal gain G0

The loop regenerates exactly when G = G0 = C_S / C_LF, with C_S = C_DAC + 3 C_LF + C_p the top plate's
capacitance while the loop filter is shared (model/charge_sharing.py). With C_LF = C_DAC/8,

    G0 = 11 + 8 C_p / C_DAC.

<!-- datasheet:g0 -->
The capacitances are measured, never read from the capacitor list. The model bench (benches/model.py)
switches the half-LSB unit at the top plates with both CDAC sides, the loop-filter switches and
capacitors, the RA and the comparator attached: C_S = Cu (VREFP - VCM) / s. The coefficient bench reads the
same step inside a converter transient (TEST 11). Each loop-filter capacitor's outer plate also has
capacitance of its own to ground, C_o (about 99 fF on Cr1's plate and 50 fF on Cr2's or Cr3's, wiring and
switch junctions), which stores the residue with the capacitor and shares it. The share that regenerates
the loop's gain at DC is therefore G (C_LF + C_o1 - C_ok) / C_S, and the trim's target is

    G0 = C_S / (C_LF + C_o1 - C_ok)        (C_S / C_LF without the plates' own capacitance)

<!-- datasheet:g0table -->
| | tt | ss_cold | ff_hot |
|---|---|---|---|
| Cu (pF), an AC run of one unit | 1.300 | 1.430 | 1.171 |
| C_S from the half-LSB unit's step (pF) | 29.73 | 32.59 | 26.88 |
| C_p = C_S - 22 Cu (pF) | 1.123 | 1.137 | 1.114 |
| Cr1 / Cr_k as drawn (pF) | 5.211 / 2.606 | 5.729 / 2.865 | 4.694 / 2.347 |
| C_o1 / C_ok, the outer plates' own (fF) | 98.8 / 50.3 | 98.9 / 50.4 | 98.6 / 50.2 |
| G0 = C_S / C_LF, capacitor ratios with C_p | 11.43 | 11.40 | 11.48 |
| G0 with the plates' own capacitance (the trim's target) | 11.22 | 11.21 | 11.24 |

From the model bench's own runs in CI's sign-off of commit 89ad237 (2026-12-21) (benches/model.py, deck cs; nominal devices). The coefficient
bench's step inside the converter transient gives C_p 1.11 / 1.10 / 1.09 pF (same run). The calibration
does not need G0's value: it sets the charge Cr1 and Cr2 give back against three units of the DAC, so
whatever the capacitors are, it trims to G (Cr1 + C_o1 + Cr2 + C_o2) / C_S = 3 at +-s, which is G = G0
with the plates' own capacitance (architecture, "Start-up calibration").
<!-- /datasheet:g0table -->
<!-- /datasheet:g0 -->

## Specification rows

<!-- datasheet:rows -->
Every row of the specification with its figure at each corner, from CI's sign-off of commit f7b065b (2026-12-21) (`bash .ci/run` in a clean
clone, 1198 s on 8 cores) unless said. The converter's rows simulate the drawn core extracted (lf_caps,
ra, ra_trim) and the other blocks' schematics.

| row | limit | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|---|
| RA gain after trim, on extracted transistors (%) | -3 .. 3 | -0.80 .. +0.10 (8) | -0.85 .. +0.41 (8) | -1.01 .. +0.65 (8) | CI, cal; all 24 within the plan's +-1.5 % |
| calibration time (conversions) | <= 20 | 13 (8) | 13 (8) | 13 (8) | CI, cal |
| DC error, mean of 16 words (LSB) | -0.5 .. 0.5 | -0.0425 .. -0.025 (3) | -0.0425 .. -0.025 (3) | -0.0425 .. -0.025 (3) | `signoff sim -j 8 signoff/nova_hush_full.toml dc --corner tt,ss_cold,ff_hot --samples 0 --at vin=-0.6,0.03,0.6`, nominal devices, commit 0e4e52e; with 6 mismatch samples: tt on the cells before the bias change (commit 0a503f0) -0.0875 .. +0.025 (16 of 18 runs, `signoff sim -j 8 signoff/nova_hush_full.toml dc --corner tt`, 2026-12-21); older cells -0.0875 .. +0.025 (ss_cold; commit c00010a), -0.0875 .. -0.025 (ff_hot; commit 7b1de04). Not in CI (time; pending) |
| SNDR at -2 dBFS, model (dB) | >= 70 | 74.62 | 73.10 | 73.65 | CI, model |
| power at 1.2 V, 27 C (uW) | <= 25 | 24.33 | | | CI, power |
| loop-filter coefficients (%) | <= 2 | 0.129 | 0.089 | 0.384 | CI, coef |
| bias start-up: tail settled after the supply ramp (us) | <= 10 | 2.41 .. 2.50 (4) | 3.33 .. 4.01 (4) | 1.53 .. 1.61 (4) | CI, ra_start (drawn core extracted) |
| controller bench (failures) | 0 | 0 | | | CI, ctrl (326 checks, every TEST mode, a reset mid-search) |
| controller setup / hold slack (ns) | >= 0 | 7.26 / 0.096 | | | CI, flow (slow 7.26 / 0.325, fast 8.79 / 0.096) |
| stretch: SNDR, model (dB) | >= 76 | 74.62 | 73.10 | 73.65 | CI, model: **not met** |
| stretch: comparator offset sigma (mV) | <= 4 | 1.044 (30) | | | CI, compos |
| reported: RA gain before trim, code 16 (%) | none | -2.78 .. +7.80 (8) | -14.25 .. -4.72 (8) | +1.11 .. +8.68 (8) | CI's sign-off of commit 613b58a (the same cells; now in the whole sign-off only) |

Unmet: the stretch SNDR (76 dB) at every corner. The loop's gain at DC at the worse neighbouring trim code
ends 1.7 / 2.4 / 2.1 % above 1 (model bench), because the search aims the chord gain at +-s while the
residues, spread over +-s, see about 2c/5 more (c the RA's compression at +-s: 2.5 / 3.5 / 3.4 %), and the
leaked quantization noise (-78.5 / -76.2 / -76.4 dBc) adds to the CDAC's mismatch distortion at its
3-sigma draw (-77.1 dBc). Open items are listed in signoff/pending.
<!-- /datasheet:rows -->

## Curves

<!-- datasheet:curves -->
All curves are drawn by `python3 scripts/datasheet_plots.py --ra-store build/ds/rs --power
$CI --dc build/ds/dc_tt build/ds/dc_sf --model $CI --sine build/s7/tt16@647edb3 build/s7/ff@647edb3 ...`
with $CI = the sign-off folder of CI's sign-off of commit 89ad237 (2026-12-21) (build/signoff/nova_hush of its clean clone). The
power bar, the spectrum and the SNDR against amplitude were drawn again by `--power $CI2 --model $CI2`
alone, $CI2 being the same folder of CI's sign-off of commit f7b065b; the comparison with the
transistors (model_vs_*.png) is of 89ad237. Each PNG names its
runs in a footnote. 9 minutes on one core (the comparison's 400 phases and the amplitude sweep's 1000
draws a point dominate).

**Output spectrum** at -2 dBFS, 1031 Hz, 16384 words, on the model at the worst corner (ss_cold), the
3-sigma and the median CDAC draw (*model*, CI's sign-off of commit f7b065b):

![spectrum](ds_spectrum.png)

**SNDR against input amplitude** at ss_cold (*model*, 1000 CDAC draws a point, the 3-sigma draw and the
median; CI's sign-off of commit f7b065b): 73.1 dB at -2 dBFS, the peak 74.3 dB at -1 dBFS; at 0 dBFS the
loop overloads (40 dB); dynamic range 77.3 dB. The input range for the SNDR row is up to -1 dBFS.

![SNDR against amplitude](model_sndr_amp.png)

**Gain against trim code** at three corners (transistors: ra_store, the RA with ra_trim and ra_bias
storing +-s into lf_caps; ra and ra_trim as schematics, nominal devices; `signoff sim -j 2
signoff/blocks.toml ra_store --corner tt,ss_cold,ff_hot --samples 0`, 2026-12-21, the cells of commit
e301661; the plot is that run's): monotonic; steps 0.97 .. 1.29 % (tt), 1.09 .. 1.35 % (ss_cold), 0.55 ..
1.15 % (ff_hot) of the code-16 gain; ends against code 16 -19.3 / +15.7, -20.7 / +17.4, -16.2 / +10.5 %.
On the cells of commit 0e4e52e (the bias at 2 I_B) every code stores within 0.25 % of these and the
steps and ends move by at most 0.03 %. The drawn core as extracted
stores about 4.6 % more than these schematics at tt and ff_hot (docs/model-vs-transistors.md); the
calibration absorbs it.

![gain against code](ds_gain_vs_code.png)

**DC transfer** after calibration (transistors: dc bench, mean of 16 words at each input, nominal
devices, the final cells, 2026-12-21; runs build/ds/dc_tt and build/ds/dc_sf):

![DC transfer](ds_dc.png)

**Model against transistors** on the benches' own inputs (scripts/model_vs_transistors.py;
docs/model-vs-transistors.md): the model's mean of 16 words equals the converter's in 8 of the 9 final-cell
dc runs and differs by 1/16 LSB in the ninth (aim 0.25 LSB); every robustness-sine run at tt and ff_hot lies
within the model's spread over the sine's phase with no even-order term, so the converter makes no
second harmonic the 128-word run can see (design review F7); the gain against trim code as the model's law
gives it matches the extracted core's ra_store within 0.1 % at the codes the model measured.

![model against dc](model_vs_dc.png) ![model against sine](model_vs_sine.png)
<!-- /datasheet:curves -->

## Power

<!-- datasheet:power -->
At 1.2 V, 27 C, 512 kS/s, averaged over 32 normal conversions of a -2 dBFS 8 kHz sine after the first
valid word (power bench, CI's sign-off of commit f7b065b (2026-12-21)): **24.33 uW** (limit 25).

| line | uW | plan (uW) |
|---|---|---|
| VDDA: residue amplifier, trim, bias | 14.98 | 12 + 1 (lines set for C_DAC near 16 pF; at Cu = 1.3 pF the RA's line gives way) |
| comparator (VDDC) | 1.21 | 1.5 |
| switch drivers (VDDD) | 1.15 | 1.5 |
| reference VREFP (charge of the CDAC) | 3.87 | 3.5 |
| VCM, VCMT (absorb on average; counted 0) | 0 | |
| controller, placed and routed, this run's activity (synthesised: 2.68) | 3.12 | 2.5 |

![power](ds_power.png)

The RA and its bias draw 8.8 uW at ss_cold and 29.4 uW at ff_hot (the bias follows gm R_L; ra_store,
commit 0e4e52e): the power row is stated at 1.2 V and 27 C only.
<!-- /datasheet:power -->

## Gain drift after trim

The trim holds only near the VDD and die temperature at which it was found. The table below gives the
loop gain at a held trim code, the code that the converter's own calibration found at the first
conditions, at converter level with nominal devices (untrimmed bench, TEST 01; `signoff sim
signoff/nova_hush_full.toml untrimmed --corner C --samples 0 --at trim_in=T --at vdd=... or temp=...`,
commit 0e4e52e). The bench reads the gain that the residues see, a little above the chord at +-s that
the calibration sets (signoff/pending, cal_aim), so the change along a row is the figure to read.

| calibrated at | code | held at | loop gain error |
|---|---|---|---|
| tt, 1.2 V, 27 C | 13 | 1.2 V | +0.35 % |
| | | 1.08 V | -3.63 % |
| | | 1.32 V | +3.31 % |
| ff, 1.32 V, 70 C | 12 | 70 C | +1.53 % |
| | | 35 C | +3.54 % |
| | | 0 C | +5.31 % |
| ss, 1.08 V, 0 C | 24 | 0 C | -0.70 % |
| | | 70 C | +1.07 % |

A trim found hot on a fast part leaves the +-3 % of the trimmed-gain row when the part cools to 0 C, and
so does a 10 % change of VDD. The NTF's floor grows with |g - 1| (3 % costs about 75 dB of SQNR at
-2 dBFS, 1.5 % about 81 dB). **Recalibrate (a reset pulse, 13 conversions) after VDD or the die
temperature has moved since the last calibration.**

## Layout

<!-- datasheet:layout -->
The core is drawn in Magic by scripts with the kit's device generators, placement and straps by hand
(layout/*.tcl, `make layout`), each block signed off on its own (DRC, LVS, extraction and one row;
signoff run signoff/BLOCK.toml in CI's sign-off). The controller is placed and routed by ORFS (flow/,
`make flow`). The CDAC, the switches, the comparator, the drivers, the bias and the top are not drawn
yet (signoff/pending, layout_rest).

| block | picture | size (um) | area (um2) | matching |
|---|---|---|---|---|
| loop-filter capacitors lf_caps | ![lf_caps](lf_caps_layout.png) | 210.78 x 271.54 | 57,235 | Cr1 centred, Cr2 and Cr3 either side, dummy ring, P and N mirrored; MIM units spaced and joined by metal; Cr1 : Cr2 : Cr3 within 0.121 % of 2 : 1 : 1 over 30 samples a corner (limit 0.2 %) |
| residue amplifier ra | ![ra](ra_layout.png) | 54.00 x 78.73 | 4,252 | common-centroid input pair, interdigitated rhigh loads; input offset sigma 0.43 / 0.46 / 0.41 mV (tt / ss_cold / ff_hot, 30 samples; limit 0.5 mV) |
| trim branch ra_trim | ![ra_trim](ra_trim_layout.png) | 113.33 x 39.50 | 4,477 | binary fingers interleaved with the fixed part and dummies; tail current at codes 0 and 31 against 16 within 0.072 to 1.631 % of the finger count (3 of 90 values over the 1 % row: pending) |
| controller (standard cells) | ![ctrl](ctrl_layout.png) | 121.3 x 121.3 (die) | 14,713 (die; core 7,145) | 449 cells; no flip-flop on the free clock |

Block figures: the drawn blocks' own sign-off runs of 2026-12-20 (README, drawn core), ra_trim's of
commit 0e4e52e (`signoff run signoff/ra_trim.toml`); the controller's
from its flow bench (flow/flow.sh) in CI's sign-off of commit 89ad237 (the picture: scripts/layout_png.py on that run's GDS, as make ctrl-png does).
<!-- /datasheet:layout -->

## Open items

What is not met or not built is listed, with its best figure, in signoff/pending (CI prints it).
