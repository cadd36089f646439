# The behavioural model against the transistor converter

The model (model/, docs/model.md) is set against the transistor converter's own benches on exactly their
inputs, beyond the sign-off row: the dc bench's mean words, the robustness sine's harmonics and SNDR, and
ra_store's gain against trim code. No transistor run is made for it: the model's parameters are read back
from a model run (`signoff sim ... model`) of the same corner, and the transistor figures from the benches'
own run folders.

## Method

`scripts/model_vs_transistors.py` (its text gives every detail):

- **The model** of each corner is rebuilt from its run folder: s and Cu (cs.log), C_p and G0, the stores at
  the code found (char_<code>.log: compression, clip points, offset, Cr2's gain G2 / G1), the chord gain at
  every code the trim search measured (store_<k>.log), the comparator's offset; every figure the run
  printed is checked against the one read back. It runs with nominal capacitors and no noise: the
  transistor transients have no noise sources, and the dc runs' mismatch samples are not drawn.
- **Gain at any code** (`model/residue_amp.TrimLaw`): the tail is 51 + code fingers of one mirror, so
  G(code) = G_ref ((51 + code) / (51 + code_ref))^alpha, fitted on log G to the codes measured. A code the
  model bench measured uses its own gain; any other code uses the law.
- **The converter's sequence** (`model/loop.run_from`, from rtl/ctrl.sv): the model starts at the first
  normal conversion, one before the first valid word. After a start-up calibration (TEST 00) that is
  conversion 11, which finds Cr1 and Cr2 holding pass B's last store (-s at the top plates, at the final
  trim) and Cr3 reset; with TEST 01 it is conversion 0 with everything reset. The input is sampled at
  each conversion's P1 rise, timed from the run's own DVALID edge and reset release (wave.txt): the sine's
  phase is the run's.
- **dc**: the mean of the same 16 words that benches/dc_post.py averages (the first 16 after DVALID: the
  four extra words of the first cut went in commit 245a754, before every run used here), at the run's own
  trim code.
- **Robustness sine**: benches/sine_post.py's analysis, imported, on the model's words. Because one
  128-word figure moves by +-8 dB with the sine's phase alone (below), each run is set against the model's
  spread over 400 random phases of the same sine: the run's percentile in it. If the run's h2 is above the
  spread's 95 %, the even-order term (loop.even_order_k2, `hd2_dbc`) that brings the model's median h2 to
  the run's is found by a sweep, and the run's h3 and SNDR are read against that spread too. The script
  adds one figure of its own: the rms of the words less a least-squares DC and tone (every frequency,
  mostly the shaped noise out of band), whose spread is about +-1 dB. For TEST 00 runs it also gives the
  spread at the code the model's own calibration would end at (largest code with (2 G1 + G2)/3 < G0 at
  +-s), since a run's code number means another gain when the run's RA is not the model run's netlist.
- **Gain against trim code**: the law (and the codes measured) carried from the model's s to ra_store's
  u = 22.7 mV by the model's cubic, against ra_store's g_code_0 .. g_code_31.

`scripts/model_sndr_amp.py`: the sign-off bench's model rebuilt from a model run's figures and files (the
worse neighbouring code, noise, 1000 seeded CDAC draws, seed 20261220), a coherent 1031.25 Hz sine of
16384 words at each amplitude from -60 to 0 dBFS; the 3-sigma draw and the median. At -2 dBFS it must
give the run's printed sndr_db within 0.01 dB (it gave -0.00002 dB).

## Runs used

