* ra_trim: tail current of the residue amplifier, a 5-bit binary current DAC with a held gate.
* Tail = (51 + code) fingers; one finger = one code step (~1.4 uA at tt, 7 I_B of ra_bias).
* Code 16 = 67 fingers (~94 uA at tt); code 0 = 0.76 and code 31 = 1.22 of it. With the pair in
* weak inversion the gain follows the tail to a power of ~0.8 at code 0 falling to ~0.7 at code 31
* at tt (the pair's gm/ID falls a little with current, and the output common mode rises with it,
* ~50 mV over the codes, so the pair's VSD shrinks and its output conductance, a quarter of the
* output's, grows); at ff_hot (pair near moderate inversion) the power falls from ~0.7 to ~0.4.
* So the gain against code is concave: the largest step is at code 0 at ss_cold and the smallest
* range is the top at ff_hot (figures: benches/ra_store.sp, gain against code). N = 51 keeps every
* step within 1.4 % (1.35 % at ss_cold; a finger less adds ~0.02 % there and only ~0.3 % of range
* at the top, so no N reaches +17 % at ff_hot). Range: -19.3 / +15.7 % at tt, -20.7 / +17.5 % at
* ss_cold, -16.2 / +10.5 % at ff_hot; steps 0.55 to 1.35 %, monotonic. The top at tt and ff_hot
* and the bottom at ff_hot fall short of the plan's 17 % (open: nova-hush design notes, residue
* amplifier).
*
* Finger: PMOS 0.35u x 0.35u, the same finger as the reference stacks in ra_bias (14 in series,
* four stacks), so the mirror ratio is a count of identical fingers. Short fingers keep the channel
* charge, hence the turn-on step on the held gate, small (it goes with L squared). Each bit is its
* own device (own mismatch draw, no m=); the fixed part is two devices; off dummies at the ends.
*
* Held gate (design review F2). The fingers' gates are VBH, not VB: a hold switch joins VBH to
* VB while the RA is off and opens just before the tail turns on. During the store VBH floats on
* C_R, so the charge the fingers' channels give up at turn-on (they go from VDS = 0 to saturation)
* moves VBH by a fixed step and never reaches VB or the bias; at turn-off the fingers return to
* the same state, the charge returns, and VBH is back at its pre-store voltage before the switch
* closes (charge conservation: 0.01 to 0.03 mV left after a store at the three corners). So every
* store, the first after reset as the hundredth, sees the same tail current, and the bias node
* never drifts (an always-connected reservoir drifted by tens of mV over ten conversions; no
* reservoir gave a 40 mV kick recovering over 0.5 us, +16 % of stored gain).
* The step itself (-3.7 mV at tt, -5.6 mV at ff_hot with C_R alone and the 52 fingers of the
* moderate-inversion tail, ~3 to 5 % of tail current) is
* cancelled by KC: 16 fingers (a quarter of the tail's at code 16) with source and drain on TON,
* which rises as the tail turns on; their channel forms then (VSG = the tail's) and takes from VBH
* the charge the tail fingers give back, at the same VSG, so it tracks process and temperature
* (residual step: vbh_step_mv of benches/ra_store.sp; a fixed count, so the residual moves with the
* code by about +-25 % of the uncancelled step).
*
* Timing, from EN / ENB (complements from the RA_EN driver): the tail turns on when EN and EN
* delayed (EDD) are high, so ~1 ns after EN and off at once; the hold switch is closed when ENB
* and ENB delayed (EBD) are high, so it opens at once and closes ~1 ns after ENB rises (after the
* tail's drains are back at VDD). With EN = ENB = VDD (a bench's DC operating point) the tail is
* on and the switch closed: the tail then carries its ratio current continuously.
.subckt ra_trim T4 T4B T3 T3B T2 T2B T1 T1B T0 T0B EN ENB VB TAIL VDD VSS
* ---- fixed part: 51 fingers in two devices (25 + 26)
XMF0 TS VBH VDD VDD sg13_lv_pmos w=8.75u l=0.35u ng=25
XMF1 TS VBH VDD VDD sg13_lv_pmos w=9.1u l=0.35u ng=26
* ---- binary part: bit k = 2^k fingers
XMB4 D4 VBH VDD VDD sg13_lv_pmos w=5.6u l=0.35u ng=16
XMB3 D3 VBH VDD VDD sg13_lv_pmos w=2.8u l=0.35u ng=8
XMB2 D2 VBH VDD VDD sg13_lv_pmos w=1.4u l=0.35u ng=4
XMB1 D1 VBH VDD VDD sg13_lv_pmos w=0.7u l=0.35u ng=2
XMB0 D0 VBH VDD VDD sg13_lv_pmos w=0.35u l=0.35u ng=1
* dummies at the array ends (off: gate at VDD)
XMD0 VDD VDD VDD VDD sg13_lv_pmos w=0.35u l=0.35u ng=1
XMD1 VDD VDD VDD VDD sg13_lv_pmos w=0.35u l=0.35u ng=1
* ---- bit switches (static during operation): width ~ current, drop < 10 mV
XS4 TS T4B D4 VDD sg13_lv_pmos w=8u l=0.13u ng=2
XS3 TS T3B D3 VDD sg13_lv_pmos w=4u l=0.13u ng=1
XS2 TS T2B D2 VDD sg13_lv_pmos w=2u l=0.13u ng=1
XS1 TS T1B D1 VDD sg13_lv_pmos w=1u l=0.13u ng=1
XS0 TS T0B D0 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
* ---- enable switch: up to ~210 uA (code 31, ff_hot) at < 20 mV drop
XSEN TAIL TONB TS VDD sg13_lv_pmos w=24u l=0.13u ng=4
* ---- hold node: C_R ~2 pF cap_cmim to VSS (linear, no gate leakage: an NMOS gate of the same
* size leaks ~35 nA, 17 % of I_B; to VSS so VBH starts low at power-up and the reference stacks
* charge it through the hold switch: the tail settles 3.5 us after a supply ramp at ss_cold)
XCR VBH VSS cap_cmim w=36.5u l=36.5u
* kick cancellation: 16 tail fingers (a quarter of the 67 at code 16), source and drain on TON, bulk VDD
XKC TON VBH TON VDD sg13_lv_pmos w=5.6u l=0.35u ng=16
* hold switch (transmission gate; VB ~0.5 .. 0.8 V over the corners). 1u a side: ~0.2 Mohm at
* ss_cold, where both halves see little overdrive, in series with the stacks' 1/gm (~0.33 Mohm)
* while C_R charges after a supply ramp; wider kicks VB harder each time it opens. VBH is the
* shared drain of the two fingers.
XHN VB HC VBH VSS sg13_lv_nmos w=1u l=0.13u ng=2
XHP VB HCB VBH VDD sg13_lv_pmos w=1u l=0.13u ng=2
* ---- timing logic. EDD: EN through an inverter and a slow (1u-long) inverter
XI1P E1 EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XI1N E1 EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XI2P EDD E1 VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1
XI2N EDD E1 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1
* TONB = NAND(EN, EDD): low turns the tail on; TON its complement (drives KC)
XNAP1 TONB EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XNAP2 TONB EDD VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XNAN1 TONB EN NX VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XNAN2 NX EDD VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XTIP TON TONB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XTIN TON TONB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
* EBD: ENB through an inverter and a slow inverter; HCB = NAND(ENB, EBD), HC its complement
XJ1P B1 ENB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XJ1N B1 ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XJ2P EBD B1 VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1
XJ2N EBD B1 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1
XNBP1 HCB ENB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XNBP2 HCB EBD VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XNBN1 HCB ENB NZ VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XNBN2 NZ EBD VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XIHP HC HCB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XIHN HC HCB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends ra_trim
