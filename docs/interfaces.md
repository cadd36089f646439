# nova-hush block interfaces

The contract between the blocks: ports, levels and timing of every leaf cell, of the controller and of its
co-simulation wrapper. The plan behind it is the nova-hush architecture (sections Loop, Blocks, Timing,
Start-up calibration); where this page is more precise, this page is what the cells and the RTL implement.

## Levels

| net | level | from |
|---|---|---|
| VDD / VSS | 1.2 V (1.08 to 1.32 V) / 0 | bench |
| VREFP / VREFN | vref = 1.0 V / VSS | bench |
| VCM | 0.5 V: input common mode, bottom plates' mid level | bench |
| VCMT | 0.3 V: top-plate and loop-filter reset level | bench |
| logic | 0 / VDD; every switching controller output passes a `drv` before it reaches a switch (groups 3 and 2 of both CDAC sides share one driver each: the controller's N twins of those outputs equal the P ones and are left unconnected); the static trim bits T[4:0] reach ra_trim directly, each with one `trim_inv` for its complement | bridges |

## Leaf cells (cells/NAME.spice, one subcircuit a file, ports in this order)

Switch controls arrive as pairs X / XB from a driver: X is the NMOS gate (active high), XB the PMOS gate.

    cdac     TOP VIN VCM VREFP VREFN VCMT RST SMP SMPB
             M4 M4B M3 M3B M2 M2B M1 M1B M0 M0B
             UP3 UP3B UP2 UP2B UP1 UP1B UP0 UP0B
             DN3 DN3B DN2 DN2B DN1 DN1B DN0 DN0B
             D DB VDD VSS

One side of the DAC. Group 3 = 8 units, 2 = 4, 1 = 2, 0 = 1, group 4 = the half-LSB unit. Each unit is a
separate cap_cmim instance (independent mismatch), top plate (PLUS) on TOP. SMP joins every bottom plate to
VIN; Mk joins group k's bottoms to VCM; UPk to VREFP; DNk to VREFN; D joins the half-LSB unit to VREFP (it has
no VREFN switch). RST (NMOS only) joins TOP to VCMT.

    lf_caps  C1P C1N J1 C2P C2N J2 C3P C3N J3

Cr1 = 4 units a side, Cr2 = Cr3 = 2 units a side, units equal to the CDAC's. CkP / CkN are the outer plates
(cap_cmim PLUS), Jk the joined second plates (MINUS) of the P and N capacitor of pair k.

    lf_switch VTP VTN OUTP OUTN C1P C1N J1 C2P C2N J2 C3P C3N J3
              SH1 SH2X SH3X SH2S STO1 STO2 STO3 LR1 LR2 LR3 VCMT VDD VSS

SH1: C1P-VTP, C1N-VTN. SH2X: C2P-VTN, C2N-VTP (crossed). SH3X: C3P-VTN, C3N-VTP (crossed). SH2S: C2P-VTP,
C2N-VTN (straight, calibration). STOk: CkP-OUTP, CkN-OUTN. LRk: CkP-Jk, CkN-Jk and Jk-VCMT (pair k shorted and
its joined node set to VCMT). Every node here stays below about 0.65 V, so the switches are NMOS gates driven
by the X side of a driver (no XB ports).

Reset is per pair (LR1..LR3, not one LFRST): with ping-pong the pair holding u[n-1] must keep it through the
store of conversion n, so only Cr1 and the pair that was just shared are reset before a store.

    ra       INP INN OUTP OUTN TAIL VDD VSS
    ra_trim  T4 T4B T3 T3B T2 T2B T1 T1B T0 T0B EN ENB VB TAIL VDD VSS
    ra_bias  VB VDD VSS

RA: PMOS pair with sources on TAIL, rhigh loads to VSS; OUTP - OUTN = +G (INP - INN) (OUTP is the drain of
the INN device). ra_trim: the tail current source from VDD into TAIL, 51 + code identical fingers mirrored
from VB (code 16 = nominal, higher code = more current = more gain), switched at the drains. Its fingers'
gates sit on a held node that a hold switch joins to VB only while the RA is off: the switch opens at once
when ENB falls and the tail turns on about 1 ns after EN rises; the tail turns off at once when EN falls
and the switch closes about 1 ns after ENB rises. EN and ENB are both used; with both at VDD (a bench's DC
operating point) the tail is on and the hold closed. ra_bias: constant-gm bias with start-up, always on
while VDD is up; its reference is stacks of the tail's finger, so the mirror ratio is a count of fingers.

    comp     INP INN CLK OUTP OUTN VB VDD VSS

