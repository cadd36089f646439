# nova-hush design notes

Each design failure met on the way: what went wrong (cause) and what changed (fix). Newest at the end of
each block's list. Figures name the bench and corner that showed them.

## Integration and tools

- `ngspice vlnggen` named its output after the first argument ending in `.v`; with only `.sv` sources it
  wrote a hidden file `.so`. Fix: scripts/build_cosim.sh copies the sources to build/cosim/*.v first and
  fails when the library is missing.
- d_cosim only prints a message and goes on when it cannot load its library (seen with a relative path):
  the controller then never moves and a bench could read a frozen converter. Fix: the library path is
  absolute ($ROOT, which signoff fills in) and the benches fail when DVALID or CAL_DONE never rises.
- A d_cosim instance lists its nets MSB first (checked on a counter): the wrapper's in_v / out_v order in
  docs/interfaces.md is written that way, first net on the highest bit.
- A reset edge placed on a clock edge gave one extra count in the counter check. Fix: every bench releases
  reset a quarter period after a rising edge.
- The first converter transient at tt took about 37 s of CPU a conversion (dc bench, 36 conversions: over
  20 minutes a run, against the plan's 3 minutes, R13). Cause: 47 switch drivers of 14 MOS and two rhigh
  each were 85 % of the devices, and a 2 ns maximum step with 100 ps bridge edges. Fix: an 8-device driver
  whose make delay comes from a long, narrow NMOS (no resistor), 500 ps bridge edges, a 20 ns maximum step,
  gear with reltol 2e-3 / abstol 1e-10 / chgtol 1e-13, and the bench clock started 1 us before reset
  release: about 11 s a conversion at tt (3-conversion trial in build/scratch, same cells).
- Decks that set `.param vdd` overrode the corner's value (the last `.param` wins). Fix: decks never set
  vdd; signoff writes it.
- Two `signoff sim` runs of one bench shared and emptied one output folder. Fix: `--out` for each
  parallel run while designing.
- The converter transient stopped with "timestep too small" (step 2.5e-20 s) about 14 ns after a
  falling clock edge, at the same instant in repeated runs (dc at tt 48.6 us, cal at tt 27.0 us,
  untrimmed at tt 36.9 us), whatever the tolerances (reltol 2e-3, abstol / chgtol, cshunt 1e-16,
  itl4 = 100 were tried; default tolerances happened to pass the dc run, in 14.6 minutes). Cause: the
  d_cosim instance had delay = 0, below the model's limit of 1 ps (ngspice said so at load). Fix: an
  output delay of 100 ps; the untrimmed run at tt then went through (build/scratch trial, same cells).
  The decks keep gear with abstol 1e-10, chgtol 1e-13 and cshunt 1e-16 (a tiny capacitance on every
  node), which took the cal bench at tt to 3.0 minutes.
- The two calibration passes found different trims at ss_cold (pass A 29, pass B 19; the probe then
  read +2.8 %). Cause: an 800 um2 decoupling capacitor on the tail mirror's gate VB. Each enable pulls
  the tail devices' channel charge off VB; with the capacitor VB recovered over several conversions, so
  its average fell 44 mV through the first ten conversions after reset and the gain at a given code rose
  with time. Fix: no decoupling capacitor; VB recovers within a fraction of a conversion and every store
  sees the same kick (cal diagnostic at ss_cold: VB before each store constant within 0.1 mV; both passes
  ended within one code). The bias then also settles 4.1 us after the supply ramp at ss_cold
  (benches/ra_start.sp), against 33 us with the capacitor.

- CI's sign-off of commit 613b58a (the comparator's step-control watch, the drawn core extracted, the
  store-switch change) took 4028 s, over the plan's 60 minutes: cal's 24 runs took about 6 minutes each,
  but the untrimmed bench's 24 runs (14 conversions of a DC input near mid-scale, TEST 01) 10 to 11 minutes
  each with eight sharing the machine, most likely because their decisions sit near balance more often
  and the watch now resolves each one (not measured per decision). Decision: the reported stretch row
  ra_gain_untrimmed (no limit) is run by the whole sign-off (signoff/nova_hush_full.toml) with dc, not by
  CI; its last figures are CI's run of 613b58a (README).

- `make demo` stopped working when the dc bench left CI's configuration (commit d970391): scripts/demo.sh
  still asked signoff/nova_hush.toml for the bench dc, which only signoff/nova_hush_full.toml has now.
  Fix: the demo runs the whole sign-off's dc bench into its own folder (build/demo) and says, as it
  starts, what it runs and about how long it takes.

- The block benches on the drawn core: giving signoff/blocks.toml the extracted ra and ra_trim made
  ra_store stop after its code sweep ("no such vector as v(xt.vbh)"): the held tail gate is an inner node
  of ra_trim that the extraction does not name, and ra_store, ra_repeat and ra_drift read it. Fix: the
  block benches keep the schematics of ra and ra_trim (the sign-off simulates the extraction); the
  datasheet's gain against code comes from the schematics, said so where it is shown.

- CI's sign-off of commit d6693dd lost one cal run (ss_cold sample 7) to "timestep too small" at node
  xdut.xdrst.a 5.42 us into the supply ramp, with every waveform smooth up to that step. Cause: the
  controller's bridges drove the drivers' inputs to the final VDD (1.08 V) while VDDD was still ramping
  (0.59 V there), so the reset driver's first PMOS sat with its gate 0.5 V above its source; the model
  failed to converge at that bias in this sample's draw. No real circuit does this: the controller's
  output stage is on the same supply. Fix: benches/converter.inc scales each bridge level by v(vddd).
  The run then goes through (trim 24, -0.006 %), and tt sample 1, ss_cold sample 3 and ff_hot sample 2
  give the same trim and gain to 0.000003 % (hand copies of CI's decks).

## CDAC, comparator, drivers

- The first-cut unit capacitor (1.0 pF) missed the specification's -76 dBc of in-band mismatch
  distortion: harmonics 2 to 8 of a -2 dBFS tone at the 3-sigma draw (0.135 % quantile of 1000 seeded
  draws) were -75.9, -75.1 and -75.2 dBc in three sets of draws (model/cdac_mismatch.py, 2026-12-20).
  One set's quantile is about its second-worst draw and moves by about 0.9 dB between sets: 1.2 pF met
  -76 dBc in one set (-76.7) and missed in the two others (-75.8, -76.0). Fix: Cu = 1.3 pF, the smallest
  on a 0.1 pF grid that meets in all three sets (worst -76.19 dBc); every CDAC switch width per unit and
  the top reset scaled by 1.3 so that settling in time constants is unchanged.

- At ss_cold an lv transmission gate near 0.55 V is about 80 kohm um (Vtn + Vtp near VDD). Fix: input
  switch 4u + 4u a unit; the VCM switch NMOS only (a PMOS adds 5 to 7 % of conductance there).
- A VCM switch of 0.6u a unit left a 56 mV (0.9 LSB) step error at ss_cold: the groups held at VCM carry
  every step's top-plate kick. Fix: 1.5u a unit (cdac_settle, ss_cold: largest step error 1.9 mV).
- The operating point failed with the top plates floating at t = 0. Fix: benches start with RST on.
- `meas ... cross=last` caught later switching events. Fix: a from/to window on every meas.
- drv's OUT break took 1 to 1.5 ns when its inverter hung on the loaded OUTB node. Fix then: a separate
  small NAND for OUT (later replaced by the 8-device chain above, whose OUT breaks in 0.3 to 0.8 ns).
- The comparator's NOR latch sat on o1/o2 and loaded them by its held state: 3 mV systematic offset and
  hysteresis when regeneration was slow. Fix: equal inverters and a NAND latch.
- First-cut comparator offset sigma was 1.77 mV: the latch pairs enter at 0.2 to 0.6 of their own offset.
  Fix: latch devices sized from their measured offset sensitivities (compos, tt, 30 samples: 1.04 mV).
- Latch pairs with L = 4u regenerated too slowly for the offset search's 60 ns window and gave false
  offsets. Fix: L <= 1.5u.
- A metastable SR latch at the operating point caused "timestep too small" in one mismatch sample. Fix:
  `.nodeset` on OUTP / OUTN in the comparator benches.
- `.noise` after a `save` list failed with "no data saved". Fix: `delete all` before the noise run.
- The converter transient stopped with "timestep too small, cause unrecorded" (step 6e-21 s) 12 ns
  into a P1 decision with 196 mV at the comparator (trial deck: tt, vin 0.3 V, TEST 01, TRIM_IN 15, 5 ns
  maximum step, the 1.0 pF cells; repeatable, and the same with itl4 = 100 or the default tolerances
  written out). Cause: the comparator's NAND output latch had a node between two series NMOS that
  floated (a few tenths of a fF) when COMP rose and was kicked to -0.23 V by both gates falling
  (replayed on the comparator alone from the last accepted state). Fix: the output latch is two
  cross-coupled inverters set and reset by a PMOS each, no floating node (lowest node -3 mV in the same
  replay); the trial deck then runs through with unchanged options.
- At the operating point the symmetric output latch sat at its metastable point (0.584 V at tt, beside
  the 0.6 V bridge threshold). Fix: `.ic v(comp)=0` in benches/converter.inc.
- Loosening ngspice's time-step control for XSPICE (xtrtol = 7) cut a dc run at tt from 565 to 432 s but
  made the calibration run both passes to the ends (T_A 31, T_B 0): gear integration smooths away the
  comparator's regeneration (about 1.5 ns) once the step exceeds about twice it, so decisions below a
  fraction of a mV never resolve. Fix: the tolerances stay; cost is cut by device count and conversions.
- CI time, second pass (design review F5; the whole run timed out at CI's 120 minutes on commit efe56dc).
  Profile of a 4-conversion dc trial at tt (`rusage everything`, perf): about 86 % of the time is the devices'
  load (the PSP model's evaluation and its pow/log/exp), the matrix 5 %, at 4.5 Newton iterations a time
  point; KLU in place of Sparse 1.3 saved nothing (a load-bound circuit). ngspice cuts trtol to 1 because
  of the XSPICE devices; xtrtol = 2, 3 and 5 took 14, 22 and 27 % of the iterations off, and a 60 ns
  maximum step 5 % more. Tried on a whole cal run at ss_cold (sample 1 of the sign-off run of b98a6d2:
  trim 24, -1.12 %): xtrtol 3 ended at trim 20 (-4.89 %), xtrtol 3 with a 60 ns step at trim 29
  (+4.36 %), the 60 ns step alone at trim 23 (-1.43 %); a 5 ns step (-1.18 %), chgtol 1e-14 (-1.13 %)
  and reltol 1e-4 (-1.10 %) all ended at trim 24. So the decks' settings are converged and any looser
  truncation-error control moves the calibration's decisions: not taken. What was taken cuts devices,
  which every time point evaluates, active or not: the trim bits are static during conversions, so their
  five 8-device drivers became one minimum inverter each (trim_inv, -30 MOS), and groups 3 and 2 switch
  alike on both CDAC sides in every mode (the controller's expressions are equal), so one driver serves
  both sides (-6 drivers, -48 MOS): 588 -> 510 MOS in the converter. The nominal cal runs at tt and
  ss_cold read the same trim and gain within 0.001 % before and after (tt: 16, -0.830 / -0.831 %;
  ss_cold: 25, -0.920 / -0.921 %; `signoff sim ... cal --samples 0`, 2026-12-20).
- The whole sign-off with 510 MOS still took about two hours in a clean clone on the 8-core machine
  (cells of commit c00010a, 2026-12-20: the three block configurations 6 minutes, cal's 24 runs 16, dc's
  54 runs about 80 at 10 to 13 minutes a run with eight sharing the machine, then power and untrimmed):
  eight ngspice runs side by side each ran 1.68 times slower than one alone (a 4-conversion trial: 52 s
  alone, 85 to 90 s with eight), and dc alone is 54 calibrations and 864 words. Decision: CI's sign-off
  (signoff/nova_hush.toml, make test) runs every row's bench but dc's; the whole sign-off with dc is
  signoff/nova_hush_full.toml (make signoff-full), run outside CI, and CI lists dc_error as open with that
  run's figures. What would bring dc back: fewer devices a conversion (the drivers are 296 of the 510
  MOS: a driver of fewer devices whose make delay does not cost crowbar power in its output stage).
- Three of the 18 ff_hot dc runs of the whole sign-off of commit c00010a stopped with "timestep too
  small" (step 2.5e-20 s, cause unrecorded) at 6.10, 37.8 and 47.1 us, 12 to 18 ns into comparator
  decisions, where the first cut's stops fell. The shortest (ff_hot, vin +0.6, sample 2, 6.10157 us)
  repeats alone in 40 s; at the stop only the comparator moves (x1 / x2 within 0.1 mV, o1 / o2 within
  2.5 mV, steps of about 1.5 ns). Raising itl4 to 200 left it at the same instant; XSPICE resets trtol
  to 1, so trtol trials change nothing. Cause, found on the comparator alone under the decks' options
  (trial decks outside the repository, 2026-12-20; the check is now benches/comp_steps.sp): the decks' charge tolerance
  chgtol = 1e-13 C is about a hundred times the charge on the latch nodes (about 0.1 pF at 0.3 V), so
  the truncation-error control never looks at the latch; gear then steps 1 to 1.5 ns (up to the 20 ns
  maximum) through a regeneration whose time constant at the latch's balanced point is about 0.35 ns
  (from the comparator held at its balanced operating point, ff_hot: the imbalance grows from round-off
  to 0.3 V in about 10 ns with 10 ps steps), and a backward-difference step that long damps a growing
  mode: the latch sits at its balanced point (o1 = o2 = 0.287 V at tt) for the whole evaluation or
  leaves it the wrong way. On the comparator alone with the converter's options and 20 ns maximum step,
  8 of 8 decisions at +-20, +-5, +-1, +-0.2 mV were wrong or undecided at tt and at ff_hot, 6 of 8 at
  ss_cold (comp_steps, miss_bare); reltol 1e-4 resolved them down to 1 mV, chgtol 1e-15 down to 0.2 mV,
  chgtol 1e-16 down to 10 uV. When such a held latch finally leaves its balance with a step several
  time constants long, Newton does not converge and the step collapses: the stops. Every converter
  figure so far was made with decisions under about 20 mV numerically unreliable; calibration decides on
  differences of that order. Fix (benches/converter.inc): a watch element, an ideal E source copying
  o1 - o2 of the converter's comparator onto a 100 pF capacitor of the deck's own, which loads no node
  and no supply and puts the latch's differential voltage under the step control from about 1 mV; with
  it the comparator alone decides right at every input and corner (miss_watch 0 of 8 at tt, ss_cold,
  ff_hot), and the 6.10157 us case runs through with 28 % more time points (1892 against 1126 rows for
  8 against 6.1 us). A global chgtol 1e-15 does the same at 2.3 times the run time (1e-14: 1.7 times;
  1e-16: 3.1 times), 1 nF watch resolves 10 uV at 13 % more points than 100 pF. newtrunc did not help.
  Confirmed on the converter: the other two stopped cases (ff_hot, vin -0.6 sample 6 and +0.6 sample 1)
  run through with the watch, and so do all 18 ff_hot dc runs (signoff sim -j 3 signoff/nova_hush_full.toml
  dc --corner ff_hot, commit 7b1de04: -0.0875 .. -0.025 LSB, 14 to 20 minutes a run with seven to eight
  runs on the machine). The robustness sine (128 words, nominal devices) with the watch reads as before
  at tt (h2 / h3 -72.2 / -75.5 dBc, 76.0 dB, trim 16), -59.5 / -64.3 dBc and 63.9 dB at ss_cold (trim
  26), -70.5 / -72.4 dBc and 76.1 dB at ff_hot (trim 17): the comparator was not what raised the noise
  at ss_cold.
- dc dropped four valid words and cal ran three conversions past what it reads. Fix: dc averages the
  first 16 valid words (29 conversions), cal runs 16 conversions (dc at tt 565 -> 433 s, cal 259 ->
  160 s of CPU, /usr/bin/time at a machine load of 2 to 3.5).
- Lighter drivers tried for simulation cost (design review F5): an OUTB-only driver (drv's first three
  stages, 6 MOS) for the VREFP switches and trim bits and an OUT-only driver (7 MOS, a regenerative slow
  node) for the NMOS-gated switches took the drivers from 376 to 317 MOS but a dc run at tt only from 617
  to 519 s of CPU (CPU follows device count, not time points: 735 against 727 points a conversion), and
  the calibration at tt then ended at code 10 (-2.09 %) instead of 13 (+1.35 %) while the loop gain at
  code 16 stayed (untrimmed 1.0499 against 1.0517): the search's decisions moved, most likely through the
  calibration's up and down switches now breaking differently (not checked). Not taken: an unexplained
  shift in the calibration is worth more than 16 % of CPU. Failures on the way: a two-stage OUT driver
  with feedback from the loaded OUT made 1.3 to 1.6 ns edges; a 0.5u pull-up let the feedback NMOS latch
  the driver at tt; a symmetric feedback inverter let OUT creep to 0.28 V at ff_hot before the snap.

## Residue amplifier, trim, bias, loop filter

- R_B sized from n V_T ln K gave 0.28 uA: MP1 sits near moderate inversion. Fix: R_B from the simulated
  bias current.
- A plain NMOS mirror in the constant-gm core (drains at 0.85 V and 0.26 V) let the currents differ 17 to
  40 %, with temperature; gain drift after trim reached 10 % at ff. Fix: cascoded mirror, MP1 / MP2 2u long.
- 2u-long tail units dumped drain-side channel charge onto VB at each enable: VB fell 65 mV and the tail
  current rose 1.8x during the store. Fix: 1u units at 0.8 uA/um.
- rhigh loads to VSS put the output common mode at about 0.5 V (0.57 V at ff_hot), out of the pair's and
  the NMOS switches' headroom. Fix: loads to a common node M driving NMOS sinks (common mode 0.33 to
  0.35 V). NMOS bleeds tried first kicked their bias 30 to 37 mV and bent the trim curve to -37 / +18 %.
- Sinks at W/L = 50 went into triode at ff_hot (5.8 % compression); at W/L = 10 the common mode reached
  0.42 V and the pair's high side left saturation. Fix: W/L = 25 with 1.1 kohm degeneration.
- Sink degeneration resistors of 2u x 1.6u gave about 0.5 mV of offset. Fix: 4u x 3.2u (sigma 0.34 mV).
- Store switches of 12u / 0.2u drove the floating pair's common mode 0.3 V below VSS at the break. Fix:
  4u and 2u at 0.13u.
- A 0.16u tail reference diode against 1u units moved the mirror ratio -26 / +31 % over corners. Fix: all
  fingers 0.25u wide. A 0.5u-long reference gave 10 % sigma of untrimmed gain. Fix: 1u long.
- The pair's Cgd Miller effect and gate charge took 5 to 9 % of the residue off the floating top plates.
  Fix: 0.2 pF cap_cmim from each input to its in-phase output.
- A +-25 % tail range gave only -16 / +12 % of gain (gm/ID and output resistance fall with current).
  Fix: 20 fixed + 0..31 units.
- ngspice `option temp` set before `reset` is undone by the header's `.temp`. Fix: set it after `reset`.
- The first-cut RA on the new load (Cu = 1.3 pF) with an ideal, kick-free tail settled only 2.36 time
  constants (stored 9.05 against DC 10.30, tt): the enable kick had been supplying the missing current.
  Fix: the RA resized for the load (tail about 125 uA at code 16 in moderate inversion; see below for the
  power that cost).
- Tail gate reservoirs tried for the held gate VBH (design review F2): an accumulation-mode PMOS gave only
  3.9 pF per 900 um2 and a strongly voltage-dependent kick that did not track the corners; an NMOS
  inversion capacitor leaked 35 nA (17 % of I_B); a PMOS capacitor to VDD started at VDD and took about
  27 us to pull down at power-up; 3.9 pF made the bias start-up 11 to 12 us. Fix: 2 pF cap_cmim to VSS
  plus kick-cancelling dummy fingers (start-up 9.0 us at ss_cold, benches/ra_start.sp).
- Cancelling the turn-on step with a capacitor from a logic node tracked VDD, not the tail's overdrive
  (-0.6 to +2.2 mV left over the corners). Fix: dummy tail fingers with source and drain on TON, which
  take back at turn-on the channel charge the tail gives up, at the same VSG (residual -0.1 / +0.3 /
  -0.8 mV at tt / ss_cold / ff_hot).
- With EN high and ENB low at the operating point, VBH floated: the DC gain was meaningless, and in
  ra_start the tail ran away to 826 uA. Fix: the hold switch is closed whenever ENB is high; benches
  that take a DC gain set EN = ENB = VDD (tail on, hold closed).
- An always-connected reservoir lets the bias recover during the store and drift between stores. Fix:
  VBH isolated from VB for the whole store, so the kick is fully reversible (0.01 to 0.04 mV left after
  a store; ra_repeat: the first store equals the 101st within 0.05 % at tt and ss_cold).
- The pair's compression at +-s depends on its gm/ID alone (simulated for L = 0.25u to 1u: 1.4 % at
  gm/ID 22, 1.8 % at 24.4, 2.1 % at 26.5). A moderate-inversion pair (150u/0.35u, gm/ID about 22) held it
  to 1.41 / 1.91 / 2.25 % (tt / ss_cold / ff_hot), but the RA and bias then drew 18.85 uW at tt and the
  converter about 28 uW, over the binding 25 uW row; in moderate inversion the gain also followed the
  tail only to about the 0.5 power, so the trim reached only +9 to +14 % at its top. Fix: the pair back
  in weak inversion (power first); the plan's 2 % compression line gives way (pending list).
- 46 + code fingers gave only -15 / +11 % of gain in moderate inversion; 36 + code gave -19 / +13 %.
- Lowering the RA's output common mode for the sinks at ff_hot pushed them out of saturation (80u sinks:
  3.2 % compression); raising it costs the NMOS store switches their overdrive at ss_cold. Fix: 40u/2u
  sinks as the compromise.
- 4u store switches on Cr2 / Cr3 doubled the hold droop at ff_hot to 0.012 LSB. Fix: back to 2u; Cr1's
  switch is 8u (it leaves the plates about 40 mV below VSS at the break at ss_cold; 12u gave 90 mV).
- Weak-inversion retune for the power row (RA + bias 18.85 uW at gm/ID 21). A first cut at 450u/0.35u
  with the cross caps scaled stored at 2.6 time constants with the gain 13 % high: the pair's
  gate-drain overlap (0.39 fF/um), the cross cap that cancels it and the drain junction took the RA's
  own output load from 0.2 to 0.5 pF a side (C_L +3.6 %), so gm/ID 21 -> 27 saved ~20 % instead of
  23 % (about 15.5 uW at equal gain and time constants). Fix: 600u/0.25u (gm/ID 28.5; 0.25u has the
  gm/ID of 0.35u with half the gate area, so a smaller cross cap), R_L set for 3.05 time constants at
  tt, a 7 I_B finger (three stacks of 21) with 51 + code fingers, and the code-16 stored gain ~2 %
  lower than before: 14.75 uW at tt. Compression at +-s rose to 2.45 / 3.39 / 3.10 % (tt / ss_cold /
  ff_hot), above the plan's 2 % line (the power row wins; listed as unmet).
- ss_cold, not tt, sets R_L: 3.05 time constants at tt give 2.00 at ss_cold (ratio 0.66, below the
  1/1.375 of the rhigh and MIM corners alone). Sinks with a common mode 50 mV lower (more store-switch
  overdrive) did not change the ratio. Open: cause not isolated.
- Trim range in weak inversion (open). The output common mode rises with the tail (sink VGS + I R_S:
  0.33 to 0.40 V over codes 0..31 at ff_hot), the pair's VSD shrinks and its output conductance
  doubles, so R_out falls ~13 % over the codes and the gain follows the tail only to the 0.7 .. 0.4
  power at ff_hot (0.8 .. 0.7 at tt). With every step within 1.4 % (1.35 % at ss_cold, N = 51) the
  range is -19.3 / +15.7 % (tt), -20.7 / +17.5 % (ss_cold), -16.2 / +10.5 % (ff_hot). Lower-common-mode
  sinks (80u/2u, 4u x 1.2u) raised the ff_hot top to about +13 % (operating-point estimate) but put
  the sinks in triode at the low output at ff_hot (5.8 % compression). Longer sinks (60u/4u) barely
  raised their output resistance at the ~0.33 V they sit at.
- Weak-inversion pair and the trim centre (open). The wide pair and its cross caps raise the RA's
  top-plate load from 0.27 to 0.90 pF a side (ra_cp, tt), so G0 = 11 + 8 C_p / C_DAC rises ~2.4 %
  while the code-16 gain was set ~2.6 % lower than before to hold the power row: code 16 now sits
  ~5 % lower against G0 than the moderate-inversion design did, and calibration will end some four
  codes higher, where the RA draws ~6 % more than the power row (run at TRIM_IN = 16) sees. The gain
  also follows the tail more closely, so the tail's mismatch shows more in the untrimmed gain: 8
  samples at tt read -6.5 .. +3.6 % (sigma 3.8 %; -3 .. +3 % before).
- Calibration and normal conversions saw different loop gains at ss_cold (pending cal_aim): the dc
  bench's fit read +0.3 .. +8.3 % there against a calibrated chord of -1.7 .. +0.4 %, and the
  robustness sine's in-band noise sat 13.5 dB above tt's. Measured first (dc, ss_cold, vin 0.03,
  nominal devices; `signoff sim -j 1 signoff/nova_hush_full.toml dc --corner ss_cold --samples 0 --at
  vin=0.03` and a hand copy of its deck saving the CDAC bottoms, the loop-filter plates and the RA
  outputs, 2026-12-20, cells of commit 9fdc64d). Excluded: (a) the NMOS VCM switch: every bottom
  plate sits within 0.03 mV of its level through each store and within 0.09 mV of VCM 10 ns before
  the first decision, so it does not enter the gain (at vin 0.03; a 0.6 V input step leaves
  proportionally more at the first decision, not a gain term); (c) charge injection and offsets: the
  straight lines of stored difference against residue cross zero within 0.05 to 0.15 mV at the plates
  (about 0.01 mV at the input); no residue exceeded s (largest 20.7 mV
  against 22.2); the RA's enable kicks the floating top plates about +12 mV in common mode and
  +-1.3 mV differentially (sign set by the DAC code), gone within about 50 ns and back to within
  0.2 mV of the pre-store value. Cause, read from the plates: Cr2 and Cr3 took less gain than Cr1
  from the same store (converter, the calibration's +-s stores at trim 25: G2 / G1 = 10.644 / 10.914 =
  0.975; normal conversions, straight lines over their residues: Gk / G1 = 0.985). Calibration shares
  Cr1 and Cr2 straight and sets (2 G1 + G2)/3 at +-s, but a normal conversion shares Cr_k crossed, so
  its loop gain at DC is 2 G1 - G2, which 4/3 (G1 - G2) puts above the calibrated gain. The store
  switches had unequal W/C: Cr1 (4 Cu) 8u, Cr2 and Cr3 (2 Cu) 2u, so Cr2's path has twice Cr1's time
  constant, and at ss_cold the NMOS at the RA's high output (about 0.5 V, VGS 0.58 V) is near
  threshold, so the lag grows with the swing: a compression of Cr2's store of its own (store bench,
  ss_cold code 25: G2 / G1 0.976 at +-s, 0.995 at +-s/4; tt 1.001 / 1.001, ff_hot 1.003 / 1.003).
  Fix: Cr2 and Cr3 store switches 4u (W/C equal to Cr1's): G2 / G1 0.997 / 1.000 at ss_cold and
  within 0.05 % at tt and ff_hot (hand store bench); in the converter (same dc run at ss_cold) Gk / G1
  0.985 -> 0.998 and the loop's gain at DC +1.91 % -> +0.27 %, the calibration's +-s stores
  G2 / G1 0.975 -> 0.997; trim 25 in both. At tt (G2 / G1 1.001 before) the dc run's calibration now
  ends one code higher (16 -> 17; the cal bench's chord -0.83 -> +0.38 %) and the gain at DC reads
  +1.39 % (+0.42 % before): what is left is the compression part, the chord at s against the line
  over the residues (about 0.4 c, ~1 %), plus where the 1.2 % trim step falls.
  Robustness sine (128 words, nominal devices): ss_cold 62.5 -> 82.9 dB in-band SNDR estimate (trim
  25 both), but tt 76.0 -> 69.6 dB (trim 16 -> 17; h2 -72.2 -> -66.4 dBc): the fix did not cure the
  aim, it moved the worst corner. Open: the search aims at the chord at s, about 0.4 c (1.0 to 1.4 %,
  near one trim step at the calibrated codes) below the line the residues see; an aim one code lower,
  or a test step near s/2, is the next thing to try (not tried here). Hold droop of a stored Cr2 at
  ff_hot rose from 0.0007 to 0.0021 LSB (ra_store, limit 0.01); the earlier note's 0.012 LSB at 4u
  was read with an earlier RA and output common mode (not re-run).
- The dc bench's single-slope fit (fit_gain_err_pct) assumed one gain for both loop-filter terms;
  with G1 and Gk apart it lies between (2 g1 + g2)/3 and 2 g1 - g2 as the residues of a run happen to
  go together: at ss_cold it read +0.37 % while the loop's gain at DC was +1.91 %, and its spread over
  the whole sign-off's inputs and samples (+0.3 .. +8.3 %) is most likely that (not re-run with
  mismatch). Fix: the dc deck saves the loop-filter plates and dc_post.py reads Cr1's and Cr_k's
  stored gains over the residues, G0 from the next share (linear), the two coefficients and the gain
  at DC (loop_dc_err_pct). Tried first: a three-parameter fit of v1 straight on u[n] and u[n-1]; it
  moved by about 1 % with the points taken (+3.78 % on the bench's 14, +2.5 % on 16), since the RA's
  compression folds into the two terms unevenly.
- Bias start-up missed its row at ss_cold once the row ran with mismatch on the drawn core (ra_start, 10 us
  supply ramp, tail within 0.5 % of its final current): 7.09 .. 15.85 us over 20 samples, 9 of them over
  10 us; nominal 9.47 us (tt 5.8, ff_hot 3.6 us). Cause: at the ramp's end the held gate VBH sits about
  95 mV low, and C_R (2 pF) charges through the reference stacks' 1/gm (about 0.65 Mohm at ss_cold) in
  series with the 0.3u hold switch, whose halves have almost no overdrive at ss_cold (about 0.65 Mohm,
  spread by the small devices' VT mismatch): a time constant near 3 us. The constant-gm core itself is
  settled 2 us after the ramp. Tried (schematics, ss_cold, 20 samples): the reference at 2 I_B alone 1.1
  .. 9.6 us; a 2u switch alone 5.0 .. 7.4 us; both 2.9 .. 4.3 us; 2 I_B with a 1u switch 2.3 .. 4.6 us.
  A 2u switch kicked VB 21 mV each time it opened and left 0.09 mV on VBH after a store (1u: 12 mV and
  0.035 mV). Fix: four stacks of 14 fingers fed 2 I_B (same finger density, same 7 I_B a tail finger;
  +0.23 uW at tt) and a 1u hold switch: 1.53 .. 4.01 us over the row's 12 runs and 0.79 .. 4.02 us on 24
  further samples at ss_cold (`signoff sim signoff/nova_hush.toml ra_start`, commit 0e4e52e).
- ra_repeat's first store against the 101st at ss_cold went from -0.012 % to -0.128 % with that fix, the
  second store against the 100th staying within 0.001 %. Cause: a store from rest reads about 0.3 % low
  in the old and the new cells alike (-0.31 % both with the supply valid from the operating point, `--at
  tramp=0`); the old bias, still settling 10 us after the ramp, raised the first stores' gain by about as
  much. Not a drift of the held gate: VBH before each store is constant within 0.01 mV from the first
  store on (hand copy of the bench, ss_cold).

## Controller

- ngspice's Verilator shim reads an output bit with a shift of a 32-bit integer: bits 32 and up of the
  55-bit output came back scrambled. Fix: two output ports of 24 and 31 bits (the instance is unchanged).
- Verilator never reset flip-flops whose gated clock is off while RST_N is held low from t = 0. Fix: every
  reset value is 0.
- ABC remapped the output decode into XOR-like cones, and RST glitched at P5 rise in the gate-level run.
  Fix: the decode mapped gate for gate, with a ternary static-hazard check over the bench's transitions.
- Clock gates of the kit (lgcp) and a free negedge flip-flop cost about 0.5 uW. Fix: one-cell
  CLK-qualified gates (nor2b) and a latch for the P6-fall events.
- Icarus cannot compile the kit's specify blocks. Fix: a generated functional copy of the cells with
  10 ps a gate, which also avoids zero-delay gated-clock races.
- A linear RA in the behavioural bench left an overloaded loop stuck at code 0. Fix: the bench's RA
  output clips at +-0.4 V, as the transistor RA does; the model must carry that limit too.
- Worst-case offsets with 4 % gain error end a pass at code 31. Fix: the bench compares CAL_FAIL with its
  own search model instead of expecting it to stay 0.
- The calibration probe at tt read -2.4 % with the trim at code 8 while code 9 gave +0.5 %: the trim step
  was about 3.2 % of gain a code around the calibrated code (the plan counted on 1.25 %), and each
  two-pass search ends on the largest code below its crossing, so the mean of T_A and T_B is half a code
  low on average. Rounding (T_A + T_B + 1)/2 instead centred the transistor result but put four of the
  controller bench's 3-sigma offset cases 1.7 codes from the ideal (one pass saturating at 31), so the
  plan's round((T_A + T_B)/2) stays. Open: a finer trim step (a sixth bit, or less mismatch in the
  tail's reference so that a narrower range suffices); until then the trimmed gain error is within
  +-3 % only by about one code step (pending list).
- After VB lost its decoupling capacitor, each store's kick raised the stored gain at code 16 by about
  22 % (untrimmed bench at tt: +24 %) and calibration ended at code 8, leaving little range below. Fix:
  tail units of nine fingers instead of eleven (0.82 of the current); calibration then ended at codes
  15 / 17 / 18 at tt / ss_cold / ff_hot (cal bench, one run each), and code 16 reads +6.0 % at tt.
- Found in the first full sign-off run, cal at ss_cold with mismatch, samples 4 to 6: -5.3, -10.8
  and -13.2 %): the stored +-s depended on the previous calibration conversion (ss_cold sample 6: -26.5
  instead of -22.2 mV after a -s conversion, +18.0 instead of +22.2 mV). Cause, from the node voltages:
  in calibration the bottoms return to VCM only through the NMOS VCM switches (SMP stays open), and a
  group coming back from VREFP sees Vgs = VDD - VCM = 0.58 V at ss_cold, near threshold with a slow
  sample; the three units switched up in a -s conversion are still moving when the top-plate reset of
  P4 ends. Fix: the top reset of a calibration conversion holds through P4 and P5 and the half-LSB step
  moves to P6 rise (rtl/ctrl.sv, tests/ctrl_tb.sv, docs/interfaces.md); the same 8 samples at ss_cold
  then read -3.01 to +0.68 % (`signoff sim signoff/nova_hush.toml cal --corner ss_cold --samples 8`).
  Still open: a VCM switch that conducts near mid-rail at 1.08 V (normal conversions take the bottoms
  from VIN to VCM through it at P1).

## Layout

- lf_caps, first draw: four unshielded tracks side by side in a routing channel. C2's and C3's tracks
  each had two neighbouring tracks and each C1 track one, giving 16 fF from C1P to C2P; the extracted
  parasitics came to 18.8 fF per C1 unit against 22.7 fF per C2 unit, about 0.3 % of ratio error (worked
  out from the extracted netlist, not simulated). Fix: a grounded shield between every two tracks, every
  track the block's full width, C1 with two tracks (twice the wire of C2 and C3): 24.3 against 24.7 fF a
  unit.
- The kit's Magic via generators (sg13g2::via1_draw .. via4_draw) read the box in internal units: called
  in microns they refused ("Via1 width must be at least 0.2um"), the substrate taps got no via stack, and
  the dummy ring and shields floated without any error. Fix: `units internal` around those calls.
- Edge effect of 0.09 % in lf_caps: the outer columns (C2, C3) faced a grounded dummy on one side while
  the centre units (C1) faced a unit of their own net. Fix: a grounded TopMetal1 line in a widened centre
  gap, 5.6 um from the plates on either side; the ratio error at tt fell to 0.043 % (no mismatch).
- The ratio row was refused by signoff because its deck never uses {vdd} (lf_caps has no supply). Fix: a
  `reason` on the row. A row with `samples` and no `corners` ran at tt only. Fix: the three corners listed.
- cap_cmim's top plate (PLUS) is TopMetal1, joined to the MIM by Vmim over a Metal5 bottom plate (the
  kit's model file still says Metal3 in a comment); Magic's extraction puts the MIM (top) node first, and
  LVS matched on that basis.
- ra, drawn (layout/ra.tcl): at full source/drain via coverage the generator's Metal2 strips on the 2.7u
  sinks came 0.15 um from their own gate bar (M2.b: 0.21 um). Fix: vias over 90 % of each finger.
- ra: gate stubs 1.5 um off a unit's centre came 0.09 um from the next fingers' gate-via Metal2 (M2.b).
  Fix: each stub sits on a finger's gate contact, two finger pitches from the centre.
- ra: Magic writes no nSD (7/0) or EXTBlock (111/0) for rhigh; EXTBlock grown 0.18 um a stripe left
  0.12 um gaps between stripes 0.48 um apart (EXTB.b: 0.31 um). Fix: the script's last step adds both
  layers with KLayout over each resistor and closes gaps under 0.31 um (grow and shrink by 0.155 um).
- ra: XR0's grounded end kept only a 0.36 x 0.37 um Metal2 patch (M2.d: 0.144 um2). Fix: 0.4 x 0.4 um.
- ra: Magic moved the VDD and VSS labels from the tap rings' Metal1 to the contact layer (no check failed).
  Fix: those labels sit on the dummies' Metal2 plates.
- ra_trim, drawn (layout/ra_trim.tcl): the generated device cells were saved to a folder of their own, so
  `getcell` placed empty cells and LVS saw no devices. Fix: `addpath` that folder.
- ra_trim: with `viagate 0` the generator's gate contact has only 0.16 um of Metal1, so a Via1 0.2 um above
  its centre missed it and the switch block's gates were open. Fix: a Metal1 bridge to the Via1.
- ra_trim: M1.d in 386 places (the unused second row of gate contacts and the narrow devices'
  source/drain Metal1 under 0.09 um2). Fix: gate contacts on one side only, source/drain Metal1
  lengthened 0.3 um away from the gate. M1.b at the 1u-long inverters with `polycov 100`: `polycov 30`.
  M1.b notches from a 0.3 um Via1 pad on a 0.26 um bridge: the pad made as wide as the bridge.
- ra_trim: the PMOS row's n-well ended at the centre of its last tap (NW.d, NW.e, LU.b) and the fingers'
  own wells stuck out below the array's (NW.b). Fix: the row end moved past the tap and the array's well
  extended 1 um below the first row. Lone Via2/Via3 landing pads on the VBH stack (M3.d): a 0.6 x 0.3 um
  Metal3 pad, and no Via3 where Metal4 meets Metal4.
- ra_trim: `cap_cmim_draw` limits w and l to 30 um (its wmax / lmax defaults) without a message. Fix:
  wmax / lmax set to 36.5 for C_R.
- signoff's DRC markers are in the coordinates of its checked.gds, shifted here by +8 um in y: subtract
  the shift before looking in the script.
- ra_trim's row (tail current at codes 0 and 31 against code 16 within 1 % of the finger count, 30
  samples a corner) first held TAIL at 0.9 V at every corner: at ss_cold the fingers then keep about
  0.18 V, the enable switch's drop moves with the code, and the ratio missed 1 % in 7 of 30 samples on the
  schematic (1.43 %) and the layout (1.31 %) alike (0.64 % without mismatch; the layout and the schematic
  agree to five digits without mismatch). In operation the pair holds TAIL at 0.708 / 0.741 / 0.668 V (tt
  / ss_cold / ff_hot, operating point of ra + ra_trim + ra_bias at code 16, inputs at VCMT). Fix of the
  bench: TAIL at that point a corner. Then 1.012 % at ss_cold sample 29, 1 of 90 values over 1 %
  (`signoff run signoff/ra_trim.toml`, 2026-12-20): finger mismatch of the 0.35u x 0.35u fingers (sigma
  about 0.33 %); open (pending ra_trim:spec:trim_ratio). The same run's steps between adjacent codes, in
  current: largest 1.66 to 2.34 % of the code-16 current at the bit-4 carry (one finger is 1.49 %),
  smallest 0.43 to 1.41 %, the schematic alike.
- Extraction makes every drawn finger its own device (ra: 134 MOS against the schematic's 4; ra_trim:
  about 140 against 38), and a converter run evaluates every device at every time point: a cal run with
  the drawn ra took about 30 % longer than with its schematic, and with ra and ra_trim both drawn about
  45 % (about 385 against 260 s with three runs sharing the machine; signoff sim signoff/nova_hush_core.toml
  cal --samples 0, 2026-12-20). CI's converter benches kept the schematics of ra and ra_trim, and
  signoff/nova_hush_core.toml simulated the drawn core outside CI. Fix (the notes below): the project's
  own extraction with the parallel fingers merged (make extracted), which CI's sign-off now simulates
  (ra 4 MOS, ra_trim 35): a cal run at tt in 243 s against 252 s with the schematics and 387 s finger by
  finger, with the finger-by-finger results (2026-12-20, two runs at once, load not equal);
  nova_hush_core.toml is removed.
- Own extraction, first try (scripts/extract_own.tcl reading build/layout/ra.gds as drawn): no rhigh at
  all in the netlist (16 resistors missing) and 473.7 fF of wiring against signoff's 505.3 fF. Cause:
  Magic builds a device type from the layers of one cell, and ra's nSD and EXTBlock marks are added in
  the top cell over the rhigh device cells (layout/ra.tcl). Fix: the GDS is flattened by KLayout first
  (scripts/flatten_gds.py), as signoff does; then 152 devices and 505.3 fF, equal to signoff's.
- Fingers merged into one device of ng fingers (w = the sum, the schematic's form) moved the calibration:
  trim 9 and -1.79 % at tt, 22 and -0.61 % at ss_cold, against 12 / -1.25 % and 26 / +0.39 % with Magic's
  netlists finger by finger (cal, nominal devices, 2026-12-20; the operating point and the DC gain agreed
  to 8 digits). Cause: the kit's models scale the outer fringe capacitance as cfrw / ng a finger
  (sg13g2_moslv_parm.lib: 2e-16 / ng NMOS, 1e-16 / ng PMOS, F per um of finger; PSP multiplies by the
  fingers), so a device of ng fingers carries one finger's fringe and a finger extracted alone carries its
  own: on ra's pair 59 fF more gate-drain and gate-source a side, finger by finger; the RA's input
  capacitance at 1 MHz read 0.80 pF finger by finger and 0.13 pF merged with ng (AC check: tail 94 uA
  ideal, inputs at 0.3 V, 8.8 pF loads, tt). Fix: one device of one finger with m = the fingers (junction
  areas and perimeters the fingers' mean; the wrapper multiplies the device by m and draws its mismatch
  once for the area m w l): equal to the finger-by-finger netlist to 8 digits in the same AC check and in
  ra_trim's tail current and its AC at code 20 (VB 0.6 V, TAIL 0.71 V), and in the converter (cal at tt:
  -1.255 %, trim 12). Open: the schematics' ng devices carry the one-finger fringe too (the same AC check
  on cells/ra.spice: 0.95 pF with ng=60, 1.62 pF with the fingers as m=60), so part of the gap between the
  schematic's and the drawn core's trims at tt (16 against 12) is this modelling choice of the kit, not
  the layout; which of the two forms is nearer silicon is not known here.

- ra_trim's held gate had no label, so the extracted net was a_n35_n90 and ra_start's probe of VBH on the
  drawn core failed ("no such vector"). Fix: a VBH label (not a port) on the Metal4 line over the array.
- ra_trim: the 1u hold switch's NMOS fingers put their gate contact 0.5 um from the first gate track, and
  the Metal2 stub between them fell under the minimum area (M2.d). Fix: such a stub runs on 0.75 um.
- ra_trim: the device cells of an earlier run were found on the search path and the generator drew over
  them (two widths in one cell; VB shorted to the logic in the extraction). Fix: the script deletes its
  device-cell folder first.
- Changing ra_trim's hold switch changed the order in which Magic lists the extracted devices, so each
  mismatch sample draws other values: trim_ratio went from 1 to 3 of 90 values over 1 % (worst 1.631 % at
  ss_cold sample 22, the worst sample at all three corners) while its values with nominal devices stayed
  within 0.0002 % (`signoff run signoff/ra_trim.toml`, commit 0e4e52e). Open as before (pending).

## Model

- PSP's per-device totals in ngspice's integrated noise plot are wrong for the store switches: one 8u
  store switch read 6.5 mV of output noise against a total of 0.17 mV (.noise of the RA storing into
  Cr1 and Cr2, ss_cold, code 26). The leaf contributions (idid, igig, flicker, ...) do add up to the
  total in power, to six digits. Fix: benches/model.py uses only onoise_spectrum and onoise_total, and
  fails if the spectrum is not positive everywhere or does not integrate to the total within 5 %.
  Before the RA's figures, the same run checks one rhigh (R_L's size) against 4kTR: 1.0001 to 1.0002 at the three corners.
- The first store deck of the model bench wrote the pulse period as a bare parameter name (tconv) and
  ngspice stopped ("unknown parameter"). Fix: {tconv} in braces.
- The stretch row (sndr_stretch, >= 76 dB) is missed at all three corners: 72.6 to 74.2 dB at the 3-sigma draw
  (docs/model.md, commits b2e6bbe and 17e2950). Cause: the loop's gain at the worse neighbouring trim code. The search aims the chord
  gain at +-s at G0; the residues spread over +-s and see the fitted gain, about 2c/5 higher (c =
  2.6 / 3.7 / 3.6 % at tt / ss_cold / ff_hot), one trim step up leaves the chord 0.7 to 1.2 % above G0,
  and at ss_cold Cr2 stores 0.46 % less than Cr1 (the DC gain is 2 G1 - G2): the loop's gain is +1.9 to
  +2.7 % from G0, and with the cubic its quantization leakage is -74.5 to -78.2 dBc. That comes on top of the DAC's mismatch
  harmonics at the 3-sigma draw (-77.1 dBc). Fix (not made here; design review F3, pending cal_aim): aim
  the calibration at the fitted gain (a test step near s/2, or the target corrected by the measured c),
  which centres the trim's error on G0 (the worse neighbour then about one step, 0.5 to 1.3 %, from G0), and a linear range within 2 % at +-s.
- The SNDR of one run with a gain error depends on the exact pattern of the 5-bit words: sweeping the
  comparator's offset over +-4 mV in 0.2 mV steps (a scratch run of model/loop.py at tt's parameters
  of commit 607ae98, ideal DAC, 2026-12-21) moved the
  SNDR between 77.0 and 79.0 dB with no trend. The single-run lines (qleak_*) carry that scatter; the sndr_db row's
  quantile is taken over 1000 draws whose DAC errors vary the pattern, so it does not rest on one pattern.
  The bench's offsets are those of nominal devices (a few uV); mismatch offsets (comparator sigma about
  1 mV) are not drawn, as the row runs without samples.
- The sndr row holds at 72.6 dB at ss_cold only while the transistor converter makes no even harmonic
  of its own. With the second harmonic that the F7 robustness sine read at tt (-72 dBc, 128 words)
  carried into the model (`--at hd2_dbc=-72`), tt reads 69.8 dB, under the row. Cause: design review F7's
  asymmetry, not found yet. Fix: find and remove it, or measure it on a longer sine (its own floor at
  128 words is -73 to -77 dBc) and carry that figure; the model's parameter hd2_dbc is off by default.

## Controller flow

The flow is flow/flow.sh (bench flow, make flow); figures here are from its runs on branch flow,
2026-12-21 (bash flow/flow.sh, 2 cores), each named by what changed.

- dont_touch on the one-cell clock gates stopped clock tree synthesis (ODB-0370: the tree builder
  reconnects each gate's CLK pin). Fix: dont_touch is released for the tree alone (PRE_CTS_TCL) and
  set again before the timing repair after it (POST_CTS_TCL, SKIP_CTS_REPAIR_TIMING = 1); the flow
  checks that the 14 gates stay single sg13g2_nor2b_1.
- The stock TritonCTS tree took the routed controller to 12.0 uW against 3.1 uW for the synthesised
  netlist (first cut, typical Liberty, the committed stimulus): buf_4/buf_8 H-trees with a root and two
  levels under every gate, even for three flip-flops, 8 delay buffers and dummy loads for latency
  balancing, 36 clock buffers in all, most on the free 4.096 MHz clock. CTS_ARGS with sg13g2_buf_1,
  -no_insertion_delay, -dont_use_dummy_load and no tree under nets of 8 loads or fewer gave 6.15 uW
  (same method). Fix, taken: at a 244 ns period skew costs only hold, which is repaired, so the tree is
  built flat by hand (flow/pre_cts.tcl): parallel buf_1 of 8 loads at most where the fanout limit asks
  for them (CLK: 3, g_e4: 2), nothing else; with the other fixes below, 4.31 uW.
- OpenSTA gave the gated clock nets of the routed netlist the full clock activity (8.19 M/s) in place
  of the VCD's: the four cnt flip-flops, clocked 32 times in 427 periods, read 0.27 uW each, as much as
  the free ones (the synthesised netlist's same pins took the VCD's activity). Cause: with the clock
  defined on CLK, a pin that the clock reaches is given the clock's activity where the VCD did not
  annotate it. Fix: flow/ctrl_power.tcl defines a virtual clock (read_vcd needs a period), so every pin
  takes the gate-level run's activity. The synthesised figure (flow/ctrl_power.sh, which the power
  bench calls) moves from 3.1173 to 3.0846 uW.
- The routed controller still draws 4.31 uW against 3.08 uW for its synthesised netlist, the figure
  that the power bench adds to the converter (24.14 uW in CI's run of 613b58a with 3.15 uW from the
  controller): the clock buffers, the port buffers, the hold and fanout buffers and the wiring (the run
  with TritonCTS's buf_1 tree, 4.65 uW in all: clock buffers 0.97 uW, port buffers 0.32, repair buffers
  0.15, the synthesised cells 3.16 with their wires). Not fixed here: the power bench still reads the
  synthesised netlist, and with the routed figure the converter would read 24.14 - 3.15 + 4.31 =
  25.3 uW, over the 25 uW row.
- The first worst setup slack read 0.00 ns: OpenSTA prints a latch check whose data arrives while the
  latch is open as slack 0 and passes the borrowed time on (the d latches take COMP 30 ns after the CLK
  fall, in their open half). Fix: flow/ctrl_slack.py counts such a check by the borrowing it has left
  (max time borrow - actual time borrow, about 92 ns at slow) and every other path by its slack.
- A generated clock on COMP_CLK with COMP's input delay referred to it made OpenSTA 3.1.0 (sta) crash
  in check_setup and report_checks. Fix: COMP is referred to the CLK fall (COMP_CLK rises there) with a
  30 ns budget that holds COMP_CLK's own path, and COMP_CLK is timed as an output.
- Yosys maps lr's reset (if (!RST_N) lr = 0; else if (g_lr) ...) into the latch's enable (one nand2b:
  g_lr | ~RST_N), so OpenSTA inferred a clock-gating hold check on RST_N: -117 ns. Fix: a false path
  from RST_N through that gate in flow/ctrl.sdc, with the reason (an asynchronous reset, not an
  enable); OpenSTA has no set_disable_clock_gating_check.
- Where the flow stands (signoff sim -j 1 --out build/f_run signoff/nova_hush.toml flow --corner tt,
  commit 82ca65d, 2026-12-21, 193 s on 2 cores, ORFS 188 s of it): setup slack 7.55 ns at slow and
  8.89 ns at fast (worst: PM[4] against its 10 ns output budget), hold 0.338 / 0.100 ns (worst:
  COMP_CLK's own clock path against the output's min 0; flip-flop to flip-flop 0.111 ns at fast),
  no slew, capacitance or fanout violation, no route DRC error, free_ffs 4, routed power 4.31 uW,
  509 cells (5897 um2) in a core of 8448 um2 and a die of 128.4 x 128.4 um (docs/ctrl_layout.png,
  make ctrl-png from this run's GDS); the routed netlist's outputs equal the synthesised one's at all
  23058 samples of the power stimulus. Not run: KLayout DRC and LVS of the GDS.

## Coefficient bench

Runs: `signoff sim -j 1 --out build/c2_C signoff/nova_hush.toml coef --corner C` (nominal devices, drawn
core extracted), 2026-12-21, commits 56a30d7 (tt, ff_hot) and 7259ae9 (ss_cold; same figures from
either commit's post script); the first-try figures below are from a 36-conversion run of the same deck
at tt and ss_cold, read again by hand with each version of benches/coef_post.py.

- The half-LSB unit's step, read from just before P6 rise to P6 fall (as benches/untrimmed_post.py
  reads it), came out 0.5 % small: 21.755 mV against 21.868 mV at tt. Cause: the comparator's input
  capacitance is larger while it decides, so the top plates move by about -0.49 % of their voltage at
  each decision and return at the next rise; the window took in the return after the last decision
  (0.05 to 0.21 mV against the step). The model's coefficients came out 0.5 % low, and the fit with the
  DAC term taken out sat 0.6 % off the fit at P1, where there is no DAC term. Fix: the step is read from
  5 ns before the last decision (P5 fall), with the comparator in reset at both ends: 21.868 mV within
  0.002 mV over 18 conversions, 0.5 uV in the step conversions, and the fitted input term within 0.01 %
  of -k vin at tt. The untrimmed bench's s_unit and G0 are still read across P6 rise. The cal bench's
  s (from the probe stores, in P7) reads 0.7 % (tt) to 1.9 % (ss_cold) above this step.
- A straight-line fit through the residues depended on the run. The residue amplifier compresses
  2.6 / 4.0 / 4.2 % at +-s (tt / ss_cold / ff_hot, measured here), and the code steps leave residues up
  to +-2 s. The line left 0.9 mV rms at tt and 2.1 mV at ss_cold. When the same runs were cut after
  24 to 36 conversions, G moved from 10.96 to 11.23, a1 by 2.4 % and the comparison by 0.5 % (tt and
  ss_cold). Fix: the linear terms, with one cubic term for each residue, in both the loop fit and the
  stored gain. The rms is 23 / 59 / 99 uV, the coefficients move less than 0.03 % over cuts of 28 to
  36 at tt (0.13 % at 26) and 0.1 % at ss_cold, and the loop's compression equals the store's
  (2.67 / 2.65 % at tt).
- G read 10 ns before the store ends (as readout.fitted_store_gains reads it) is about 1 % under the
  charge that is shared: the store is still rising there (9.3 x u 100 ns before its end, 11.09 x at
  10 ns, 11.20 x held; no droop afterwards, tt). The bench reads the held value 5 ns before each share.
- The row is missed at every corner: coef_err_pct 2.22 % (tt), 2.25 % (ss_cold), 2.69 % (ff_hot), with
  both coefficients about equally high. Cause: the share itself is 2.2 / 2.0 / 2.5 % stronger than
  Cr / C_S at the measured C_S, for Cr1 and Cr_k alike. (Fitted on the voltages held on the plates, the
  share is linear within 7 uV rms.) The reason is that each loop-filter capacitor's outer plates have
  capacitance of their own to ground. In the drawn lf_caps this is 81 fF on each Cr1 plate and 40 fF on
  each Cr2/Cr3 plate, 1.56 % of the capacitor at typical cap, -10 % cap at ff_hot making it 1.7 %. The
  plates' switch junctions add to it (12 um of NMOS on a Cr1 plate, 7 um on a Cr2 plate), and so does
  their coupling to J. This capacitance takes the stored voltage in P7 and gives its charge to the top
  plates with the capacitor in P1, so the share term is G (Cr + C_o) / C_S. The model counts C_o only
  in C_S (it is part of the measured C_p).
  Check: the same tt run with the six plate-to-substrate capacitances taken out of the extracted lf_caps
  (build/exp_plate, by hand): share 1.006 / 1.007, C_p 1.12 -> 1.00 pF, coef_err_pct 0.70 %.
  Not fixed here; nothing was eased. The fix belongs to the model's share terms, Cr + C_o for each
  pair (C_o from the extraction and the switches, or measured as this bench's share_k ratios). The
  calibrated loop is not affected: the probe trims g with C_o included.
- Fixed: the outer plates' own capacitance C_o is in the model's share terms. model/charge_sharing.py:
  coefficients(G, C_DAC, Cr1, Cr_k, C_p, c_o1=0, c_ok=0) = (G (Cr1 + C_o1) / C_S, -G (Cr_k + C_ok) / C_S),
  C_S unchanged (the measured C_p holds C_o); the derivation is in its docstring. The coef deck measures
  Cr and C_o itself on a second lf_caps (the same extracted block) with its lf_switch held (all gates at
  0 V, far terminals on fixed levels, N plates fixed): each pair's P plate ramped at 0.2 V/us with J held
  gives Cr + C_o, with J ramped alike C_o. Read before reset release, one pair at a time.
  Runs: `signoff sim -j 1 --out build/c3_C signoff/nova_hush.toml coef --corner C` (nominal devices,
  drawn core extracted), 2026-12-21, commit e4af29c; plot docs/coef_fit.png from the same runs.

  | corner  | coef_err_pct | a1 / a2 err % | without C_o % | C_o1 / C_ok fF | Cr1 / Cr_k pF | share ratio with C_o (Cr1, Cr_k) |
  |---------|--------------|---------------|---------------|----------------|---------------|----------------------------------|
  | tt      | 0.133        | 0.13 / 0.10   | 2.04 / 2.04   | 99.2 / 50.5    | 5.211 / 2.606 | 1.0008 / 1.0015                  |
  | ss_cold | 0.326        | -0.01 / 0.33  | 1.73 / 2.10   | 99.3 / 50.6    | 5.729 / 2.864 | 1.0010 / 1.0014                  |
  | ff_hot  | 0.379        | 0.38 / 0.26   | 2.50 / 2.41   | 99.0 / 50.5    | 4.694 / 2.347 | 1.0023 / 1.0021                  |

  The row is met at the three corners (limit 2 %, not changed). C_o is 1.9 % of Cr at tt, 1.7 % at
  ss_cold (cap +10 %), 2.1 % at ff_hot (cap -10 %): 81 / 40 fF of the extracted plate-to-substrate
  capacitance, the rest the held switches' junctions and overlaps and 2.5 fF to the other pairs' plates.
  The measured Cr contains the 9.8 / 5.2 fF of P-to-J wiring (Cr1 = 4.007 C_u at tt), which is why the
  "without C_o" figures are 0.2 % below the 2.22 / 2.25 / 2.69 % of the runs at 56a30d7 / 7259ae9. What is
  left (0.1 to 0.2 % at tt and ss_cold, 0.2 to 0.4 % at ff_hot) was not traced further.
- The model's loop (model/loop.py) shares (Cr + C_o) V (Caps.c_o1, c_ok, default 0), and the model bench
  measures C_o in its C_S deck on a held lf_caps and lf_switch, by AC runs at 1 MHz (P driven, J held;
  P and J driven alike): 98.8 / 50.3 fF at tt, within 0.5 % of the coef bench's ramps. Its trim search
  now aims at the share as it is, G0 = C_S / (C_LF + C_o1 - C_ok) (the loop's gain at DC
  G ((Cr1 + C_o1) - (Cr_k + C_ok)) / C_S = 1), 1.7 to 2.0 % under C_S / C_LF (printed as g0_caps).
  Runs: `signoff sim -j 1 --out build/m_C signoff/nova_hush.toml model --corner C`, 2026-12-21, commit
  ba9d683. sndr_db 74.73 / 71.44 / 73.26 dB at tt / ss_cold / ff_hot, against 74.24 / 72.56 / 72.82 dB
  before (the ss_cold figure checked again here with 67f9103's model files: 72.556 dB, trim code 25).
  The row sndr (>= 70 dB) holds; sndr_stretch (76 dB) was missed before and is missed now. Why ss_cold
  fell: the target moved 1.7 % down, the search found code 24 (+0.25 %) instead of 25, and the worse
  neighbour the bench takes (design review F1) is now code 25 at +1.49 % (was 26 at +0.71 %): the loop's
  fitted gain error of that neighbour is 3.47 % (was 2.72 %, which left C_o out). The trim steps at
  ss_cold are 0.8 to 1.2 %, so where the target falls between codes moves the worse neighbour by up to a
  step; nothing in the RA or the trim changed.

## Controller power

The routed controller (flow/flow.sh, typical Liberty, the committed stimulus tests/cases/ctrl_power_stim.txt,
parasitics from OpenRCX at nominal RC) drew 4.31 uW on main (commit 3eaf8d5) against 3.08 uW for its
synthesised netlist, and the power bench counted the synthesised one. Where it went, by OpenSTA's
report_power -instances on that routed netlist with the same activity (run of bash flow/flow.sh,
2026-12-21, 2 cores; "after" is the same on commit 5e85f8a), in uW (internal / switching):

| part | before: cells | uW | after: cells | uW |
|---|---|---|---|---|
| Johnson counter q, 4 flip-flops | 4 | 1.184 (1.080 / 0.102) | 4 | 0.450 (0.359 / 0.088) |
| output decode ctrl_out | 142 | 0.745 (0.434 / 0.293) | 142 | 0.826 (0.436 / 0.373) |
| buffers on CLK (clkflat, 3 buf_1) | 3 | 0.651 (0.143 / 0.509) | 0 | 0 |
| other flip-flops (DOUT, npar, count, search) | 31 | 0.447 (0.405 / 0.025) | 31 | 0.443 (0.401 / 0.026) |
| other logic (gate enables, counters, search) | 199 | 0.356 | 197 | 0.410 |
| port buffers | 63 | 0.323 (0.159 / 0.157) | 0 | 0 |
| clock gates u_*/u_g | 14 | 0.172 (0.092 / 0.078) | 21 | 0.461 (0.185 / 0.274) |
| decision latches d[1..5] | 5 | 0.167 | 5 | 0.161 |
| repair buffers (fanout 8, hold) | 23 | 0.143 | 35 | 0.209 |
| latch lr | 1 | 0.072 | 1 | 0.068 |
| flip-flop clock inverters, buffers on g_e4 | 17 | 0.043 | 6 | 0.044 |
| configuration latches | 7 | 0.006 | 7 | 0.005 |
| total | 509 | 4.309 (2.690 / 1.543) | 449 | 3.077 (1.845 / 1.159) |