| bench | run folder | corner | commit | cells |
|---|---|---|---|---|
| model | /work/wt-model/build/m_tt, m_ss_cold, m_ff_hot | tt, ss_cold, ff_hot | 17e2950 (docs/model.md) | final; lf_caps, ra, ra_trim extracted |
| dc (16 words, 6 mismatch samples a corner and input) | /work/full-run/build/signoff/nova_hush | tt, ss_cold | c00010a | older (before F4's comparator watch and the Cr2/Cr3 switch change) |
| dc, as above | /work/runs-f4/dc_ff | ff_hot | 7b1de04 | older (before the Cr2/Cr3 switch change) |
| dc (16 words, nominal devices) | /work/main/build/ds/dc_tt | tt | final cells (finished 05:09 UTC 2026-12-21) | final; lf_caps, ra, ra_trim extracted |
| robustness sine, TEST 00 | /work/runs-f4/sine_tt, sine_ss, sine_ff | tt, ss_cold, ff_hot | 7b1de04 | older, as above |
| robustness sine, TEST 00 | /work/main/build/sine20 | tt, ss_cold | 8d832ab | older, as above |
| robustness sine, TEST 00 | /work/main/build/s7/ff | ff_hot | final cells (started 03:10 UTC 2026-12-21) | final; lf_caps extracted, ra and ra_trim schematics |
| robustness sine, TEST 01 at trim 16 | /work/main/build/s7/tt16 | tt | final cells (the deck's TEST 01 option, 647edb3) | as above |
| ra_store with the code sweep | /work/main/build/ds/rs_tt, rs_ss_cold | tt, ss_cold | final cells | final; lf_caps, ra, ra_trim extracted |

Every transistor run is on nominal devices except the older dc runs (mismatch samples, which the model does not
draw). The older dc and sine runs are older than the final cells; the final-cell sines simulate ra
and ra_trim as schematics while the model's parameters come from their extraction, so a trim code
number means a slightly different gain on the two sides (the TEST 00 rows also give the model at its own
calibrated code). Not run or not there when this was written (2026-12-21, 05:16 UTC): the final-cell
sine at tt with calibration (build/s7/tt, still running), ss_cold on the final cells, the nominal dc runs
on the final cells at ss_cold and ff_hot (build/ds/dc_sf running), ra_store at ff_hot (build/ds/rs_ff_hot had reached
code 28 of the sweep; build/ds/rs had just started). No transistor simulation was made for this page.

`python3 scripts/model_vs_transistors.py --model $M/m_tt $M/m_ss_cold $M/m_ff_hot --dc
'/work/full-run/build/signoff/nova_hush@c00010a#tt,ss_cold' /work/runs-f4/dc_ff@7b1de04 /work/main/build/ds/dc_tt@final --sine
/work/runs-f4/sine_tt@7b1de04 /work/runs-f4/sine_ss@7b1de04 /work/runs-f4/sine_ff@7b1de04
/work/main/build/sine20@8d832ab /work/main/build/s7/ff@final /work/main/build/s7/tt16@final --ra-store
/work/main/build/ds/rs_tt@final /work/main/build/ds/rs_ss_cold@final --out docs --md
build/cmp/final/model_vs_transistors.md` (M = /work/wt-model/build), commit e761e52, 2026-12-21, 66 s
on one core. (The full-run folder's ff_hot dc runs stopped in ngspice, F4, and are not given.)

## dc: the mean of 16 words

All 57 runs (the older cells: 3 corners x 3 inputs x 6 samples; the final cells: tt, 3 inputs, nominal
devices) agree within one word in 16: the model's mean equals the run's in 46 and differs by -1/16 LSB
in 9 and +1/16 LSB in 2 (largest 0.0625 LSB, the aim 0.25 LSB). On the final cells at tt: 5.8750 /
5.8125 (-0.6 V), 15.9375 / 15.9375 (0.03 V), 25.0625 / 25.0625 (0.6 V), transistors / model, trim 13.
The words themselves agree in 2 to 16 of the 16: at a DC input the loop alternates between two or three
words, and which comes when depends on residues within about 0.01 LSB of a threshold. The figure is a
test of the loop's DC transfer (gain at DC, offsets, the start-up state), not of its noise.

What does not agree: the final-cell dc runs read their loop's gain at DC from the plates (dc_post.py's
loop_dc_err_pct) as +0.24 / +0.59 / +0.18 % at trim 13, against G0 = 11.086 from the converter's own
share; the model at code 13 reads -1.37 % (its fitted store gain 11.280 against its G0 = 11.432 from the
model bench's cs deck). The converter's G0 is 3.0 % below the model bench's (C_p 0.22 pF against 1.12
pF, if G0 = 11 + C_p / C_LF), and its calibration ends at 13 where the model's would end at 15; its
stored gain over the residues (store_g1 11.11 .. 11.15) is 1.2 .. 1.5 % below the model's fitted gain
at code 13. Both are the extracted drawn core. Not found here which is right: the converter's figures
are 14-point fits in dc_post.py, the model bench's a step at the top plates with ideal top-plate
capacitors in the store runs; since each calibrates to its own G0 the gain error after calibration is
what reaches the SNDR, and that the converter reads as +0.2 .. +0.6 % at tt where the model bench uses
its worse neighbour's +1.9 %.

![model against dc](model_vs_dc.png)

## Robustness sine: h2, h3 and SNDR at 128 words

| run | corner, TEST / trim | h2 (dBc): run / model median [5 %, 95 %] (percentile) | h3 (dBc) | SNDR estimate (dB) | rms less DC and tone (LSB) |
|---|---|---|---|---|---|
| runs-f4/sine_tt (7b1de04) | tt, 00 / 16 | -72.2 / -68.3 [-80.4, -60.9] (25 %) | -75.5 / -68.8 (16 %) | 76.0 / 73.5 [66.1, 83.7] (68 %) | 0.700 / 0.714 (38 %) |
| build/sine20 (8d832ab) | tt, 00 / 16 | -72.2 / -68.7 [-80.0, -61.8] (27 %) | -75.5 / -69.2 (15 %) | 76.0 / 73.9 [67.1, 82.5] (66 %) | 0.700 / 0.717 (36 %) |
| s7/tt16 (final) | tt, 01 / 16 | -77.7 / -67.9 [-80.8, -61.2] (8 %) | -73.3 / -68.4 (21 %) | 80.5 / 73.8 [66.8, 83.4] (88 %) | 0.605 / 0.714 (2 %) |
| runs-f4/sine_ff (7b1de04) | ff_hot, 00 / 17 | -70.5 / -68.8 [-79.0, -60.8] (40 %) | -72.4 / -69.1 (28 %) | 76.1 / 73.9 [66.3, 82.6] (66 %) | 0.694 / 0.714 (36 %) |
| s7/ff (final) | ff_hot, 00 / 17 | -70.0 / -68.8 [-79.1, -61.0] (40 %) | -64.3 / -69.7 (86 %) | 80.0 / 73.7 [66.4, 81.9] (88 %) | 0.774 / 0.719 (84 %) |
| runs-f4/sine_ss (7b1de04) | ss_cold, 00 / 26 | -59.5 / -67.3 [-79.1, -60.3] (97 %) | -64.3 / -67.9 (78 %) | 63.9 / 72.4 [65.4, 80.8] (1 %) | 0.754 / 0.722 (77 %) |
| build/sine20 (8d832ab) | ss_cold, 00 / 25 | -57.8 / -68.1 [-79.1, -61.8] (100 %) | -62.2 / -68.7 (96 %) | 62.5 / 73.5 [66.7, 81.7] (0 %) | 0.620 / 0.712 (3 %) |

Model: the run's corner, nominal capacitors, no noise, the run's trim code, 400 random phases of the
run's sine; the percentile is the run's place in that spread (it moves by a few points with the phases'
seed). The whole table, with the model at the run's own phase and at the model's own calibrated code, is
in build/cmp/final/model_vs_transistors.md.

- **One 128-word figure spreads by about +-8 dB with the sine's phase alone** (h2 from -80 to -61 dBc, 5 to
  95 %): the window's main lobe takes the shaped noise up to 24 kHz into the fit at the band edge (bin 2,
  8 kHz). A harmonic is seen only above about -61 dBc.
