# nova-hush behavioural model

The model that the specification's SNDR rows (sndr >= 70 dB at every corner, stretch sndr_stretch >= 76 dB)
are judged on. One file a mechanism in model/, each reading like its equations; one loop that combines
them, vectorised over CDAC draws; one bench, benches/model.py, that takes every parameter from its own
short transistor runs at the corner.

## Mechanisms and where their parameters come from

| mechanism | file | parameter | from (benches/model.py, this corner, nominal devices) |
|---|---|---|---|
| quantization | model/quantizer.py | levels (w - 15.5) LSB, LSB = 2 vref / 32; SAR over the drawn DAC | the specification |
| charge-sharing loss | model/charge_sharing.py | C_S, C_p; coefficients a1 = G (Cr1 + C_o1) / C_S, a2 = -G (Cr_k + C_ok) / C_S with C_o the outer plates' own capacitance; trim target G0 = C_S / (C_LF + C_o1 - C_ok) (C_S / C_LF printed as g0_caps) | deck `cs`: the half-LSB unit's step s at the top plates with both CDAC sides, lf_switch sharing Cr1 and Cr2, lf_caps, the RA (off) and the comparator attached; Cu from an AC run of one unit; C_S = Cu (VREFP - VCM) / s, C_p = C_S - 22 Cu; in the same deck a held lf_caps and lf_switch, AC runs with each P plate driven, J held (Cr + C_o) and J driven alike (C_o) |
| residual gain error | model/residue_amp.py | the chord gain G at +-s of the worse neighbour of the trim code found | decks `store_<code>`: the RA (ra, ra_trim, ra_bias) storing -s, +s, -s into lf_caps through lf_switch; bisection for the code nearest G0, then both neighbours; the worse one (larger loop-gain error at DC with the fitted gains) is used |
| RA compression and clip | model/residue_amp.py | cubic f(u) = G_lin (u - c u^3 / s^2) within +-s, c = 1 - G_s / G_s/4; beyond +-s the stored values measured at 2 s, 4 s, 10 s (the clip), held past 10 s | deck `char_<code>` at the code found: +-s/4, +-s, +-2s, +-4s, +-10s, then +-s again (recovery after the overload) |
| Cr2 against Cr1 | model/loop.py | G2 / G1 at +-s (the loop's gain at DC is (2 G1 - G2) / G0) | the same `char_<code>` run, Cr2's plates |
| comparator offset | model/quantizer.py | threshold shift, V_c C_S / C_DAC at the input | deck `comp`: bisection in one run (as benches/compos.sp); nominal devices, so only the systematic part (below the 2.4 uV resolution) |
| RA offset | model/residue_amp.py | f(u + v_os) | the `char_<code>` run: half the sum of the +s and -s stores over G |
| CDAC mismatch | model/cdac_mismatch.py | every unit drawn, sigma(dC/C) = 1 % / sqrt(area), 1000 seeded draws (seed 20261220); the loop-filter units drawn too (their own stream) | the kit's cap_cmim mismatch; the drawn unit 29.39 um square |
| sampling kT/C | model/noise.py | 2 k T (C_DAC + C_p) / C_DAC^2 at the input | C_DAC = 16 Cu and C_p from `cs`; T of the corner |
| loop-filter kT/C | model/noise.py | the detach: 2 k T C_3 / (C_top (C_top + C_3)) on the stored residue | as above |
| RA and bias noise | model/noise.py | PSD of the stored voltage on Cr1, Cr2 and at the RA's outputs; aliased once a conversion (flicker stays in band, thermal folds flat); the part common to Cr1 and Cr_k kept common | deck `noise`: first one rhigh of R_L's size against 4kTR (the bench fails outside 0.9 .. 1.1), then `.noise` of ra + ra_trim + ra_bias storing into Cr1 and Cr2 at the code found, 10 Hz .. 10 GHz; the spectrum must integrate to ngspice's total within 5 % |
| even harmonic of the transistor converter (design review F7) | model/loop.py | x + k2 x^2 giving hd2_dbc at the tone; off by default | not measured by the model bench: `--at hd2_dbc=-72` carries a figure from elsewhere for a comparison |

The noise figures are an estimate: the RA's spectrum is that of an amplifier left on (it is on one phase
in eight), the store is taken as settled (2 to 5.5 time constants in the transistors), and LFRST's
reset noise left by an incomplete store is not counted. Not modelled: the comparator's noise (shaped by
the NTF), random offsets (the row runs without mismatch samples; the comparator's sigma is about 1 mV,
a DC term), the RA's drift after trim with temperature, and any settling error of the DAC or the share.

The measurement (model/spectrum.py): a coherent -2 dBFS sine at 1031.25 Hz (bin 33 of 16384 words at
Fs = 512 kHz), 4-term Blackman-Harris window, the tone +-4 bins, SNDR over bins 5 .. 256 (156 Hz to 8 kHz;
bins 0..4 are DC and its leakage). sndr_db is the 0.135 % quantile of the 1000 draws (the 3-sigma draw).

## Results

