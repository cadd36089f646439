// nova-hush controller, co-simulation wrapper for ngspice d_cosim (Verilator through vlnggen).
// One input vector and one output vector, because vlnggen reorders ports. Bit order as in
// docs/interfaces.md; a d_cosim instance lists its nets MSB first.
// The output vector is split in two ports of at most 31 bits: ngspice's Verilator shim reads an
// output bit as (port & (1 << i)) with a 32-bit int, so bits 32 and up of a 55-bit port read
// bits i - 32 (found in an ngspice run of this wrapper). Verilator lists ports of one width
// class in declaration order, so d_cosim sees out_v_hi then out_v_lo: the instance's 55 output
// nets, MSB first, are still out_v[54] ... out_v[0] (build_cosim.sh checks that order).
//   in_v  = {CLK, RST_N, TEST[1:0], TRIM_IN[4:0], COMP}                 in_v[9] = CLK
//   out_v = {RST, SMP, PM[4:0], PUP[3:0], PDN[3:0], PD, NM[4:0], NUP[3:0], NDN[3:0], ND,
//            SH1, SH2X, SH3X, SH2S, STO1, STO2, STO3, LR1, LR2, LR3, RA_EN, COMP_CLK, T[4:0],
//            DOUT[4:0], DVALID, CAL_DONE, CAL_FAIL}                      out_v[54] = RST
`timescale 1ns / 1ps

module ctrl_cosim (
    input  logic [9:0]  in_v,
    output logic [23:0] out_v_hi,   // out_v[54:31]
    output logic [30:0] out_v_lo    // out_v[30:0]
);
  logic [54:0] out_v;
  assign out_v_hi = out_v[54:31];
  assign out_v_lo = out_v[30:0];
  logic RST, SMP, PD, ND, SH1, SH2X, SH3X, SH2S, STO1, STO2, STO3, LR1, LR2, LR3, RA_EN, COMP_CLK;
  logic DVALID, CAL_DONE, CAL_FAIL;
  logic [4:0] PM, NM, T, DOUT;
  logic [3:0] PUP, PDN, NUP, NDN;

  ctrl u_ctrl (
      .CLK(in_v[9]), .RST_N(in_v[8]), .TEST(in_v[7:6]), .TRIM_IN(in_v[5:1]), .COMP(in_v[0]),
      .RST(RST), .SMP(SMP), .PM(PM), .PUP(PUP), .PDN(PDN), .PD(PD), .NM(NM), .NUP(NUP),
      .NDN(NDN), .ND(ND), .SH1(SH1), .SH2X(SH2X), .SH3X(SH3X), .SH2S(SH2S), .STO1(STO1),
      .STO2(STO2), .STO3(STO3), .LR1(LR1), .LR2(LR2), .LR3(LR3), .RA_EN(RA_EN),
      .COMP_CLK(COMP_CLK), .T(T), .DOUT(DOUT), .DVALID(DVALID), .CAL_DONE(CAL_DONE),
      .CAL_FAIL(CAL_FAIL)
  );

  assign out_v = {RST, SMP, PM, PUP, PDN, PD, NM, NUP, NDN, ND,
                  SH1, SH2X, SH3X, SH2S, STO1, STO2, STO3, LR1, LR2, LR3, RA_EN, COMP_CLK, T,
                  DOUT, DVALID, CAL_DONE, CAL_FAIL};
endmodule