- **tt and ff_hot: the model agrees.** Every run at tt and ff_hot, older and final cells, lies inside the
  model's spread without an even-order term (h2 at the 8th to 40th percentile, SNDR at the 66th to 88th).
  F7's -72 dBc at tt is the band-edge bin's shaped noise, not a harmonic; carrying it into the model as
  hd2_dbc (docs/model.md, 69.8 dB) is not supported by these runs. The final-cell tt run at trim 16
  (TEST 01) reads h2 -77.7 dBc.
- **ss_cold, older cells only: the model does not agree without an even-order term.** Both runs sit at the
  97th / 100th percentile of h2 and the 1st / 0th of the SNDR. An input-referred x + k2 x^2 of -60.1 and
  -58.1 dBc brings the model's median h2 to the runs' and then covers their h3 and SNDR too (76 and 88 %,
  94 and 97 %). Those cells are before the Cr2/Cr3 store-switch change (Cr2's store lagging with the
  swing at ss_cold, design notes); no final-cell sine at ss_cold exists yet to say whether the term is
  gone.
- The final-cell tt run at TEST 01, trim 16, has the lowest rms of the words less DC and tone (0.605
  LSB, 2nd percentile of the model's spread, against 0.700 for the older tt run): its loop's gain is
  likely nearer G0 at code 16 on the schematic RA than the model's +0.9 % chord there (the SNDR estimate,
  80.5 dB, at the 88th). Not checked: the run does not read its gain.
