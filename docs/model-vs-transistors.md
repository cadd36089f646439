# The behavioural model against the transistor converter

This page sets the model (model/, docs/model.md) against the transistor converter's own benches, on
exactly their inputs. It covers more than the sign-off row: the dc bench's mean words and its loop gain
at DC, the robustness sine's harmonics and SNDR, and ra_store's gain against trim code. No transistor
run was made for this page. The model's parameters come from a model run (`signoff sim ... model`) of
the same corner, and the transistor figures come from the benches' own run folders.

The PNGs in docs/ (model_vs_dc.png, model_vs_sine.png, model_vs_trim.png, model_sndr_amp.png) were last
drawn by `scripts/datasheet_plots.py` (docs/datasheet.md, Curves) from the model runs of CI's sign-off of
commit 89ad237, which print the same figures as the runs of commit ba9d683 named below, and the same
transistor runs.

## Method

`scripts/model_vs_transistors.py` (its docstring gives every detail):

- **The model** of each corner is rebuilt from a run of the model bench as it has been since commit
  ba9d683. The share terms carry each loop-filter capacitor's outer-plate capacitance,
  G (Cr + C_o) / C_S. The rebuild reads these figures from the run:
  - s and Cu (cs.log);
  - Cr1, Cr_k, C_o1 and C_ok from the bench's AC runs on a held lf_caps (cs.log, lm_a/lm_b);
  - C_p, and G0 = C_S / (C_LF + C_o1 - C_ok), the aim of the trim search (C_S / C_LF is g0_caps);
  - the stores at the code found (char_<code>.log): compression, clip points, offset, and Cr2's gain
    G2 / G1;
  - the chord gain at every code the search measured (store_<k>.log);
  - the comparator's offset.

  The bench's trim search and its choice of the worse neighbour are replayed on those gains. Every
  figure the run printed that can be recomputed must agree: s, Cu, C_S, C_p, g0, g0_caps, C_o1, C_ok,
  Cr1, Cr_k, g_code, the gain errors, loop_gain_err_fit_pct, a1, a2, the compression and G2 / G1.
  A run of the bench before ba9d683 (no C_o) is an error that says so. The check was tried on
  /work/wt-coef2/build/mold_ss_cold and /work/wt-model/build/m_tt.

  The converter model runs with nominal capacitors, C_o in the share, and no noise: the transistor
  transients have no noise sources.
- **Gain at any code** (`model/residue_amp.TrimLaw`): the tail is 51 + code fingers of one mirror, so
  G(code) = G_ref ((51 + code) / (51 + code_ref))^alpha, fitted on log G to the codes measured. A code
  the model bench measured uses its own gain; any other code uses the law.
- **The calibration on the model**: the converter's probe stores +-s on Cr1 and Cr2, shares both
  straight and steps 3 units back (docs/interfaces.md). On the model it reads
  g = G (4 Cu + C_o1 + (G2 / G1)(2 Cu + C_ok)) / 3 C_S. The search would end at the largest code where
  this is under 1.
- **The converter's sequence** (`model/loop.run_from`, from rtl/ctrl.sv): the model starts at the first
  normal conversion, one before the first valid word. After a start-up calibration (TEST 00) that is
  conversion 11. It finds Cr1 and Cr2 holding pass B's last store and Cr3 reset. With TEST 01 it is
  conversion 0, with everything reset. Inputs are sampled at each conversion's P1 rise, timed from the
  run's own DVALID edge and reset release (wave.txt).
- **dc** has three parts:
  - The mean of the 16 words that benches/dc_post.py averages, at the run's own trim code.
  - The loop's gain at DC: the run's loop_dc_err_pct against the model's
    (G1 (Cr1 + C_o1) - Gk (Cr_k + C_ok)) / C_S - 1, with the gains fitted over +-s.
  - The run's stored gains, read again from its wave.txt. First they are read as dc_post.py reads them
    (10 ns before each store ends); this read must reproduce post.log's share_g0, store_g1 and
    loop_dc_err_pct, and it does at all 9 runs. Then they are read held, 5 ns before Cr1's next share.