Of these totals the wires (the same runs without the SPEF) are 0.44 and 0.34 uW, and the 5 fF load on each
output (ctrl_power.tcl; the drivers' inputs) 0.114 uW in both. The CLK port's own net is driven by the bench
clock and is not counted (the row excludes the clock source); it carried 3 buffer inputs before and 7 gate
inputs (A of sg13g2_nor2b_1) after.

- The Johnson counter on the free clock drew 1.18 uW: a sg13g2_dfrbpq_1 clock pin costs about 66 fJ a
  period (0.27 uW each at 4.096 MHz) whether Q moves or not, and each bit moves only at two rises of eight.
  Fix: each bit has its own CLK gate whose enable is run & (next != q[i]), so it is clocked only at the
  rises where it moves (same state sequence, free_ffs = 0): 0.45 uW with the gates' cost inside.
- The kit's fanout limit of 8 put three buf_1 on CLK (18 loads), each switching its loads and wire at
  8.2 M edges/s: 0.65 uW. Fix: a two-level gate tree. CLK drives only seven first-level gates (the four
  Johnson bits and three windows, g_a = ~CLK & (P6..P0), g_b = ~CLK & (P1..P5), g_c = ~CLK & calibration);
  the other gates sit behind them (and2 or nand2 of g1 and the enable) and see the clock only in their
  window; in normal conversions g_c is still, so the five calibration gates see no edge. No clock buffer
  is left on CLK.
- Port buffers (ORFS buffer_ports) cost 0.32 uW for nothing at 4 MHz. Fix: DONT_BUFFER_PORTS = 1; the
  decode gates drive the outputs (setup slack still 7.3 ns against the 10 ns output budget).
- Second cut, failed: the active-low gates (gn = CLK | ~en, for the registers that move at a CLK rise, to
  drop their clock inverters) as sg13g2_nand2b_1 with CLK on A_N, four of them on CLK and three as the
  first level: 3.40 uW routed, up from 3.28. Cause: A_N goes through the cell's inner inverter, so every
  CLK edge toggles an inner node: 0.050 uW a gate against 0.017 uW for a nor2b with CLK on A. Fix: CLK only
  ever reaches the plain input A of a nor2b (first level, active high); the active-low second-level gates
  are nand2 of the first level's pulse and the enable, and the Johnson bits keep nor2b with one clock
  inverter each: 3.08 uW.
- The search's logic (T, T_A, CAL_FAIL next-state) followed every normal conversion's decision d[3]. Fix:
  dec_s = calact & dec feeds it (its registers are clocked only when calact).
- Core utilisation 70 % (from 60), for shorter wires. Measured alone afterwards on the final design (bash
  flow/flow.sh of a copy with only config.mk changed, one core, 2026-12-21): 3.093 uW at 60 % (0.72
  density), 3.077 at 70 % (0.80), 3.132 at 80 % (0.88): within placement noise, kept at 70 %.
- Not reached: the plan's 2.5 uW line (R11). What is left is mostly necessary activity: the Johnson bits'
  eight clock events a conversion (0.45), the decode and its outputs (0.83), DOUT and npar clocked each
  conversion (0.24), the calibration registers during the 11 calibration conversions of the stimulus,
  and the repair buffers, most on the q nets for the fanout limit (0.21). The controller's figure is averaged over the whole stimulus
  (reset, calibration and the normal conversions), the analog parts over 32 normal conversions after
  DVALID; left as it is (it counts calibration activity against the row).
- Checks on commit 5e85f8a (2026-12-21): bash scripts/ctrl_bench.sh: failures 0 of 326 checks, free_ffs 0,
  hazards 0 over 1423 transitions; signoff sim -j 1 --out build/cal_tt signoff/nova_hush.toml cal --corner
  tt --samples 0: trim 13, gain_err_pct +0.152, cal_conversions 13 (as on main); bash flow/flow.sh: setup
  slack 7.260 / 8.786 ns (slow / fast), hold 0.325 / 0.096 ns (worst: COMP_CLK's own path against the
  output's min 0), no electrical violation, no
  route DRC error, 23058 samples of routed against synthesised outputs equal, no glitch; routed 3.077 uW,
  synthesised 2.646 uW; 449 cells (5597 um2) in a core of 7145 um2. The controller part of the power bench
  alone (python3 benches/power.py --ctrl-stim FILE, its own place and route on one core, 206 s of ORFS):
  on CI's power-run stimulus of commit 5359bf1 (synthesised figure 3.1549 uW there) routed 3.117 uW,
  synthesised 2.681 uW; on tests/cases/ctrl_power_stim.txt 3.077 / 2.646 uW, as the flow bench.
  The flow bench through sign-off (FLOW_JOBS=1 signoff sim -j 1 --out build/f_run signoff/nova_hush.toml
  flow --corner tt, commit 5e85f8a, 2026-12-21, 269 s on one core) gave the same figures; its GDS drew
  docs/ctrl_layout.png (make ctrl-png): die 121.3 x 121.3 um (128.4 before). Not run: KLayout DRC and LVS
  of the GDS.
- The power bench now counts the routed controller (benches/power.py starts flow/ctrl_pnr.sh in its own
  folder beside the transient, FLOW_JOBS=1, and reads OpenSTA on the routed netlist with its typical
  SPEF and this run's activity). signoff sim -j 1 --out build/p_tt signoff/nova_hush.toml power --corner
  tt (commit 5e85f8a, 2026-12-21, started 04:39, done 05:12 UTC; schematic netlists, as that command
  configures them): power_uw 24.10 (at most 25): VDDA 14.76, VDDC (comparator) 1.21, VDDD (drivers)
  1.15, VREFP 3.87, VCM and VCMT absorbing (counted 0), controller 3.117 routed (internal 1.874,
  switching 1.170, leakage 0.072; 2.681 synthesised), no glitch, routed and synthesised outputs equal
  at 21006 samples, no route DRC error. Margin 0.90 uW; with main's controller routed it would have read
  about 25.3.

## Model against transistors

- The robustness sine's 128-word figures cannot tell a harmonic from noise above about -62 dBc. Over
  400 random phases of the same 4 kHz -2 dBFS sine, the model at tt (nominal capacitors, no noise,
  trim 16) reads h2 -68.7 dBc median, -80.0 .. -61.8 dBc (5 .. 95 %), and the SNDR estimate 67 .. 83 dB; an
  ideal loop (g = 1, ideal DAC) reads h2 -71.4 dBc median and -64.8 dBc at 95 % (12 equally spaced
  phases: median -70.7, largest -63.2 dBc), not the -73 .. -77 dBc that benches/sine_post.py's text
  gives for it (scratch runs of model/loop.py and model/cdac_mismatch.run_loop through sine_post.analyse,
  2026-12-21). Cause: the window's main lobe (+-4 bins of 4 kHz) takes the shaped noise up to 24 kHz
  into the fit of bin 2, the band edge. Fix: none in the bench here; scripts/model_vs_transistors.py
  sets each run against the model's spread over phases instead of one figure, and prints the rms of the
  words less DC and tone, whose spread is about +-1 dB.
- F7's h2 of -72.2 dBc at tt (runs-f4/sine_tt, 7b1de04, and build/sine20, 8d832ab) sits at the 25th to
  27th percentile of the model's spread without an even-order term: it is the band-edge bin's shaped
  noise, not a harmonic; ff_hot's -70.5 dBc likewise (40th). The `--at hd2_dbc=-72` run of docs/model.md
  (69.8 dB at tt) therefore carries a harmonic that these runs do not show.
- The two ss_cold sines before the Cr2/Cr3 store-switch change (h2 -59.5 and -57.8 dBc, SNDR estimate
  63.9 and 62.5 dB) lie outside the final-cell model's spread (h2 at the 97th and 100th percentile,
  SNDR at the 1st and 0th). An input-referred even-order term of -60.1 and -58.1 dBc brings the model's
  median h2 there and then covers h3 and the SNDR estimate too. Cause: not shown here; those cells' Cr2
  stored 2.4 % less than Cr1 at +-s and 0.5 % at +-s/4 at ss_cold (the store lagging with the swing, one
  side nearer threshold), and the switch change took that sine's SNDR estimate to 82.9 dB. Fix: the
  change already made; the final-cell ss_cold sine is to be read again when it exists.
- The model and the transistors do not agree word for word beyond a few words: a conversion whose
  x_eff lands within about 0.01 LSB of a threshold takes the other word at any small difference of
  gain, state or input, and the loop's two integrations carry that on. The first valid words agreed for
  18 words at ss_cold, 14 at tt with TEST 01, and none at tt and ff_hot after calibration, with the
  start-up state as derived from rtl/ctrl.sv (Cr1 and
  Cr2 holding pass B's last store, Cr3 reset; with Cr1's sign turned tt agreed for 19 words: Cr1 holds
  about 1.01 LSB, which changes the residue by 0.01 LSB only). So the comparisons are of statistics:
  the mean of 16 words, the spread of the sine's figures, the gain.
- The trim law of the model (gain as (51 + code)^alpha, alpha fitted to the codes the model bench
  measured: 0.74 at tt, 0.79 at ss_cold, 0.51 at ff_hot) is within 0.12 % (tt) and 0.25 % (ss_cold) of
  ra_store's g_code_k over +-3 codes of the trim, and within 0.02 % / 0.10 % at the codes measured, but
  1.3 % (tt) and 1.8 % (ss_cold) high at code 0: ra_store's local exponent falls from about 0.9 .. 1.0
  at code 0 to 0.7 .. 0.8 at code 31 (the pair leaving weak inversion), and steps alternate with the
  binary fingers. Fix: none needed for the model (it uses codes near the trim); the law is not for
  codes far below the measured ones.
- ra_store's runs on the final cells (build/ds/rs_tt, rs_ss_cold in /work/main) end with "no such
  vector as v(xt.vbh)": the extracted ra_trim has no node of that name, so the held gate's figures are
  missing while the stored gains (g_store_s, g_code_k) are printed; the comparison reads only those.
- The model bench's G0 and the converter's disagree at tt on the final cells (drawn core extracted):
  11.432 from the model bench's step at the top plates (C_p 1.12 pF) against 11.086 from the
  converter's own share in the nominal dc runs (build/ds/dc_tt in /work/main, share_g0, all three
  inputs; C_p 0.22 pF if G0 = 11 + C_p / C_LF). The converter calibrates to trim 13, the model's search
  to 15, and at code 13 the converter's stored gain over its residues (11.11 .. 11.15) is 1.2 .. 1.5 %
  below the model's fitted gain (11.28). So at code 13 the converter's loop gain at DC reads +0.2 ..
  +0.6 % and the model's -1.4 %, while the mean words agree within 1/16 LSB. Cause: not found (the
  converter's figures are 14-point fits; the model's store runs use ideal 16 Cu top plates). Fix: not
  made; the sndr row's model uses its own G0 and the worse neighbouring code (+1.9 % at tt), which
  the converter's +0.2 .. +0.6 % does not contradict but does not confirm either.
