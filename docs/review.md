# nova-hush review table: R1..R13

The nova-hush design review (before any circuit) found thirteen faults in the plan, R1..R13; the plan was
changed for each. This table names, for each, the bench, run or test that covers it in the project now,
or the pending row that says it does not yet. "Run" names the command and corner that made a figure.

| R | finding, in short | covered by | state |
|---|---|---|---|
| R1 | makes waited half a period; the store could not fit in P7 | tests/ctrl_tb.sv checks every half period against the phase tables (store only in P7, reset only in P6 low, shares only P1..P6 fall, no share with a store or reset, RST with a share only in the calibration's P4); benches/drv_timing.sp shows break before make at three corners (`signoff sim ... drv_timing`, tt / ss_cold / ff_hot: breaks 0.3 to 0.8 ns, makes 3.2 to 4.0 ns, drv_late's break 1.5 to 2.1 ns after drv's, 0.8 ns or more before any make); the cal bench reads the stored charge | covered at tt; the drivers at three corners |
| R2 | the RA could not settle in the store window; settled fraction moved beyond the trim | benches/ra_store.sp at Cu = 1.3 pF: settled fraction 0.953 / 0.865 / 0.996 (3.05 / 2.00 / 5.53 time constants) at tt / ss_cold / ff_hot, 27.3 pJ a store at tt (2026-12-20, this commit's cells); untrimmed row | covered; ss_cold sits at the plan's lower limit of 2 time constants |
| R3 | trim range did not close | benches/ra_store.sp gain against code 0..31 at three corners: monotonic, steps 0.55 to 1.35 %, ends -19.3 / +15.7 % (tt), -20.7 / +17.5 % (ss_cold), -16.2 / +10.5 % (ff_hot); rows ra_gain_untrimmed and ra_gain_trimmed with mismatch samples | partly: ra_gain_trimmed met at all 24 samples (README); the range's top at tt and both ends at ff_hot short of 17 % (pending ra_trim_range); at ss_cold the calibration ends at codes 20 to 30 (pending ss_trim_centre) |
| R4 | a hard-wired dummy put the mean word at vin/LSB + 16 | tests/ctrl_tb.sv checks the final DAC level (w - 15.5) LSB for every word; dc bench at vin = -0.6, 0.03, 0.6 V | covered: on the final cells, nominal devices, -0.025 / -0.0425 / -0.0375 LSB at vin -0.6 / 0.03 / 0.6 V at tt, ss_cold and ff_hot (dc, 2026-12-21); with mismatch the last whole runs are older (pending nova_hush:spec:dc_error: dc is not in CI, for time) |
| R5 | calibration shared Cr2 crossed only | cells/lf_switch.spice has SH2S and SH2X, both gates always present; cal bench probe at tt reads g near 1 | covered at tt |
| R6 | calibration decided one phase after the share | controller decides at P3 fall in calibration (tests/ctrl_tb.sv); share switches about 1 kohm at ss_cold; the calibration's top reset now lasts P4 and P5 so that groups coming back from VREFP through the NMOS VCM switch settle (design notes); cal bench at ss_cold, 8 samples | ra_gain_trimmed at ss_cold: -1.99 .. +0.63 % over 8 samples on the drawn core extracted (CI's sign-off of commit 89ad237); met |
| R7 | LF capacitors had no reference for their second plates | cells/lf_caps.spice joined second plates, cells/lf_switch.spice LR1..LR3 (per pair: the pair holding u[n-1] must keep it); power bench; dc bench | covered at tt |
| R8 | top plates at VCM left no tail headroom | VCMT = 0.3 V, PMOS inputs in RA and comparator; gain against code monotonic at ss_cold (benches/ra_store.sp); cal and untrimmed rows at ss_cold | cal row at ss_cold with 8 samples met (CI's sign-off of commit 89ad237); the untrimmed row's last run at ss_cold: -14.25 .. -4.72 % (commit 613b58a; whole sign-off only) |
| R9 | TEST read only at reset release: probing cleared the trim | TEST = 10 calibrates and then probes; tests/ctrl_tb.sv runs all four TEST modes and a reset in mid-search | covered |
| R10 | a search ending at a code end was undefined | CAL_FAIL a flag only; tests/ctrl_tb.sv with gain errors of +35 % and -30 %: CAL_FAIL set, CAL_DONE within 20 conversions | covered |
| R11 | 40 free-running flip-flops drew 6 uW | no flip-flop on the free clock: a two-level tree of one-cell clock gates (CLK reaches only seven nor2b gates; each phase bit is clocked at the two rises in eight where it changes; the calibration's registers see no clock after CAL_DONE); scripts/ctrl_bench.sh and the flow bench print free_ffs = 0; the power bench counts the controller as placed and routed (its parasitics, the run's activity) | covered: free_ffs 0; the controller draws 3.12 uW routed (2.68 synthesised) against its 2.5 uW line (pending ctrl_power_line); the power row is met (README) |
| R12 | conventional switching drew 10 to 13 uW | VCM-based switching (cells/cdac.spice, controller); power bench reference part (VREFP, VCM, VCMT) | covered at tt |
| R13 | CI over budget; no hold-droop check | hold droop at ff_hot 0.0021 LSB with the 4u store switches (benches/ra_store.sp, limit 0.01); CI time recorded in the README | droop covered; CI's time in the README (pending ci_time while over 60 minutes); the dc row outside CI (pending nova_hush:spec:dc_error) |

## The first cut's review: F1..F7

The review of the first cut at the typical corner (nova-hush design review, "Review of the first cut")
found seven faults, F1..F7. Each is named here with the bench, run or test that covers it, or the pending
row that says it is not closed. Runs are `signoff sim CONFIG BENCH --corner C` on the cells of the commit
that carries this table unless said.

| F | finding, in short | covered by | state |
|---|---|---|---|
| F1 | trim -45/+30 % at 3 % a code; untrimmed spread -5.7 .. +16.2 % from a one-finger tail reference and the kick | ra_trim: a tail of identical fingers, one finger a code; ra_bias: the reference is stacks of the same finger (the mirror ratio a count of fingers); ra_store prints trim_lo_pct, trim_hi_pct, the largest and smallest step and monotonic at three corners; rows ra_gain_untrimmed and ra_gain_trimmed with 8 samples at three corners | trim ends -19.3 / +15.7 % (tt), -20.7 / +17.5 % (ss_cold), -16.2 / +10.5 % (ff_hot), steps 0.55 to 1.35 %, monotonic (ra_store, 2026-12-20): steps met, the top end and ff_hot's ends short of 17 % (pending ra_trim_range); untrimmed gain at code 16 over 8 samples at tt -6.5 .. +3.6 % (was -5.7 .. +16.2 %); ra_gain_trimmed on the drawn core extracted (the project's extraction, fingers merged) at all 24 samples in CI's sign-off of commit 613b58a: -0.75 .. +0.99 % (tt), -1.99 .. +0.63 % (ss_cold), -0.93 .. +1.39 % (ff_hot), 23 of 24 within the plan's +-1.5 % (README); ra and ra_trim drawn and signed off on their own (signoff/ra.toml SIGNOFF PASS; signoff/ra_trim.toml open on its ratio row at one sample of 90) |
| F2 | stored gain not set by ratios: the enable kicked the tail mirror's gate (stored 11.19 against DC 10.25 at ss_cold) | ra_trim: the tail's gates sit on a held node, isolated from the bias during every store, with kick-cancelling dummy fingers; ra_store prints the stored gain extrapolated to full settling against the DC gain and the bias nodes' excursion; benches/ra_repeat.sp: 102 stores after the supply ramp, the first against the hundredth | met: stored gain extrapolated to full settling against DC -0.17 / +1.27 / -1.81 % (tt / ss_cold / ff_hot; limit 3 %); held gate's step at turn-on -0.23 / +0.26 / -0.92 mV and 0.01 to 0.02 mV left after a store; ra_repeat at tt: first store against the 101st -0.024 % (ra_store, ra_repeat, 2026-12-20). The drift after trim at converter level: +2.82 % (ss, trimmed at 0 C, run at 70 C) and +2.56 % (ff, 70 C to 0 C), nominal devices (pending review2_trim_drift, with the datasheet's recalibration advice) |
| F3 | compression 3.7 % at ss_cold; the search aims at the chord at s, not the gain residues see | ra_store prints compression at +-s at three corners; the dc bench prints the loop gain the normal conversions' residues see at the calibrated trim (fit_gain_err_pct) beside the row's chord (cal.gain_err_pct); the dc bench reads the loop's two terms apart from the loop-filter plates (loop_dc_err_pct = 2 g1 - g2 - 1, the loop gain normal conversions see at DC); block bench store_balance: the gain each loop-filter capacitor takes from one store (G2/G1 at +-s and +-s/4) | compression 2.45 / 3.39 / 3.10 % (tt / ss_cold / ff_hot; plan 2 %): missed, power first (pending ra_compression, three recorded attempts in the design notes). The aim: calibration sets (2 g1 + g2)/3 at +-s, normal conversions see 2 g1 - g2 at DC; Cr2/Cr3's store switches had half Cr1's W/C and took 2.4 % less gain at ss_cold (G2/G1 0.976); with W/C equal (4u, commit e301661) G2/G1 is 0.997 / 1.000 at +-s / +-s/4 at ss_cold and within 0.05 % at tt and ff_hot, and the loop's gain at DC at ss_cold went from +1.91 to +0.27 % (dc, vin 0.03, nominal devices); the compression part of the aim (about 0.4 c) stays (pending cal_aim); the model carries the compression, the clip and Cr2's gain against Cr1's per corner from its own runs (model bench: compression 2.57 / 3.66 / 3.38 % at tt / ss_cold / ff_hot, commit ba9d683), and its loop's gain at DC at the worse neighbouring code ends 1.6 / 3.5 / 2.2 % above 1 (sndr met, the stretch row not: pending sndr_stretch) |
| F4 | converter transients stopped with "timestep too small" in comparator decisions | two causes found and fixed. First: the comparator's NAND output latch had a floating stack node kicked 0.23 V below VSS (design notes); the trial deck of the first stop runs through. Second, the stops left at ff_hot: the decks' charge tolerance (chgtol 1e-13) is about a hundred times the charge on the comparator's latch nodes, so the step control never looked at the latch and gear held it at its balanced point (decisions under about 5 mV at tt, 20 mV at ff_hot wrong or none) and later could not converge as it left; fixed in benches/converter.inc by a watch element (an ideal E source copying o1 - o2 onto a 100 pF capacitor of the deck's own, loading nothing); benches/comp_steps.sp (block bench `comp_steps`) shows it: without the watch 8 / 6 / 8 of 8 decisions at +-20 .. +-0.2 mV wrong or undecided at tt / ss_cold / ff_hot, with it 0 of 8 at each; benches/sine.sp (block bench `sine`): a -2 dBFS sine after calibration, at the converter decks' 20 ns step and at 5 ns (`--at tstep=5n`) | met where run: the three ff_hot dc cases that stopped run through with the watch (ff_hot vin +0.6 samples 1 and 2, -0.6 sample 6), and all 18 ff_hot dc runs went through (signoff sim -j 3 signoff/nova_hush_full.toml dc --corner ff_hot, commit 7b1de04, 2026-12-20; -0.0875 .. -0.025 LSB); the robustness sine with the watch (128 words, nominal devices, commit 7b1de04) ran through at tt, ss_cold and ff_hot; CI's runs void none (README). The dc bench at tt and ss_cold has not been rerun with the watch (pending nova_hush:spec:dc_error); on the final cells the dc bench ran through at all three inputs at all three corners (nominal devices, 2026-12-21) and the robustness sine at tt (trim 16) and ff_hot (2026-12-21) |
| F5 | CI 78 minutes; 12 to 16 s of CPU a conversion | profile of one conversion (scripts/tran_profile.py; rusage and perf: about 86 % of the time is the devices' evaluation, every device at every time point); dc 34 -> 29 conversions, cal 19 -> 16, untrimmed 24 -> 14; looser truncation-error control tried and refused (it moves the calibration by up to 5 codes; the decks' settings agree with a 5 ns step, chgtol 1e-14 and reltol 1e-4 within 0.06 %); static trim bits through one inverter each and shared drivers for groups 3 and 2 (588 -> 510 MOS, the same calibration within 0.001 %); CI's sign-off without the dc row's bench, the whole one outside CI (signoff/nova_hush_full.toml) | CI's sign-off 3249 s (54.2 minutes) in a clean clone of commit 89ad237 with the model, coefficient and flow benches and the extracted core, within the plan's 60; it leaves out the dc bench (about 70 minutes of the machine on its own) and the reported untrimmed bench, which the whole sign-off runs (pending nova_hush:spec:dc_error, sim_time) |
| F6 | the CDAC unit was the first cut's 1.0 pF | model/cdac_mismatch.py (the model's first part): harmonics 2 to 8 at the 3-sigma draw of three sets of 1000 seeded draws; Cu = 1.3 pF (worst set -76.19 dBc; 1.0 pF gave -75.05, 1.2 pF -75.84); cdac.spice and lf_caps.spice carry it; the power bench at that Cu | met: Cu = 1.3 pF in cdac.spice and lf_caps.spice (README, the sizing run); the power bench at this Cu in the README |
| F7 | a second harmonic near -76 dBc at tt with nominal devices | a mirror test (TEST 01, trim 16, DC +-0.3 V): the top-plate difference at +0.3 V equals minus that at -0.3 V within 1.6 uV at tt and 0.38 uV at ss_cold for residues up to 250 mV, where -76 dBc would need about 90 uV; the sine bench's harmonic fit reads the measurement's floor (-67 to -73 dBc at 128 words for an ideal loop in numpy), so the review's -76 dBc from 512 words is most likely shaped quantization noise; a harmonic at that level needs the model's thousands of words to be seen (the model issue) | no asymmetry found in the circuit; measured at three corners on the robustness sine (128 words, nominal devices, with the comparator's step-control watch, commit 7b1de04): h2 / h3 -72.2 / -75.5 dBc at tt, -70.5 / -72.4 dBc at ff_hot, -59.5 / -64.3 dBc at ss_cold where the loop's gain error raised the noise; with the Cr2/Cr3 store-switch fix (commit e301661, before the watch) ss_cold reads -76.4 / -70.4 dBc and 82.9 dB; at 128 words the harmonic fit's floor is about -73 to -77 dBc; the three corners on the final cells are not run (pending robust_sine); the model carries the check. Set against the model on the same input (scripts/model_vs_transistors.py, docs/model-vs-transistors.md): one 128-word figure moves by about +-8 dB with the sine's phase alone, and every tt and ff_hot run, the final cells' included (tt trim 16: h2 -77.7 dBc; ff_hot: -70.0 dBc; 2026-12-21), lies inside the model's spread with no even-order term: the -72 dBc read at tt is the 8 kHz band-edge bin's shaped noise, not a harmonic; the model's own 16384 words read h2 near -95 dBc at tt. Only the older ss_cold runs (before the store-switch fix) needed an even-order term (-58 to -60 dBc) to match; the final cells' ss_cold sine read -76.4 dBc (commit e301661) |

## The review of the corners, layout and model work: F8..F14

Findings of this review are entered as each is covered; F8..F13 are not entered yet.

| F | finding, in short | covered by | state |
|---|---|---|---|
| F14 | bias start-up, Icarus reset test, wire loads and planted faults neither planned nor locked | row bias_startup (ra_start, 4 samples a corner, drawn core extracted) in CI's sign-off | start-up 1.53 to 4.01 us (limit 10); the other three pending |
