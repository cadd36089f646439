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

This is the first whole converter in transistors at the typical corner (issue 2): every block is a
first cut, the controller calibrates and converts, and each transistor row of the specification has its
bench. Corners, mismatch, the layout of the core, the behavioural model and the controller's flow follow;
what is not met or not built is listed in `signoff/pending`.

## Block diagram

    VINP/VINN --TG--> bottom plates | CDAC 2 x 16 x 1 pF | top plates VTP/VTN --+--> comparator (StrongARM, PMOS in) --COMP--> controller
                 VCM, VREFP, VREFN ^  (cells/cdac.spice)                      |    (cells/comp.spice)                     (rtl/ctrl.sv, d_cosim)
                                                                              |                                               |
                    Cr1 (4 pF), Cr2 | Cr3 (2 pF) a side, joined second plates <-+--> residue amplifier --> store in P7          | 47 controls
                    (cells/lf_caps.spice, cells/lf_switch.spice)                 (cells/ra.spice, ra_trim, ra_bias)             v
                                                                              switch drivers, break before make (cells/drv.spice, drv_late.spice)

Ports, levels and the phase tables: `docs/interfaces.md`. The plan: nova-hush architecture (shared
design documents); the review findings R1..R13 and where each is covered: `docs/review.md`.

## Results

RESULTS_TABLE

## Use

Tools the project needs on PATH: `signoff` (the sign-off command), ngspice 45 with d_cosim and
`ngspice vlnggen`, Verilator, Icarus Verilog, Yosys (read_slang built in), OpenSTA (`sta`), Python 3.11
with the packages in `requirements.txt`, and the IHP SG13G2 kit under `$PDK_ROOT`.

    make build   # the controller as a d_cosim library: build/cosim/ctrl_cosim.so
    make demo    # the converter at tt on 0.03 V: calibration, the trim found and the first words
    make test    # the whole sign-off: signoff run signoff/nova_hush.toml

`make test` is the project's sign-off. Its last line is the verdict: only `SIGNOFF PASS` is signed
off; `SIGNOFF OPEN` means all that failed is on the pending list (`signoff/pending`), which CI prints.
`.ci/run` installs the Python packages, runs `make test` and prints the pending list.

## Files

| path | what |
|---|---|
| cells/*.spice | one block a file: cdac, lf_caps, lf_switch, ra, ra_trim, ra_bias, comp, drv, drv_late; the top nova_hush.spice (instances only) |
| rtl/ctrl.sv, rtl/ctrl_cosim.sv | the controller and its co-simulation wrapper |
| benches/ | the sign-off benches (cal, untrimmed, dc, power, compos) and the block benches (ra_*, cdac_settle, comp_char, drv_timing) |
| tests/ctrl_tb.sv | the controller's self-checking Verilator bench (scripts/ctrl_bench.sh) |
| scripts/ | build, demo, controller bench and controller power (Yosys + OpenSTA) |
| signoff/ | nova_hush.toml (benches, cells), the locked nova_hush.limits.toml, pending |
| docs/ | interfaces.md, review.md (R1..R13), design-notes.md, design_review.rst (second review of the plan) |
