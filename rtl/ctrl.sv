// nova-hush controller: conversion sequencer, two-pass start-up gain search, TEST modes.
// Contract: docs/interfaces.md (phase tables, ports, reset state). Design review R1, R4, R9, R10, R11.
//
// Clocking (R11). No flip-flop runs on the free clock; CLK drives six gate inputs and nothing else.
// Every register is clocked by a CLK-qualified gate, g = ~CLK & en, whose enable is a function of
// registers that move only at CLK rises: g pulses in the low half of the chosen phase, its rising
// edge is that phase's CLK fall and its falling edge the next CLK rise. Because en is settled
// before CLK falls and only moves while CLK is high, g cannot glitch; a latch-based ICG
// (sg13g2_lgcp_1) was tried first and idles at about 80 nW on the free clock (OpenSTA).
// The gates form a two-level tree (docs/design-notes.md, Controller power). The first level is
// ctrl_ckand, g = ~CLK & en, one sg13g2_nor2b_1 with CLK on its plain input A (on the inverted
// input of a nand2b, CLK would toggle the cell's inner inverter: three times the power):
//   CLK -> u_gq0..u_gq3  Johnson bit q[i], pulsing only before the two rises (of eight) where
//                        q[i] moves: a flip-flop's clock costs about 65 fJ a period, a gate's
//                        CLK input about 4 fJ
//   CLK -> u_ka  g_a = ~CLK & A, A = P6, P7, P0 -> u_ge0, u_gf0, u_glr
//   CLK -> u_kb  g_b = ~CLK & B, B = P1..P5     -> u_gd1..u_gd5, u_cc
//   CLK -> u_kc  g_c = ~CLK & C, C = calibration (cnt < 15 or ~DVALID or TEST 1x)
//                                               -> u_ge0r, u_ge0c, u_ge0k, u_gf0f, u_ge4
// The second level is ctrl_gand, g = g1 & en (sg13g2_and2_1), for latches and rising-edge
// registers, or ctrl_gnand, gn = ~(g1 & en) (sg13g2_nand2_1), whose rise is the CLK rise that ends
// the pulse, for the registers that move there (no clock inverter). Each en lies inside its
// window, so g1 & en = ~CLK & en: every gated clock is a one-level gate's, edge for edge. The
// first level keeps CLK's fanout at 7 (the kit's limit of 8 would otherwise need clock buffers on
// the free clock) and, in normal conversions, keeps the CLK edges off the calibration's gates.
//   P7 low, pulse ends at P0 rise  : DOUT; run, CAL_DONE, DVALID (until DVALID); cnt; k8
//   P0 low, pulse starts at P0 fall: per-conversion flags npar; nrm, sa, st, stp (while they move)
//   P3 low, pulse ends at P4 rise  : T, T_A, CAL_FAIL (calibration conversions only)
//   Pk low (k = 1..5), latches d[k] : SAR decisions, open while the comparator decides
//   P6, P7 low, latch lr           : high from P6 fall to P7 fall
//   TEST and TRIM_IN: latches open while RST_N is low (read at reset release)
//
// Glitch freedom. Every switch output is a combinational function (module ctrl_out, mapped gate
// for gate as written, without logic optimisation) of q, lr, the flags and d. At any instant
// only one group of these moves: one Johnson bit at a rise, lr at a fall, the flags at P0 fall
// (where every phase window that they gate is closed), one d latch while its windows are closed.
// The sum-of-products below are written so that no product holds two inputs that move in
// opposite directions at once and every 1 that must hold across a move is held by one product;
// flow/ctrl_hazards.py checks this by ternary simulation of the mapped netlist over every
// transition the bench produces. P6 fall events use the latch lr rather than CLK itself:
// SH = W(P1..P6) & ~lr has no CLK path that could race the window at the P7 rise.
//
// Every flip-flop (and the latch lr) resets to 0, also Verilator's power-up value: a co-simulation
// deck that holds RST_N low from t = 0 (no falling edge) starts in the reset state.
//
// The per-conversion flags change at P0 fall, so the first normal conversion after a mode change
// (conversion 0 in TEST 01, conversion 11 in TEST 00/11) keeps the calibration P0 state (bottoms
// at VCM, SMP = 0) for the first half of its P0 and samples in the second half. Its word is not
// valid (DVALID follows two conversions later).
`timescale 1ns / 1ps

package ctrl_pkg;
  // Phase windows. Johnson states S0..S7 = 0000 0001 0011 0111 1111 1110 1100 1000 (q[3:0]);
  // Sk is phase Pk; one bit changes at each rise. rl(q, a) is 1 on the four phases a..a+3
  // (mod 8); win(q, a, b) is 1 on a..b (cyclic): two literals, AND for up to four phases, OR
  // for five to seven.
  function automatic logic rl(input logic [3:0] q, input int a);
    case (a & 7)
      1: return q[0];
      2: return q[1];
      3: return q[2];
      4: return q[3];
      5: return ~q[0];
      6: return ~q[1];
      7: return ~q[2];
      default: return ~q[3];
    endcase
  endfunction

  function automatic logic win(input logic [3:0] q, input int a, input int b);
    int len;
    len = ((b - a + 8) % 8) + 1;
    if (len <= 4) return rl(q, a) & rl(q, b - 3);
    else return ~(rl(q, b + 1) & rl(q, a - 4));
  endfunction
endpackage

module ctrl (
    input  logic       CLK,
    input  logic       RST_N,     // asynchronous, active low
    input  logic [1:0] TEST,      // read at reset release
    input  logic [4:0] TRIM_IN,   // read at reset release
    input  logic       COMP,      // 1: vin > DAC (comparator OUTP)
    output logic       RST, SMP,
    output logic [4:0] PM,
    output logic [3:0] PUP, PDN,
    output logic       PD,
    output logic [4:0] NM,
    output logic [3:0] NUP, NDN,
    output logic       ND,
    output logic       SH1, SH2X, SH3X, SH2S,
    output logic       STO1, STO2, STO3,
    output logic       LR1, LR2, LR3,
    output logic       RA_EN, COMP_CLK,
    output logic [4:0] T,
    output logic [4:0] DOUT,
    output logic       DVALID, CAL_DONE, CAL_FAIL
);
  import ctrl_pkg::win;

  logic [3:0] q;          // phase
  logic       lr;         // P6 fall .. P7 fall
  logic       run;        // 0 from reset to the first rise after release
  logic [1:0] md;         // TEST, read at reset release
  logic [4:0] tr;         // TRIM_IN, read at reset release
  logic [3:0] cnt;        // conversion index n, saturating at 15 (from its P0 rise)
  logic [2:0] k8;         // TEST 11: normal conversions started, mod 8
  logic       npar;       // 1 - n mod 2: a normal conversion shares and stores Cr2 when 1, Cr3 when 0
  logic       nrm;        // 1 normal conversion, 0 calibration-style (calibration, probe, reset)
  logic       sa;         // calibration-style: share a +s store (pass A switching), else -s
  logic       st;         // calibration-style: store +s (PD) from P6, else -s (ND)
  logic       stp;        // TEST 11: this normal conversion adds the one-unit residue step
  logic [5:1] d;          // SAR decisions; d[3] is also the calibration decision
  logic [4:0] ta;         // T_A

  // ---------------------------------------------------------------- phase counter
  // The phase holds at P0 until run is set: conversion 0's P0 is the period after the first rise
  // following reset release. Each Johnson bit is clocked only at the rises where it moves (its
  // next value qn[i] differs from q[i]), by its own gate on CLK: the same state sequence as
  // q <= run ? qn : q at every rise.
  wire [3:0] qn = {q[2:0], ~q[3]};
  logic [3:0] g_q;
  ctrl_ckand u_gq0 (.CLK(CLK), .EN(run & (qn[0] ^ q[0])), .Y(g_q[0]));
  ctrl_ckand u_gq1 (.CLK(CLK), .EN(run & (qn[1] ^ q[1])), .Y(g_q[1]));
  ctrl_ckand u_gq2 (.CLK(CLK), .EN(run & (qn[2] ^ q[2])), .Y(g_q[2]));
  ctrl_ckand u_gq3 (.CLK(CLK), .EN(run & (qn[3] ^ q[3])), .Y(g_q[3]));
  always_ff @(negedge g_q[0] or negedge RST_N)
    if (!RST_N) q[0] <= 1'b0;
    else q[0] <= qn[0];
  always_ff @(negedge g_q[1] or negedge RST_N)
    if (!RST_N) q[1] <= 1'b0;
    else q[1] <= qn[1];
  always_ff @(negedge g_q[2] or negedge RST_N)
    if (!RST_N) q[2] <= 1'b0;
    else q[2] <= qn[2];
  always_ff @(negedge g_q[3] or negedge RST_N)
    if (!RST_N) q[3] <= 1'b0;
    else q[3] <= qn[3];

  // ---------------------------------------------------------------- read at reset release
  always_latch
    if (!RST_N) begin
      md = TEST;
      tr = TRIM_IN;
    end

  // ---------------------------------------------------------------- clock gates (~CLK & en)
  wire w_0 = win(q, 0, 0), w_3 = win(q, 3, 3), w_7 = win(q, 7, 7);
  wire m01 = md == 2'b01, m10 = md == 2'b10, m11 = md == 2'b11;
  // calibration search steps at P4 rise of conversions 0..10; TEST 01 loads TRIM_IN in conv 0
  wire calact = m01 ? (cnt == 4'd0) : (cnt <= 4'd10);
  // first level, on CLK: the gated clocks of the windows A = P6..P0 and B = P1..P5 (B = ~A), and
  // of the calibration's registers, C: until cnt saturates at 15 and DVALID is set (always in
  // TEST 10 and 11). C holds every enable of the gates behind it.
  logic g_a, g_b, g_c;
  ctrl_ckand u_ka (.CLK(CLK), .EN(win(q, 6, 0)), .Y(g_a));
  ctrl_ckand u_kb (.CLK(CLK), .EN(win(q, 1, 5)), .Y(g_b));
  ctrl_ckand u_kc (.CLK(CLK), .EN((cnt != 4'd15) | md[1] | ~DVALID), .Y(g_c));
  // second level: g_* = g1 & en = ~CLK & en for latches and rising-edge registers; gn_* =
  // ~(g1 & en), which rises at the CLK rise that ends the pulse, for the registers that move there
  // (a rising-edge flip-flop without a clock inverter)
  logic gn_e0, gn_e0r, gn_e0c, gn_e0k, gn_e4, g_f0, g_f0f, g_lr;
  logic [5:1] g_d;
  // window A
  ctrl_gnand u_ge0 (.GCK(g_a), .EN(w_7 & run), .YN(gn_e0));
  ctrl_gand u_gf0 (.GCK(g_a), .EN(w_0 & run), .Y(g_f0));
  ctrl_gand u_glr (.GCK(g_a), .EN(win(q, 6, 7)), .Y(g_lr));
  // window B
  ctrl_gand u_gd1 (.GCK(g_b), .EN(win(q, 1, 1)), .Y(g_d[1]));
  ctrl_gand u_gd2 (.GCK(g_b), .EN(win(q, 2, 2)), .Y(g_d[2]));
  ctrl_gand u_gd3 (.GCK(g_b), .EN(w_3), .Y(g_d[3]));
  ctrl_gand u_gd4 (.GCK(g_b), .EN(win(q, 4, 4)), .Y(g_d[4]));
  ctrl_gand u_gd5 (.GCK(g_b), .EN(win(q, 5, 5)), .Y(g_d[5]));
  // calibration, C (~run holds q at P0)
  ctrl_gnand u_ge0r (.GCK(g_c), .EN((w_7 | ~run) & ~DVALID), .YN(gn_e0r));
  ctrl_gnand u_ge0c (.GCK(g_c), .EN(w_7 & run & (cnt != 4'd15)), .YN(gn_e0c));
  ctrl_gnand u_ge0k (.GCK(g_c), .EN(w_7 & run & m11 & (cnt >= 4'd10)), .YN(gn_e0k));
  ctrl_gand u_gf0f (.GCK(g_c), .EN(w_0 & run & (cnt <= 4'd11 || md[1])), .Y(g_f0f));
  ctrl_gnand u_ge4 (.GCK(g_c), .EN(w_3 & run & calact), .YN(gn_e4));

  // ---------------------------------------------------------------- latches
  // d[k] follows COMP in the low half of Pk (COMP_CLK high: the comparator decides) and holds
  // from the rise of P(k+1), where the contract reads it.
  always_latch if (g_d[1]) d[1] = COMP;
  always_latch if (g_d[2]) d[2] = COMP;
  always_latch if (g_d[3]) d[3] = COMP;
  always_latch if (g_d[4]) d[4] = COMP;
  always_latch if (g_d[5]) d[5] = COMP;
  always_latch
    if (!RST_N) lr = 1'b0;
    else if (g_lr) lr = win(q, 6, 6);

  // ---------------------------------------------------------------- P0 rise
  wire dec = sa ? d[3] : ~d[3];                  // calibration/probe decision, 1 = g < 1: keep

  always_ff @(posedge gn_e0 or negedge RST_N)     // conversion cnt ended
    if (!RST_N) DOUT <= 5'd0;
    else if (nrm) DOUT <= {d[1], d[2], d[3], d[4], d[5]};
    else if (m10 && cnt >= 4'd11) DOUT <= {4'b0000, dec};

  always_ff @(posedge gn_e0r or negedge RST_N)
    if (!RST_N) begin
      run <= 1'b0;
      CAL_DONE <= 1'b0;
      DVALID <= 1'b0;
    end else begin
      run <= 1'b1;
      // CAL_DONE after conversion 10 (TEST 01: at the first rise); DVALID two conversions later
      if (m01 || (run && cnt >= 4'd10)) CAL_DONE <= 1'b1;
      if (run && (m01 ? cnt >= 4'd1 : cnt >= 4'd12)) DVALID <= 1'b1;
    end

  always_ff @(posedge gn_e0c or negedge RST_N)
    if (!RST_N) cnt <= 4'd0;
    else cnt <= cnt + 4'd1;

  always_ff @(posedge gn_e0k or negedge RST_N)    // conversion cnt + 1 >= 11 is normal
    if (!RST_N) k8 <= 3'd0;
    else k8 <= k8 + 3'd1;

  // ---------------------------------------------------------------- P0 fall: flags of conversion cnt
  always_ff @(posedge g_f0 or negedge RST_N)
    if (!RST_N) npar <= 1'b0;
    else npar <= ~npar;

  wire cal_n = !m01 && (cnt <= 4'd10 || m10);
  always_ff @(posedge g_f0f or negedge RST_N)
    if (!RST_N) begin
      nrm <= 1'b0;
      sa <= 1'b0;
      st <= 1'b0;
      stp <= 1'b0;
    end else begin
      nrm <= !cal_n;
      // calibration: conversions 0..4 store +s, 5..10 store -s; 0..5 share a +s store, 6..10 a
      // -s one. Probe (TEST 10, n >= 11): odd conversions store +s; each shares the previous
      // store. Held through normal conversions, so that they do not move with nrm.
      if (cal_n) begin
        sa <= (cnt <= 4'd10) ? (cnt <= 4'd5) : ~npar;  // npar is n mod 2 here (before it toggles)
        st <= (cnt <= 4'd10) ? (cnt <= 4'd4) : npar;
      end
      stp <= m11 && !cal_n && (k8 == 3'd0);
    end

  // ---------------------------------------------------------------- P4 rise: the search
  // n = cnt. n = 0: trial 16 for the first +s store. n = 1..5 decide T_A[4..0]; n = 5 also
  // loads trial 16 for the first -s store; n = 6..10 decide T_B[4..0]; n = 10 sets
  // T = round((T_A + T_B) / 2), halves up, and CAL_FAIL if a pass ended at 0 or 31 (R10).
  logic [4:0] tb;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [5:0] tsum;                              // bit 0 dropped: (T_A + T_B + 1) / 2
  /* verilator lint_on UNUSEDSIGNAL */
  // dec_s: dec for the search alone, held at 0 outside the conversions whose P4 rise clocks the
  // search (calact), so that normal conversions' decisions do not move its logic
  wire dec_s = calact & dec;
  assign tb   = {T[4:1], dec_s};
  assign tsum = {1'b0, ta} + {1'b0, tb} + 6'd1;

  always_ff @(posedge gn_e4 or negedge RST_N)
    if (!RST_N) begin
      T <= 5'd0;
      ta <= 5'd0;
      CAL_FAIL <= 1'b0;
    end else if (m01) begin
      T <= tr;
    end else begin
      case (cnt)
        4'd0: T <= 5'd16;
        4'd1: T <= {dec_s, 4'b1000};
        4'd2: T <= {T[4], dec_s, 3'b100};
        4'd3: T <= {T[4:3], dec_s, 2'b10};
        4'd4: T <= {T[4:2], dec_s, 1'b1};
        4'd5: begin ta <= {T[4:1], dec_s}; T <= 5'd16; end
        4'd6: T <= {dec_s, 4'b1000};
        4'd7: T <= {T[4], dec_s, 3'b100};
        4'd8: T <= {T[4:3], dec_s, 2'b10};
        4'd9: T <= {T[4:2], dec_s, 1'b1};
        4'd10: begin
          T <= tsum[5:1];
          CAL_FAIL <= (ta == 5'd0) || (ta == 5'd31) || (tb == 5'd0) || (tb == 5'd31);
        end
        default: T <= T;
      endcase
    end

  // ---------------------------------------------------------------- outputs
  logic ce;
  ctrl_out u_out (
      .q(q), .lr(lr), .run(run), .nrm(nrm), .sa(sa), .st(st), .stp(stp), .npar(npar), .d(d),
      .RST(RST), .SMP(SMP), .PM(PM), .PUP(PUP), .PDN(PDN), .PD(PD), .NM(NM), .NUP(NUP), .NDN(NDN),
      .ND(ND), .SH1(SH1), .SH2X(SH2X), .SH3X(SH3X), .SH2S(SH2S), .STO1(STO1), .STO2(STO2),
      .STO3(STO3), .LR1(LR1), .LR2(LR2), .LR3(LR3), .RA_EN(RA_EN), .CE(ce)
  );
  // comparator clock: falls of P1..P5 (normal), P3 (calibration-style); ce lies inside B
  ctrl_gand u_cc (.GCK(g_b), .EN(ce), .Y(COMP_CLK));

endmodule

// Switch outputs, sums of products of the phase literals q / ~q, lr, the flags and d (see the
// header). Synthesis maps this module gate for gate (flow/ctrl_synth.tcl), so the structure
// written here is the structure in silicon. In each comment: the phases in which it is 1.
module ctrl_out (
    input  logic [3:0] q,
    input  logic       lr, run, nrm, sa, st, stp, npar,
    input  logic [5:1] d,
    output logic       RST, SMP,
    output logic [4:0] PM,
    output logic [3:0] PUP, PDN,
    output logic       PD,
    output logic [4:0] NM,
    output logic [3:0] NUP, NDN,
    output logic       ND,
    output logic       SH1, SH2X, SH3X, SH2S,
    output logic       STO1, STO2, STO3,
    output logic       LR1, LR2, LR3,
    output logic       RA_EN, CE
);
  wire q0 = q[0], q1 = q[1], q2 = q[2], q3 = q[3];
  wire n0 = ~q[0], n1 = ~q[1], n2 = ~q[2], n3 = ~q[3];
  wire cal = ~nrm;
  wire par = ~npar, np = npar;      // pair: Cr3 when par

  // RST: P0 | calibration P4..P5 (two phases: a group coming back from VREFP reaches VCM only
  // through the NMOS VCM switch, slow at ss_cold; one phase left it moving after the reset)
  assign RST = (n3 & n0) | (cal & q3 & q1);
  // SMP: normal P0
  assign SMP = run & nrm & n3 & n0;

  // M: normal P1..(decision - 1); calibration: always, except P side group 1 and 0 in P1..P3
  assign PM[3] = (nrm & q0 & n1) | cal;                      // P1
  assign NM[3] = (nrm & q0 & n1) | cal;
  assign PM[2] = (nrm & q0 & n2) | cal;                      // P1..P2
  assign NM[2] = (nrm & q0 & n2) | cal;
  assign PM[1] = (nrm & q0 & n3) | (cal & n0) | (cal & q3);  // P1..P3 | cal P4..P0
  assign NM[1] = (nrm & q0 & n3) | cal;
  assign PM[0] = (nrm & q0) | (cal & n0) | (cal & q3);       // P1..P4 | cal P4..P0
  assign NM[0] = (nrm & q0) | cal;
  // half-LSB unit M: normal P1..P5, P6..P7 on the side that is not switched; calibration: not
  // on the side that stores
  wire xp = stp | d[5];                                      // P side to VREFP at P6
  wire xn = stp | ~d[5];
  assign PM[4] = (nrm & q0) | (nrm & q1) | (nrm & q3 & ~xp) | (cal & ~st) | (cal & n3) |
                 (cal & q1);
  assign NM[4] = (nrm & q0) | (nrm & q1) | (nrm & q3 & ~xn) | (cal & st) | (cal & n3) |
                 (cal & q1);

  // UP / DN: normal from the decision rise to P0 rise; calibration group 1, 0 of the P side P1..P3
  assign PUP[3] = (nrm & d[1] & q1) | (nrm & d[1] & q3);     // P2..P7
  assign NDN[3] = (nrm & d[1] & q1) | (nrm & d[1] & q3);
  assign PDN[3] = (nrm & ~d[1] & q1) | (nrm & ~d[1] & q3);
  assign NUP[3] = (nrm & ~d[1] & q1) | (nrm & ~d[1] & q3);
  assign PUP[2] = (nrm & d[2] & q2) | (nrm & d[2] & q3);     // P3..P7
  assign NDN[2] = (nrm & d[2] & q2) | (nrm & d[2] & q3);
  assign PDN[2] = (nrm & ~d[2] & q2) | (nrm & ~d[2] & q3);
  assign NUP[2] = (nrm & ~d[2] & q2) | (nrm & ~d[2] & q3);
  assign PUP[1] = (nrm & d[3] & q3) | (cal & ~sa & q0 & n3); // P4..P7 | cal P1..P3
  assign NDN[1] = nrm & d[3] & q3;
  assign PDN[1] = (nrm & ~d[3] & q3) | (cal & sa & q0 & n3);
  assign NUP[1] = nrm & ~d[3] & q3;
  assign PUP[0] = (nrm & d[4] & n0 & q3) | (cal & ~sa & q0 & n3);  // P5..P7 | cal P1..P3
  assign NDN[0] = nrm & d[4] & n0 & q3;
  assign PDN[0] = (nrm & ~d[4] & n0 & q3) | (cal & sa & q0 & n3);
  assign NUP[0] = nrm & ~d[4] & n0 & q3;
  // half-LSB unit: normal P6..P7 (TEST 11 step: both), calibration P6..P7 on the storing side
  assign PD = (nrm & xp & n1 & q3) | (cal & st & n1 & q3);
  assign ND = (nrm & xn & n1 & q3) | (cal & ~st & n1 & q3);

  // loop filter: share P1 rise .. P6 fall, reset P6 fall .. P7 rise, store P7 (R1)
  assign SH1  = (q0 & ~lr) | (q2 & ~lr);                     // P1..P6, until lr
  assign SH2X = (nrm & np & q0 & ~lr) | (nrm & np & q2 & ~lr);
  assign SH3X = (nrm & par & q0 & ~lr) | (nrm & par & q2 & ~lr);
  assign SH2S = (cal & q0 & ~lr) | (cal & q2 & ~lr);
  assign LR1 = (lr & n1 & q2) | ~run;                        // P6 from lr
  assign LR2 = (lr & n1 & q2 & cal) | (lr & n1 & q2 & np) | ~run;
  assign LR3 = (lr & n1 & q2 & nrm & par) | ~run;
  assign STO1 = n2 & q3;                                     // P7
  assign STO2 = (n2 & q3 & cal) | (n2 & q3 & np);
  assign STO3 = n2 & q3 & nrm & par;
  assign RA_EN = n2 & q3;

  // comparator clock enable: normal P1..P5, calibration-style P3 (gated by ~CLK outside)
  assign CE = (nrm & q0) | (nrm & q1) | (cal & q2 & n3);
endmodule

// CLK-qualified gate (first level): Y = ~CLK & EN. EN may move only while CLK is high. One kit cell in synthesis (NOR of CLK
// and ~EN), so that the clock meets no other logic on its way.
module ctrl_ckand (
    input  logic CLK,
    input  logic EN,
    output logic Y
);
`ifdef SYNTHESIS
  sg13g2_nor2b_1 u_g (.A(CLK), .B_N(EN), .Y(Y));
`else
  assign Y = ~CLK & EN;
`endif
endmodule

// Second-level gate: Y = GCK & EN, GCK a first-level gate's ~CLK & W. EN may move only while
// CLK is high (GCK low). One kit cell in synthesis (sg13g2_and2_1; GCK on the first stage's input).
module ctrl_gand (
    input  logic GCK,
    input  logic EN,
    output logic Y
);
`ifdef SYNTHESIS
  sg13g2_and2_1 u_g (.A(GCK), .B(EN), .X(Y));
`else
  assign Y = GCK & EN;
`endif
endmodule

// Second-level gate, active low: YN = ~(GCK & EN), whose rise is the CLK rise that ends the pulse:
// the clock of a register that moves at that rise. One kit cell in synthesis (sg13g2_nand2_1).
module ctrl_gnand (
    input  logic GCK,
    input  logic EN,
    output logic YN
);
`ifdef SYNTHESIS
  sg13g2_nand2_1 u_g (.A(GCK), .B(EN), .Y(YN));
`else
  assign YN = ~(GCK & EN);
`endif
endmodule