- **Robustness sine**: benches/sine_post.py's analysis, imported, is applied to the model's words. A
  128-word figure moves by about +-8 dB with the sine's phase alone. So each run is set against the
  model's spread over 400 random phases of the same sine, and the run's percentile in it is given.
  Two more spreads are given:
  - TEST 00 runs: the spread at the code the model's own calibration would end at.
  - Final-cell runs, whose ra and ra_trim are schematics: the spread with the run's own RA. That is the
    gain at the run's code from ra_store on the same cells (build/ds/rs), carried from ra_store's u to
    s by the model's cubic.
- **Gain against trim code**: the law, and the codes measured, carried from the model's s to
  ra_store's u = 22.7 mV by the model's cubic, against ra_store's g_code_0 .. g_code_31. The run's
  ngspice error lines are counted.

`scripts/model_sndr_amp.py` rebuilds the sign-off bench's model from a model run's figures and files:
the worse neighbouring code, C_o in the share, noise, and 1000 seeded CDAC draws (seed 20261220). It
runs a coherent 1031.25 Hz sine of 16384 words at each amplitude from -60 to 0 dBFS and gives the
3-sigma draw and the median. First, for every model run given, it rebuilds the -2 dBFS figure with the
bench's 1000 draws. That figure must equal the run's printed sndr_db within 0.01 dB.

## Runs used

