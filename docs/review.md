# nova-hush review table: R1..R13

The nova-hush design review (before any circuit) found thirteen faults in the plan, R1..R13; the plan was
changed for each. This table names, for each, the bench, run or test that covers it in the project now,
or the pending row that says it does not yet. "Run" names the command and corner that made a figure.

| R | finding, in short | covered by | state |
|---|---|---|---|
| R1 | makes waited half a period; the store could not fit in P7 | tests/ctrl_tb.sv checks every half period against the phase tables (store only in P7, reset only in P6 low, shares only P1..P6 fall, no share with a store or reset, RST with a share only in the calibration's P4); benches/drv_timing.sp shows break before make at three corners (`signoff sim ... drv_timing`, tt / ss_cold / ff_hot: breaks 0.3 to 0.8 ns, makes 3.2 to 4.0 ns, drv_late's break 1.5 to 2.1 ns after drv's, 0.8 ns or more before any make); the cal bench reads the stored charge | covered at tt; the drivers at three corners |
| R2 | the RA could not settle in the store window; settled fraction moved beyond the trim | benches/ra_store.sp: settled fraction 0.956 / 0.868 / 0.997 (3.1 / 2.0 / 5.8 time constants) at tt / ss_cold / ff_hot, 23 pJ a store at tt, before the bias lost its decoupling capacitor; with the final cells at tt 0.991 (4.7 time constants), 25.9 pJ (ss_cold and ff_hot not rerun); untrimmed row | covered; ss_cold sits at the plan's lower limit of 2 time constants |
| R3 | trim range did not close | benches/ra_store.sp gain against code 0..31 at three corners, monotonic, -38 / +28 % at tt, -34 / +19.8 % at ff_hot (short of +20 % by 0.2 %); rows ra_gain_untrimmed and ra_gain_trimmed with mismatch samples | partly: both rows ran with 8 samples at three corners (README); the untrimmed spread (-5.7 .. +16.2 %) is beyond the plan's 10 % and ff_hot's top of range was +19.8 % (pending) |
| R4 | a hard-wired dummy put the mean word at vin/LSB + 16 | tests/ctrl_tb.sv checks the final DAC level (w - 15.5) LSB for every word; dc bench at vin = -0.6, 0.03, 0.6 V | covered: dc_error within -0.0425 .. +0.0875 LSB in 53 of 54 runs over three corners and six samples (sign-off run of 2026-12-20); one run stopped in ngspice (pending) |
| R5 | calibration shared Cr2 crossed only | cells/lf_switch.spice has SH2S and SH2X, both gates always present; cal bench probe at tt reads g near 1 | covered at tt |
| R6 | calibration decided one phase after the share | controller decides at P3 fall in calibration (tests/ctrl_tb.sv); share switches about 1 kohm at ss_cold; the calibration's top reset now lasts P4 and P5 so that groups coming back from VREFP through the NMOS VCM switch settle (design notes); cal bench at ss_cold, 8 samples | ra_gain_trimmed at ss_cold: -3.01 .. +0.68 % over 8 samples (sign-off run of 2026-12-20), one sample 0.01 % outside (pending) |
| R7 | LF capacitors had no reference for their second plates | cells/lf_caps.spice joined second plates, cells/lf_switch.spice LR1..LR3 (per pair: the pair holding u[n-1] must keep it); power bench; dc bench | covered at tt |
| R8 | top plates at VCM left no tail headroom | VCMT = 0.3 V, PMOS inputs in RA and comparator; gain against code monotonic at ss_cold (benches/ra_store.sp); cal and untrimmed rows at ss_cold | cal and untrimmed rows ran at ss_cold with 8 samples (README); the trimmed row misses at one sample by 0.01 % (pending) |
| R9 | TEST read only at reset release: probing cleared the trim | TEST = 10 calibrates and then probes; tests/ctrl_tb.sv runs all four TEST modes and a reset in mid-search | covered |
| R10 | a search ending at a code end was undefined | CAL_FAIL a flag only; tests/ctrl_tb.sv with gain errors of +35 % and -30 %: CAL_FAIL set, CAL_DONE within 20 conversions | covered |
| R11 | 40 free-running flip-flops drew 6 uW | four flip-flops on the free clock (scripts/ctrl_bench.sh prints free_ffs = 4), the rest behind one-cell CLK-qualified gates; controller power in the power bench | covered; the controller's 3.1 uW is over its 2.5 uW line of the budget (the power row itself is the total) |
| R12 | conventional switching drew 10 to 13 uW | VCM-based switching (cells/cdac.spice, controller); power bench reference part (VREFP, VCM, VCMT) | covered at tt |
| R13 | CI over budget; no hold-droop check | hold droop at ff_hot 0.0066 LSB (benches/ra_store.sp, limit 0.01); CI time recorded in the README | droop covered; the whole sign-off took 4896 s (82 minutes) on 8 cores, over the plan's 75 (pending ci_time), and a converter transient takes 3 to 8 minutes (pending sim_time) |