- Word for word the model and the runs part within the first 0 to 18 words (a residue within 0.01 LSB of a
  threshold takes the other word at any small difference), so only the statistics are compared.

![model against the robustness sine](model_vs_sine.png)

## Stored gain against trim code

| ra_store run | corner | model / ra_store - 1 at the codes the model measured | over +-3 codes of the trim | largest over codes 0..31 | alpha of the law |
|---|---|---|---|---|---|
| build/ds/rs_tt (final) | tt | +0.01 .. +0.02 % | within 0.12 % | +1.31 % (code 0) | 0.742 |
| build/ds/rs_ss_cold (final) | ss_cold | -0.10 .. -0.09 % | within 0.25 % | +1.81 % (code 0) | 0.791 |

Model: the law G_ref ((51 + code) / (51 + code_ref))^alpha fitted to the model bench's six codes (tt 14 ..
23, ss_cold 15 .. 27), carried from the corner's s (21.87 / 21.93 mV) to ra_store's u = 22.7 mV by the
model's cubic (compression 2.57 / 3.68 % at s). Where both measured the same code the two benches agree
within 0.02 % (tt) and 0.10 % (ss_cold), though ra_store's top plates are a fixed 20.8 pF and the model
bench's 16 Cu of the corner. The single exponent misses the law's curvature: ra_store's local exponent
falls from about 0.9 .. 1.0 at code 0 to 0.7 .. 0.8 at code 31, so the law reads up to 1.3 / 1.8 % high
at the lowest codes, far from any code a calibration ends at.

![model against ra_store](model_vs_trim.png)

## SNDR against input amplitude (model, ss_cold)

| amplitude (dBFS) | -60 | -40 | -20 | -10 | -6 | -3 | -2 | -1 | -0.5 | 0 |
|---|---|---|---|---|---|---|---|---|---|---|
| 3-sigma draw (dB) | 13.6 | 34.7 | 55.4 | 65.0 | 68.9 | 71.6 | 72.6 | 73.4 | 72.8 | 40.1 |
| median draw (dB) | 16.0 | 36.7 | 56.8 | 66.7 | 70.6 | 73.6 | 74.6 | 75.6 | 74.8 | 40.1 |

`python3 scripts/model_sndr_amp.py --model $M/m_tt $M/m_ss_cold $M/m_ff_hot --out docs` (worst corner:
ss_cold, 72.56 dB at the sign-off tone), commit 2e17b3e, 2026-12-21, 430 s on one core; 22 amplitudes,
1000 CDAC draws each (all of the bench's mechanisms and noise). At -2 dBFS it gives the model run's
sndr_db within 0.00002 dB. The SNDR rises 1.02 dB a dB from -60 to -20 dBFS (the noise and the
quantization leakage do not follow the signal), peaks at -1 dBFS (73.4 dB at the 3-sigma draw) and falls
to 40 dB at 0 dBFS, where the loop overloads (residues beyond s, the RA clipping). Dynamic range (the
straight line through the median's points from -60 to -20 dBFS at 0 dB SNDR): 76.2 dB. All numbers:
docs/model_sndr_amp.txt.

![model SNDR against amplitude](model_sndr_amp.png)
