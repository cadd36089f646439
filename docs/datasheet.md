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

- Conversion: eight CLK periods (244 ns): sample in P0; decisions at the falls of P1..P5; the final DAC
  level (w - 15.5) LSB at P6; the residue stored in P7 (the RA is on for P7 only); DOUT at the next P0.
- Supply to reset release: hold RST_N low for at least 10 us after VDD is valid (the RA's tail settles
  9.14 us after a valid supply at ss_cold: `signoff sim signoff/blocks.toml ra_start --corner ss_cold`,
  2026-12-20).
- Calibration: CAL_DONE rises at P0 of conversion 11 after reset release, DVALID at P0 of conversion 13
  (13 conversions, 25.4 us; row cal_conversions: 13 at every corner and sample of CI's sign-off).
- TEST 01: CAL_DONE at the first CLK rise, DVALID two conversions later.
- Recalibrate (a reset pulse: 13 conversions) when the die temperature has moved by 35 C since the last
  calibration (see "Gain drift after trim").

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
<!-- /datasheet:g0table -->
<!-- /datasheet:g0 -->

## Specification rows

<!-- datasheet:rows -->
<!-- /datasheet:rows -->

## Curves

<!-- datasheet:curves -->
<!-- /datasheet:curves -->

## Power

<!-- datasheet:power -->
<!-- /datasheet:power -->

## Gain drift after trim

At converter level (second review, case 1; nominal devices; cells of commit 8d832ab, 2026-12-20;
docs/design_review.rst): at ss, calibrated at 0 C and converting with that trim at 70 C, the loop gain
moved +2.82 %; at ff, calibrated at 70 C and converting at 0 C, +2.56 %: about 0.04 % a degree. The
trimmed gain row allows +-3 %, and the NTF's floor grows with |g - 1| (3 % costs about 75 dB of SQNR at
-2 dBFS, 1.5 % about 81 dB). **Recalibrate after the die temperature has moved 35 C** since the last
calibration: the drift then stays within about 1.5 %.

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
| trim branch ra_trim | ![ra_trim](ra_trim_layout.png) | 112.82 x 39.50 | 4,456 | binary fingers interleaved with the fixed part and dummies; tail current at codes 0 and 31 against 16 within 0.158 to 1.012 % of the finger count (one of 90 values over the 1 % row: pending) |
| controller (standard cells) | ![ctrl](ctrl_layout.png) | 121.3 x 121.3 (die) | 14,714 (die) | 449 cells; no flip-flop on the free clock |

Block figures: the drawn blocks' own sign-off runs of 2026-12-20 (README, drawn core); the controller's
from its flow bench (flow/flow.sh) of commit 5e85f8a, 2026-12-21.
<!-- /datasheet:layout -->

## Open items

What is not met or not built is listed, with its best figure, in signoff/pending (CI prints it).