| bench | run folder | corner | commit / date | cells |
|---|---|---|---|---|
| model | /work/wt-coef2/build/m_tt, m_ss_cold, m_ff_hot | tt, ss_cold, ff_hot | ba9d683, 2026-12-21 | final; lf_caps extracted (Magic), ra and ra_trim extracted |
| dc (16 words, nominal devices) | /work/main/build/ds/dc_tt | tt, 3 inputs | final cells, finished 04:50 UTC 2026-12-21 | final; drawn core extracted (lf_caps, ra, ra_trim) |
| dc, as above | /work/main/build/ds/dc_sf | ss_cold, ff_hot, 3 inputs each | final cells; all 6 runs there at 05:49 UTC 2026-12-21 | as above |
| robustness sine, TEST 00 | /work/main/build/s7/ff | ff_hot | final cells | final; lf_caps extracted, ra and ra_trim schematics |
| robustness sine, TEST 01 at trim 16 | /work/main/build/s7/tt16 | tt | final cells (the deck's TEST 01 option, 647edb3) | as above |
| **older** robustness sine, TEST 00 | /work/runs-f4/sine_tt, sine_ss, sine_ff | tt, ss_cold, ff_hot | 7b1de04 | **older** cells (before F4's comparator watch and the Cr2/Cr3 switch change) |
| **older** robustness sine, TEST 00 | /work/main/build/sine20 | tt, ss_cold | 8d832ab | **older**, as above |
| ra_store with the code sweep | /work/main/build/ds/rs | tt, ss_cold, ff_hot | final cells, complete runs | final; lf_caps extracted, ra, ra_trim (and ra_bias, lf_switch) schematics |
| ra_store with the code sweep | /work/main/build/ds/rs_tt, rs_ss_cold | tt, ss_cold | final cells | final; drawn core extracted (ra, ra_trim, lf_caps) |

Every transistor run used here is on nominal devices. In the plots and the full table the older sines
carry their commit (7b1de04, 8d832ab) and the final-cell runs carry "final".

signoff reported both ds/rs_tt and ds/rs_ss_cold as ended in ngspice errors. Each run.log has 8 error
lines, all "no such vector as v(xt.vbh)": the extracted ra_trim has no node of that name. Their held
gate figures (vbh_*_mv) are therefore not measurements. The log goes on to print g_store_s,
g_store_small and g_code_0 .. g_code_31 and ends normally. Only those figures are read, and the table
below names the error.

Not used:

- The final-cell sine at tt with calibration (build/s7/tt) was stopped at its start (2026-12-21) in favour of the TEST 01 run at trim 16 and the ff_hot run; the calibrated tt sine on the final cells (trim 17, 69.6 dB) was made on commit e301661 and its folder was not kept, so it is not compared.
- There is no final-cell sine at ss_cold.
- The extracted ra_store at ff_hot (build/ds/rs_ff_hot) stopped at 04:46 UTC after 29 of the 32
  codes, so it is incomplete.
- The older dc runs with mismatch samples (full-run, runs-f4/dc_ff), which the previous version of
  this page used, are not repeated here. Their mean words are a test of the older cells.

The command (M = /work/wt-coef2/build), on one core, 2026-12-21:

    python3 scripts/model_vs_transistors.py --model $M/m_tt $M/m_ss_cold $M/m_ff_hot
      --dc /work/main/build/ds/dc_tt@final /work/main/build/ds/dc_sf@final
      --sine /work/runs-f4/sine_tt@older-7b1de04 /work/runs-f4/sine_ss@older-7b1de04
             /work/runs-f4/sine_ff@older-7b1de04 /work/main/build/sine20@older-8d832ab
             /work/main/build/s7/ff@final%/work/main/build/ds/rs /work/main/build/s7/tt16@final%/work/main/build/ds/rs
      --ra-store /work/main/build/ds/rs@final-sch /work/main/build/ds/rs_tt@final-ext
                 /work/main/build/ds/rs_ss_cold@final-ext
      --out docs --md build/cmp/final/model_vs_transistors.md

Commit 06b2fee, 2026-12-21, 43 s on one core. The same command at fb6bc34 gave the same figures. The
full table, with the model at each run's own phase, is in build/cmp/final/model_vs_transistors.md.

The model runs, as read back:

| corner | G0 (aim) | C_S / C_LF | C_o1 / C_ok (fF) | trim found / worse neighbour | the model's calibration would end at | codes measured, law alpha |
|---|---|---|---|---|---|---|
| tt | 11.2227 | 11.4320 | 98.8 / 50.3 | 13 / 14 | 13 | 7, 11..15; 0.768 |
| ss_cold | 11.2074 | 11.3977 | 98.9 / 50.4 | 24 / 25 | 23 | 15, 23..25, 27; 0.793 |
| ff_hot | 11.2434 | 11.4758 | 98.6 / 50.2 | 14 / 15 | 13 | 7, 11, 13..15; 0.599 |

## Which G0 the comparison trusts

The project has four figures for G0 at tt. The comparison trusts two of them: the model bench's step
and the loop gain at DC read from the plates. The reasons follow.

- **The model bench: C_S / C_LF = 11.432, G0 = 11.223.** It reads s = 21.8685 mV at the top plates
  from one half-LSB unit, with the comparator not clocked. The coefficient bench reads the same step,
  from P5 fall with the comparator in reset, as 21.868 mV (design notes, Coefficient bench). Its
  C_p = 1.125 pF gives the same C_S within 0.01 %. C_o1 and C_ok come from AC runs on a held lf_caps,
  98.8 / 50.3 fF; the coefficient bench's ramps give 99.2 / 50.5 fF. The aim G0 includes C_o, since
  the loop's gain at DC is G ((Cr1 + C_o1) - (Cr_k + C_ok)) / C_S.
- **The cal bench: g0_ratio = 11.35** (CI's run of 5359bf1; not read here). It is
  (VREFP - VCM) / 2 s, with s taken from the probe stores in P7. The coefficient bench found that
  reading 0.7 % above the step at tt (design notes), and 11.432 / 1.007 = 11.35. So it is the same
  C_S, read through a larger s. The cause of the 0.7 % is not known from what was read here.
- **The dc runs: share_g0 = 11.086** (dc_post.py). This is not G0.
  - It is 2 / k1, where k1 is the fitted share coefficient of Cr1's stored voltage. With C_o in the
    share, k1 = (Cr1 + C_o1) / C_S, so 2 / k1 = 2 C_S / (Cr1 + C_o1). The model gives 11.219.
  - dc_post.py reads the stored voltage 10 ns before the store ends, while the store is still rising
    (design notes, Coefficient bench). That makes the held value about 1 % larger than the one read,
    k1 about 1 % too high, and 2 / k1 about 1 % too low.
  - Read again from the same wave.txt on the held plates (5 ns before Cr1's next share), 2 / k1 is
    11.200 / 11.200 / 11.201 at the three tt inputs. That is 0.17 % under the model's 11.219.
  - The same re-read moves Cr1's stored gain from 11.11 .. 11.15 to 11.22 .. 11.27.
- **The loop's gain at DC read from the plates** (loop_dc_err_pct = 2 g1 - g2 - 1) is a product of
  the fitted k and the fitted G. The read time cancels in it: +0.24 / +0.59 / +0.18 % read early,
  +0.23 / +0.56 / +0.18 % held. This is the converter figure the comparison sets against the model.

In short, the comparison uses the model bench's C_S and C_o, and G0 = C_S / (C_LF + C_o1 - C_ok).
On the converter's side it uses loop_dc_err_pct and the held re-read of 2 / k1, not share_g0. At tt
these agree: 2 / k1 held is within 0.2 % of the model's, and the loop gain at DC is within 0.3 %
(next section). The previous page's "3 % apart" came from two things: the early read (1 %) and
comparing 2 / k1 with C_S / C_LF (the C_o terms, 1.9 %). No bench was changed for this.

## dc: the mean of 16 words and the loop's gain at DC

| run | vin (V) | trim | mean word, run / model | words equal | loop gain at DC - 1, run / model (%) | 2 / k1 held, run / model | Cr1's stored gain held, run / model (fitted) |
|---|---|---|---|---|---|---|---|
| dc_tt, tt | -0.6 | 13 | 5.8750 / 5.8750 | 7/16 | +0.24 / +0.50 | 11.201 / 11.219 | 11.229 / 11.284 |
| | 0.03 | 13 | 15.9375 / 15.9375 | 16/16 | +0.59 / +0.50 | 11.200 / 11.219 | 11.265 / 11.284 |
| | 0.6 | 13 | 25.0625 / 25.0625 | 13/16 | +0.18 / +0.50 | 11.201 / 11.219 | 11.222 / 11.284 |
| dc_sf, ss_cold | -0.6 | 24 | 5.8750 / 5.8750 | 16/16 | +4.88 / +2.21 | 10.673 / 11.204 | 11.108 / 11.406 |
| | 0.03 | 24 | 15.9375 / 15.9375 | 16/16 | -0.48 / +2.21 | 11.191 / 11.204 | 11.107 / 11.406 |
| | 0.6 | 24 | 25.0625 / 25.0625 | 13/16 | +4.89 / +2.21 | 10.667 / 11.204 | 11.108 / 11.406 |
| dc_sf, ff_hot | -0.6 | 12 (law) | 5.8750 / 5.8125 | 6/16 | +1.75 / -0.53 | 11.218 / 11.239 | 11.396 / 11.190 |
| | 0.03 | 12 (law) | 15.9375 / 15.9375 | 13/16 | +2.26 / -0.53 | 11.216 / 11.239 | 11.453 / 11.190 |
| | 0.6 | 12 (law) | 25.0625 / 25.0625 | 16/16 | +1.84 / -0.53 | 11.218 / 11.239 | 11.407 / 11.190 |

What agrees:

- **The mean words.** 8 of the 9 runs have the same mean word in the model and the run. The ninth
  (ff_hot, -0.6 V) differs by -1/16 LSB, against an aim of 0.25 LSB.
- **The trim at tt.** Calibration ends at 13 in the converter and in the model's probe, and the model
  bench's search also finds 13.
- **At tt, the loop gain and 2 / k1.** The loop gain at DC is +0.18 .. +0.59 % in the runs and +0.50 %
  in the model at code 13. 2 / k1 held is within 0.2 %.
- **At ss_cold and ff_hot, 2 / k1.** It agrees within 0.2 % wherever the two-term fit is well
  conditioned: ff_hot at all inputs, and ss_cold at 0.03 V.

What does not agree:

- **ss_cold: the run's loop figure depends on the input.** At trim 24 the dc runs read +4.88 / -0.48 /
  +4.89 % at -0.6 / 0.03 / 0.6 V, while Cr1's stored gain is the same in all three (11.107 .. 11.108
  held). 2 / k1 moves with the input in the same way (10.67 at +-0.6 V, 11.19 at 0.03 V). So the 5 %
  spread comes from the 14-point fit of k1 and k2, not from the loop. The design notes already record
  that the two-coefficient fit moves with the residues when the RA compresses, and the RA compresses
  3.7 % at ss_cold. The 0.03 V run is self-consistent (2 / k1 at the model's) and reads -0.5 %.
- **ss_cold: the stored gain.** Cr1's stored gain held is 2.6 % under the model's fitted gain at the
  same code, and 1.1 % under its chord. Yet the converter calibrated to 24, above the 23 the model's
  probe would reach, which does not fit a lower gain. Not traced.
- **ff_hot: the stored gain and loop gain.** At trim 12 (a code the model bench did not measure, so the
  law) the converter's stored gain is 1.8 .. 2.4 % above the model's fitted gain. Its loop gain at DC
  is +1.7 .. +2.3 %, against the model's -0.5 %. The converter's calibration ended at 12 where the
  model's would end at 13, which fits a converter RA with more gain at ff_hot. The model bench's store
  runs put the RA on ideal 16 Cu top plates. The converter drives its own CDAC top plates, with the
  comparator on them. Not traced further here.

![model against dc](model_vs_dc.png)

## Robustness sine: h2, h3 and SNDR at 128 words

Columns are run / the model's median [5 %, 95 %] (the run's percentile in the model's spread).

| run | corner, TEST / trim | h2 (dBc) | h3 (dBc) | SNDR estimate (dB) | rms less DC and tone (LSB) |
|---|---|---|---|---|---|
| s7/tt16 (final) | tt, 01 / 16 | -77.7 / -65.3 [-78.6, -58.2] (6 %) | -73.3 / -65.7 (10 %) | 80.5 / 70.0 [63.6, 78.6] (97 %) | 0.605 / 0.728 (0 %) |
| the same, model with the run's RA (chord 11.052 at 16, loop gain at DC -0.53 %) | | -73.0 [-84.1, -65.4] (21 %) | -73.8 (54 %) | 79.0 [71.0, 88.0] (60 %) | 0.695 [0.630, 0.785] (2 %) |
| s7/ff (final) | ff_hot, 00 / 17 | -70.0 / -65.3 [-78.7, -58.3] (26 %) | -64.3 / -66.1 (63 %) | 80.0 / 70.2 [63.4, 79.7] (96 %) | 0.774 / 0.736 (79 %) |
| the same, model with the run's RA (chord 11.041 at 17, loop gain at DC -0.48 %) | | -72.1 [-83.4, -64.6] (67 %) | -72.9 [-83.9, -66.1] (99 %) | 78.2 [70.3, 88.3] (60 %) | 0.705 [0.626, 0.789] (91 %) |
| runs-f4/sine_tt (**older**, 7b1de04) | tt, 00 / 16 | -72.2 / -66.0 [-77.9, -58.6] (14 %) | -75.5 / -66.2 (8 %) | 76.0 / 70.4 [63.8, 79.1] (85 %) | 0.700 / 0.727 (28 %) |
| build/sine20 (**older**, 8d832ab) | tt, 00 / 16 | -72.2 / -65.0 [-77.2, -58.8] (16 %) | -75.5 / -66.0 (7 %) | 76.0 / 70.1 [63.8, 80.2] (85 %) | 0.700 / 0.728 (30 %) |
| runs-f4/sine_ff (**older**, 7b1de04) | ff_hot, 00 / 17 | -70.5 / -65.4 [-78.4, -58.3] (22 %) | -72.4 / -66.0 (14 %) | 76.1 / 70.7 [63.5, 80.0] (87 %) | 0.694 / 0.731 (23 %) |
| runs-f4/sine_ss (**older**, 7b1de04) | ss_cold, 00 / 26 | -59.5 / -64.8 [-76.4, -58.1] (89 %) | -64.3 / -65.8 (64 %) | 63.9 / 69.6 [63.4, 79.3] (8 %) | 0.754 / 0.729 (69 %) |
| build/sine20 (**older**, 8d832ab) | ss_cold, 00 / 25 | -57.8 / -66.4 [-76.8, -59.3] (98 %) | -62.2 / -66.8 (87 %) | 62.5 / 71.3 [64.6, 80.0] (2 %) | 0.620 / 0.725 (2 %) |

The model in this table runs at the run's corner with nominal capacitors, C_o in the share, no noise,
the run's trim code (the model run's gain there unless stated), and 400 random phases of the run's
sine. A percentile moves by a few points with the phases' seed.

- **The model's gain at a code is the extracted RA's.** With C_o in the share its aim is 1.7 .. 2.0 %
  lower than before. So at the sines' codes (16 / 17, found by calibrations on other netlists) the
  model loop runs 2.5 .. 3 % above g = 1, and its median h2 is about -65 dBc. At the code the model's
  own calibration would reach (13 at tt and ff_hot, 23 at ss_cold), the medians are -69 .. -71 dBc and
  the SNDR estimate is 74 .. 77 dB (full table).
- **The final-cell runs have schematic ra and ra_trim.** ra_store on those cells (build/ds/rs) stores
  4.6 % less than the extracted RA at tt and ff_hot, at the same code (next section). With the run's
  own RA at its code, the model's loop sits at -0.5 % and the runs fall inside its spread: tt16 at the
  21st / 54th / 60th percentile for h2 / h3 / SNDR, and ff at the 67th / 99th / 60th.
- **What agrees:**
  - tt and ff_hot, older and final cells: every h2 lies inside the model's spread without an
    even-order term. F7's -72.2 dBc at tt is the band-edge bin's shaped noise, not a harmonic.
  - Final cells with their own RA: h2 and the SNDR estimate agree.
- **What does not agree:**
  - s7/ff's h3, -64.3 dBc, is at the 99th percentile of the model with the run's RA (63rd at the model
    run's gain). Its rms of the words less DC and tone is at the 91st.
  - s7/tt16's rms is at the 2nd percentile, 0.605 LSB against a median of 0.695 LSB: lower noise out of
    band than the model gives at a loop gain of -0.5 %.
  - Neither is traced. A single 128-word run cannot separate a harmonic from noise above about
    -62 dBc (design notes).
- **ss_cold, older cells only.** build/sine20 lies outside the model's spread: h2 at the 98th
  percentile, SNDR at the 2nd. An input-referred even-order term of -58.2 dBc brings the model's
  median h2 there and then covers the run's h3 and SNDR (84 %, 94 %). runs-f4/sine_ss (trim 26) now
  sits at the 89th / 8th percentile without such a term, against 97th / 1st on the previous page. At
  code 26 the model's loop now runs further above its lower aim, which widens the spread. Both runs
  are before the Cr2/Cr3 store-switch change. No final-cell sine
  at ss_cold exists to say whether the term is gone.
- **Word for word,** the model and the runs agree in 42 to 72 of the 128 words. They part where a
  residue is within about 0.01 LSB of a threshold, so only the statistics are compared.

![model against the robustness sine](model_vs_sine.png)

## Stored gain against trim code

| ra_store run | corner | model / ra_store - 1 at the codes the model measured | over +-3 codes of the trim | largest over codes 0..31 | ngspice errors |
|---|---|---|---|---|---|
| build/ds/rs_tt (final, extracted) | tt | +0.00 .. +0.01 % | within 0.21 % | +1.23 % (code 31) | 8, v(xt.vbh) missing |
| build/ds/rs_ss_cold (final, extracted) | ss_cold | -0.10 .. -0.09 % | within 0.26 % | +1.75 % (code 0) | 8, v(xt.vbh) missing |
| build/ds/rs (final, ra and ra_trim schematics) | tt | +4.49 .. +4.64 % | +4.60 % | +5.61 % (code 31) | none |
| build/ds/rs (as above) | ss_cold | +1.03 .. +1.37 % | +1.21 % | +2.89 % (code 0) | none |
| build/ds/rs (as above) | ff_hot | +4.51 .. +4.80 % | +4.63 % | +6.80 % (code 31) | none |

The model here is the law fitted to the model bench's codes, carried from the corner's s to ra_store's
u = 22.7 mV by the model's cubic.

- **Extracted against extracted: agrees.** Where both benches measured the same code, the model bench
  and ra_store on the drawn core agree within 0.01 % (tt) and 0.10 % (ss_cold). This holds although
  ra_store's top plates are a fixed 20.8 pF and the model bench's are 16 Cu of the corner.
- **The law's curvature.** The law's single exponent misses it: ra_store's local exponent falls over
  the codes, so the law reads up to 1.2 % (tt, code 31) and 1.8 % (ss_cold, code 0) off, far from any
  code a calibration ends at.
- **Schematic against extracted: does not agree.** The schematic ra and ra_trim store 4.6 % less than
  the extracted ones at tt and ff_hot near the trim, and 1.2 % less at ss_cold. This is the netlists,
  not the model. So a code number means another gain on the final-cell sines (schematic) than in the
  model (extracted), and a sine's calibration on the schematic ends at a higher code (16 / 17) than the
  model's (13).

![model against ra_store](model_vs_trim.png)

## SNDR against input amplitude (model, ss_cold)

| amplitude (dBFS) | -60 | -40 | -20 | -10 | -6 | -3 | -2 | -1 | -0.5 | 0 |
|---|---|---|---|---|---|---|---|---|---|---|
| 3-sigma draw (dB) | 10.3 | 32.8 | 53.9 | 63.6 | 67.6 | 70.3 | 71.4 | 72.4 | 72.0 | 40.1 |
| median draw (dB) | 13.1 | 34.6 | 55.1 | 65.0 | 69.0 | 71.9 | 72.9 | 74.0 | 73.7 | 40.1 |

Command: `python3 scripts/model_sndr_amp.py --model $M/m_tt $M/m_ss_cold $M/m_ff_hot --out docs`
(M = /work/wt-coef2/build). The worst corner is ss_cold, 71.44 dB at the sign-off tone. Commit fb6bc34,
2026-12-21, about 9 minutes on one core: 22 amplitudes, 1000 CDAC draws each, with all of the bench's
mechanisms, noise and C_o.

- **The check.** Every model run's -2 dBFS figure was rebuilt with the bench's draws and equals its
  printed sndr_db: tt 74.7295 dB (+0.00002), ss_cold 71.4418 dB (-0.00005), ff_hot 73.2566 dB
  (-0.00004).
- **Against amplitude.** The SNDR rises 1.04 dB a dB from -60 to -20 dBFS. It peaks at -1 dBFS (72.4 dB
  at the 3-sigma draw) and falls to 40 dB at 0 dBFS, where the loop overloads.
- **Dynamic range** (the straight line through the median's points from -60 to -20 dBFS, at 0 dB
  SNDR): 73.5 dB. Before C_o it was 76.2 dB at the model runs of 17e2950. The worse neighbour the
  bench takes at ss_cold is now code 25 at +1.49 % (design notes, Coefficient bench).

All numbers are in docs/model_sndr_amp.txt.

![model SNDR against amplitude](model_sndr_amp.png)