- scripts/model_vs_transistors.py and model_sndr_amp.py stopped on the model runs of ba9d683 with
  "g0 printed 11.2074 but read back 11.3977". Cause: they rebuilt G0 as C_S / C_LF, but since ba9d683
  the bench aims at G0 = C_S / (C_LF + C_o1 - C_ok) and shares (Cr + C_o). Fix: both scripts read Cr1,
  Cr_k, C_o1 and C_ok from cs.log, share (Cr + C_o), and replay the bench's trim search and worse
  neighbour. They also check g0, g0_caps, C_o, Cr, loop_gain_err_fit_pct, a1 and a2 against the run,
  and reject a run of the older bench by name. model_sndr_amp.py now rebuilds every given run's
  -2 dBFS figure with 1000 draws: tt / ss_cold / ff_hot are within 0.00005 dB.
- The item above on G0 (11.432 from the model bench against 11.086 from the dc runs' share) is
  explained. dc_post.py's share_g0 is 2 / k1 = 2 C_S / (Cr1 + C_o1), not G0: the model gives 11.219 at
  tt. It is also read from stored voltages 10 ns before each store ends, while the store is still
  rising, which makes it about 1 % low. Read again from the same wave.txt on the held plates (5 ns before
  Cr1's next share), it is 11.200 at all three tt inputs, within 0.2 % of the model. The loop's gain at
  DC is a product in which the read time cancels: +0.18 .. +0.59 % against the model's +0.50 % at code
  13. Both now calibrate to 13. Fix: none in the benches (not to be changed here). The comparison
  trusts the model bench's C_S (the coefficient bench's step agrees within 0.01 %), its C_o, and the
  converter's loop_dc_err_pct and held re-read. It does not use share_g0 as G0.
- At ss_cold the dc runs' loop gain at DC reads +4.88 / -0.48 / +4.89 % at -0.6 / 0.03 / 0.6 V, with
  the same trim (24) and the same stored gain (11.107 .. 11.108 held) in all three. Cause: the 14-point
  fit of k1 and k2 with the RA compressing 3.7 %; 2 / k1 moves alike (10.67 against 11.19). Fix: none
  here. The comparison reads that figure at ss_cold as not a measurement of the loop, and the 0.03 V run
  (-0.5 %, 2 / k1 at the model's 11.204) as the self-consistent one.
- Two disagreements on the final cells are not traced. At ss_cold the converter's stored gain is 2.6 %
  under the model's fitted gain at code 24, yet it calibrated above the model's probe (24 against 23).
  At ff_hot it is 1.8 .. 2.4 % above the model at code 12, and the loop gain at DC is +1.7 .. +2.3 %
  against -0.5 %. (build/ds/dc_sf and dc_tt in /work/main, nominal devices, drawn core extracted.)
- The final-cell sines (build/s7, ra and ra_trim schematics) cannot be compared at their trim code
  with the model's extracted RA. ra_store on those cells (build/ds/rs) stores 4.6 % less than the
  extracted RA at tt and ff_hot near the trim, and 1.2 % less at ss_cold. Fix: the script takes the
  run's own gain from ra_store (`--sine DIR%RSDIR`). With it, tt16 (TEST 01, trim 16) and ff (TEST 00,
  trim 17) lie inside the model's spread for h2 and the SNDR estimate. ff's h3 (-64.3 dBc, 99th
  percentile) and tt16's low rms (2nd) remain.