StrongARM, PMOS input, SR latch. CLK high evaluates, CLK low resets the StrongARM while the latch holds.
OUTP = 1 when V(INP) > V(INN). VB is available for an optional preamplifier.

    drv      IN OUT OUTB VDD VSS
    drv_late IN OUT OUTB VDD VSS

OUT follows IN: its rise (a switch's make) is delayed by about 3 ns, its fall (a break) within about
0.5 ns; OUTB is the complement of OUT. drv_late is the same with its break delayed by about 1.5 ns more
(used for SMP, so that the top plates open before the bottom plates: bottom-plate sampling).

    trim_inv IN OUT VDD VSS

A minimum inverter: OUT = not IN. One a trim bit makes TkB for ra_trim's bit switch from the
controller's static Tk.

## Top (cells/nova_hush.spice, instances only, not a listed cell)

    nova_hush VINP VINN VREFP VREFN VCM VCMT VDD VSS
              c_rst c_smp c_pm4 c_pm3 c_pm2 c_pm1 c_pm0 c_pup3 c_pup2 c_pup1 c_pup0
              c_pdn3 c_pdn2 c_pdn1 c_pdn0 c_pd c_nm4 c_nm3 c_nm2 c_nm1 c_nm0
              c_nup3 c_nup2 c_nup1 c_nup0 c_ndn3 c_ndn2 c_ndn1 c_ndn0 c_nd
              c_sh1 c_sh2x c_sh3x c_sh2s c_sto1 c_sto2 c_sto3 c_lr1 c_lr2 c_lr3
              c_raen c_compclk c_t4 c_t3 c_t2 c_t1 c_t0 COMP VTP VTN

c_* are the controller's logic outputs (from the bridges); COMP is the comparator's OUTP (to the controller);
VTP / VTN are the top plates, brought out for the benches.

Polarity: the P-side DAC holds the input VINP; the top-plate difference VTP - VTN = -(vin - DAC) k + loop
filter, k = C_DAC / C_S. The comparator gets INP = VTN, INN = VTP, so COMP = 1 means vin > DAC (bit 1).
Raising the DAC level: P-side group to VREFP (UP) and N-side group to VREFN (DN). The half-LSB unit: P side
to VREFP raises the level by LSB/2, N side to VREFP lowers it by LSB/2.

## Controller (rtl/ctrl.sv) and its co-simulation wrapper (rtl/ctrl_cosim.sv)

    module ctrl_cosim(input logic [9:0] in_v, output logic [23:0] out_v_hi, output logic [30:0] out_v_lo)

    in_v  = {CLK, RST_N, TEST[1:0], TRIM_IN[4:0], COMP}                       in_v[9] = CLK ... in_v[0] = COMP
    out_v = {RST, SMP, PM[4:0], PUP[3:0], PDN[3:0], PD, NM[4:0], NUP[3:0], NDN[3:0], ND,
             SH1, SH2X, SH3X, SH2S, STO1, STO2, STO3, LR1, LR2, LR3, RA_EN, COMP_CLK, T[4:0],
             DOUT[4:0], DVALID, CAL_DONE, CAL_FAIL}                            out_v[54] = RST ... out_v[0] = CAL_FAIL

A d_cosim instance lists its nets MSB first: `acos [clk rstn ...] [rst smp ...] ...` puts the first net on
the highest bit. The output is split in two ports (out_v_hi = out_v[54:31], out_v_lo = out_v[30:0]) because
ngspice's Verilator shim reads an output bit with a shift of a 32-bit integer: bits 32 and up of one
55-bit port came back scrambled. The ports follow each other in declaration order, so the instance still
lists 55 nets, out_v[54] first; scripts/build_cosim.sh checks that order.

Implemented details (rtl/ctrl.sv): the phase holds at P0 until the first CLK rise after reset release;
conversion 0's P0 is the period after that rise. TEST and TRIM_IN are followed while RST_N is low. The first
normal conversion after a mode change (conversion 0 in TEST 01, conversion 11 in 00 and 11) keeps the
calibration P0 state for the first half of its P0 and samples in the second half (its word is never
valid). In 00, 10 and 11 CAL_DONE rises at P0 of conversion 11 and DVALID at P0 of conversion 13; in 01
CAL_DONE rises at the first rise after release, T = TRIM_IN from P4 of conversion 0, DVALID at P0 of
conversion 2. Normal conversion n shares Cr3 when n is odd. In 10, DOUT = {0000, dec}, dec = 1 meaning
g < 1. In 11 the step is in normal conversions 8, 16, ... after calibration. No flip-flop runs
on the free clock: every register is clocked through a two-level tree of one-cell CLK-qualified gates (each
Johnson phase bit only at the two rises where it moves; rtl/ctrl.sv, Clocking).

### Normal conversion (phases P0..P7, each one CLK period from its rising edge)

| phase | outputs |
|---|---|
| P0 | RST = 1; SMP = 1; all M, UP, DN, D = 0 (bottoms on VIN); SH, STO, LR = 0; RA_EN = 0 |
| P1 rise | RST = 0; SMP = 0; all M = 1 (bottoms to VCM); SH1 = 1 and the crossed share of the pair holding u[n-2] (SH2X or SH3X) |
| P1..P5 | COMP_CLK = NOT CLK (rises at each fall: decisions d1..d5); COMP read at the next rise |
| P2..P5 rise | group 3, 2, 1, 0 from d1..d4: d = 1: PUP = 1, NDN = 1; d = 0: PDN = 1, NUP = 1; that group's PM = NM = 0 |
| P6 rise | d5 = 1: PD = 1, PM4 = 0; d5 = 0: ND = 1, NM4 = 0. The DAC now stands at (w - 15.5) LSB |
| P6 fall | SH = 0; LR1 = 1 and LR of the pair just shared |
| P7 rise | LR = 0; STO1 = 1 and STO of the pair just shared; RA_EN = 1 |
| next P0 rise | STO = 0, RA_EN = 0; the word w = {d1..d5} goes to DOUT |

The pair stored in conversion n is shared (crossed) in conversion n + 2: Cr2 and Cr3 alternate.

### Calibration conversion (TEST 00, 10, 11 after reset release)

| phase | outputs |
|---|---|
| P0 | RST = 1; SMP = 0, all M = 1 (bottoms at VCM: zero input) |
| P1 rise | RST = 0; SH1 = 1, SH2S = 1 (straight); pass A: PDN1 = PDN0 = 1 (3 units down, top = 3 (g - 1) s); pass B: PUP1 = PUP0 = 1; those PM = 0 |
| P3 fall | COMP_CLK rises: the one decision of this conversion (pass B inverts it) |
| P4 rise | RST = 1 for P4 and P5 (top plates and the attached Cr1, Cr2 to VCMT); the 3 units back to VCM; T = the next trial code (the decision is read at this rise) |
| P6 rise | RST = 0; pass A: PD = 1 (+s); pass B: ND = 1 (-s) |
| P6 fall | SH = 0; LR1 = LR2 = 1 |
| P7 rise | STO1 = STO2 = 1, RA_EN = 1 (the store runs at the T set in P4) |

Pass A: conversion 0 stores +s at trial code 16; conversions 1..5 each decide one bit of T_A (most
significant first). Conversion 5 stores -s for pass B at trial 16; conversions 6..10 decide T_B.
T = round((T_A + T_B)/2) (half rounds up). CAL_FAIL = T_A or T_B at 0 or 31 (a flag only). CAL_DONE rises
after conversion 10; normal conversions follow; DVALID rises two conversions after CAL_DONE (the loop filter
is flushed) and stays high. COMP = 1 in pass A means top < 0, so g < 1: keep the trial bit.

TEST (read at reset release): 00 calibrate, then convert. 01 no calibration, T = TRIM_IN, normal conversions
at once (DVALID after two). 10 calibrate as 00, then calibration-style probe conversions at the final T for ever,
storing +s and -s alternately (conversion 11 stores +s), each sharing the previous one's store (the top
plates after P1 give v+ and v-); DVALID rises as in 00 and DOUT carries the probe decision. 11
calibrate, then normal conversions in which every 8th conversion switches both half-LSB units to VREFP at
P6 rise (PD = ND = 1): a residue step of one unit for the loop-filter coefficient bench.

During RST_N low: RST = 1, SMP = 0, all M = 1, LR1..LR3 = 1, everything else 0, T = 0 until the search
(or TRIM_IN) sets it.