The model bench in CI's sign-off of commit f7b065b (2026-12-21; `bash .ci/run` in a clean clone, the three
corners beside the other benches on 8 cores; cells as nova_hush.toml lists them: lf_caps, ra, ra_trim drawn
and extracted, the rest schematics).

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| **sndr_db, 3-sigma draw (dB)** | **74.62** | **73.10** | **73.65** |
| sndr_median_db | 77.81 | 75.44 | 76.14 |
| worst of 1000 draws | 74.36 | 72.87 | 73.48 |
| sndr_ideal_db (ideal loop: the measurement's floor) | 92.12 | 92.12 | 92.12 |
| quantization leakage, worse neighbour's chord gain alone, linear RA (dBc) | -85.04 | -85.54 | -83.85 |
| quantization leakage and cubic, the RA as stored (dBc) | -78.51 | -76.16 | -76.39 |
| CDAC mismatch harmonics 2..8, 3-sigma / median draw (dBc) | -77.10 / -87.79 | -77.07 / -87.75 | -77.06 / -87.77 |
| the words' own h2 / h3, median draw (dBc) | -94.3 / -89.5 | -91.4 / -88.2 | -92.3 / -88.6 |
| noise in band: sampling / detach / store / total (dBc) | -103.9 / -106.9 / -96.3 / -95.3 | -104.7 / -107.7 / -95.6 / -94.9 | -102.8 / -105.8 / -96.0 / -94.8 |
| s, the half-LSB unit's step at the top plates (mV) | 21.87 | 21.93 | 21.78 |
| Cu / C_S / C_p (pF) | 1.300 / 29.73 / 1.123 | 1.430 / 32.59 / 1.137 | 1.171 / 26.88 / 1.114 |
| Cr1 / Cr_k (pF); C_o1 / C_ok (fF) | 5.211 / 2.606; 98.8 / 50.3 | 5.729 / 2.865; 98.9 / 50.4 | 4.694 / 2.347; 98.6 / 50.2 |
| G0 with the plates' own capacitance (C_S / C_LF) | 11.223 (11.432) | 11.207 (11.398) | 11.243 (11.476) |
| trim code found / its chord gain error (%) | 13 / -0.43 | 23 / -0.27 | 14 / -0.10 |
| neighbours' chord gain error, code - 1 / code + 1 (%) | -1.73 / +0.67 | -1.47 / +0.52 | -0.98 / +0.80 |
| worse neighbour used / loop gain at DC with the fitted gains (%) | 14 / +1.67 | 24 / +2.40 | 15 / +2.15 |
| compression at +-s (%) / G2 / G1 | 2.54 / 1.0005 | 3.51 / 0.9959 | 3.37 / 1.0006 |
| stored at 2s / 4s / 10s (mV; the cubic at 2s) | 443 / 589 / 660 (450) | 425 / 525 / 553 (437) | 411 / 520 / 620 (437) |
| gain after the +-10s overload against before (%) | +0.11 | +0.04 | +0.21 |
| a1 / a2 (fitted gains) | 2.035 / -1.018 | 2.040 / -1.016 | 2.045 / -1.023 |
| RA offset / comparator offset, nominal devices (mV) | 0.008 / 0.001 | 0.004 / 0.001 | 0.015 / 0.001 |
| rhigh's noise against 4kTR | 1.0001 | 1.0002 | 1.0001 |
| noise: sampling, detach (uV rms); stored on Cr1, at the RA (uV rms, 10 Hz .. 10 GHz) | 20.5, 10.0; 170, 199 | 18.6, 9.1; 171, 206 | 23.1, 11.2; 183, 214 |
| transistor runs / model over 1000 draws (s) | 90 / 7 | 81 / 8 | 74 / 9 |

The sndr row (>= 70 dB) is met at all three corners, the worst being ss_cold at 73.10 dB. The stretch
row (>= 76 dB) is missed at all three. What sets the figure: the loop's gain at DC ends 1.7 to 2.4 % above 1
at the worse neighbouring code, because the search aims the chord gain at +-s at G0 while residues spread
over +-s see the fitted gain, about 2c/5 higher (design review F3, pending cal_aim); with the cubic that is
-76.2 to -78.5 dBc in band, beside the DAC's mismatch harmonics at the 3-sigma draw (-77.1 dBc). Noise is
about -95 dBc (flicker of the RA's pair dominates the in-band part, entering at 1/8). The figure moves with
where the trim grid falls: on the bias of commit 5ae1bc9 (CI's sign-off of commit 89ad237) ss_cold found
code 24 at +0.25 % with its worse neighbour at +1.49 %, and read 71.44 dB (loop gain at DC +3.47 %); the
bias at 2 I_B raised that corner's gain by about 0.2 % (ra_store), the search now ends at code 23 with
both neighbours within 1.5 %. Before the share carried the plates' own capacitance (commit 17e2950) the
bench read 74.24 / 72.56 / 72.82 dB: its search then aimed 1.7 % higher and ended on other codes at
ss_cold.

An even-order term of -72 dBc (the F7 robustness sine at tt, 128 words) took the bench of commit b2e6bbe to
69.83 dB at tt (`--at hd2_dbc=-72`); the comparison with the transistor runs (docs/model-vs-transistors.md)
shows that reading to be the band-edge bin's shaped noise, not a harmonic, so the bench carries none. The
model's own words show h2 near -95 dBc at tt (median draw).

![model spectrum at ss_cold](ds_spectrum.png)

`docs/ds_spectrum.png` (scripts/datasheet_plots.py, scripts/model_plot.py): the words of the 3-sigma and the
median draw at the worst corner of CI's run.

## Running it

- Sign-off bench at one corner: `signoff sim -j 1 --out build/m_tt signoff/nova_hush.toml model --corner tt`
  (needs `make layout extracted` for the drawn core).
- The loop against the plan's own figures: `python3 -m model.check` (ideal loop 92.12 dB against about
  92.2; |g - 1| = 1.5 % gives 79.85 dB and 3 % 73.71 dB against the plan's about 81 and 75, one pattern
  each; the cubic's chord (1 - c) and fitted line (1 - 3c/5) exact). Run 2026-12-21, commit 17e2950.
- The unit capacitor's sizing (CDAC mismatch alone, ideal loop gain): `python3 model/cdac_mismatch.py`
  (unchanged by the model: -77.07 / -76.19 / -76.32 dBc at 1.3 pF, as in the README).
