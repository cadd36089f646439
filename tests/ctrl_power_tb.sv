// nova-hush controller: gate-level run of the synthesised (or routed) netlist through a power
// stimulus, for the activity (VCD) that OpenSTA's report_power reads. Icarus Verilog; used by
// flow/ctrl_power.sh and flow/flow.sh.
//
// Stimulus (+stim=FILE): header lines starting with '#' (# test=00, # trim_in=16,
// # period_ns=244.140625), then one line a CLK period, "rst_n comp", the levels just before
// that period's rising edge. Levels are applied a quarter period before the rise.
// +vcd=FILE names the VCD. Prints the periods run and the glitches seen on the switch outputs
// (pulses shorter than 20 ns; the cell models carry 10 ps a primitive, so this is a check of the
// netlist's structure under one delay model, not a timing sign-off).
`timescale 1ns / 1ps

module ctrl_power_tb;
  reg CLK = 1'b0, RST_N = 1'b0, COMP = 1'b0;
  reg [1:0] TEST = 2'b00;
  reg [4:0] TRIM_IN = 5'd16;
  wire RST, SMP, PD, ND, SH1, SH2X, SH3X, SH2S, STO1, STO2, STO3, LR1, LR2, LR3, RA_EN, COMP_CLK;
  wire DVALID, CAL_DONE, CAL_FAIL;
  wire [4:0] PM, NM, T, DOUT;
  wire [3:0] PUP, PDN, NUP, NDN;

  ctrl dut (
      .CLK(CLK), .RST_N(RST_N), .TEST(TEST), .TRIM_IN(TRIM_IN), .COMP(COMP),
      .RST(RST), .SMP(SMP), .PM(PM), .PUP(PUP), .PDN(PDN), .PD(PD), .NM(NM), .NUP(NUP),
      .NDN(NDN), .ND(ND), .SH1(SH1), .SH2X(SH2X), .SH3X(SH3X), .SH2S(SH2S), .STO1(STO1),
      .STO2(STO2), .STO3(STO3), .LR1(LR1), .LR2(LR2), .LR3(LR3), .RA_EN(RA_EN),
      .COMP_CLK(COMP_CLK), .T(T), .DOUT(DOUT), .DVALID(DVALID), .CAL_DONE(CAL_DONE),
      .CAL_FAIL(CAL_FAIL)
  );

  // glitch monitor on the switch outputs
  wire [41:0] sw = {RST, SMP, PM, PUP, PDN, PD, NM, NUP, NDN, ND, SH1, SH2X, SH3X, SH2S,
                    STO1, STO2, STO3, LR1, LR2, LR3, RA_EN, COMP_CLK};
  reg  [41:0] sw_last;
  real t_last[0:41];
  integer glitches = 0, i;
  initial begin
    sw_last = 42'b0;
    for (i = 0; i < 42; i = i + 1) t_last[i] = -1.0e9;
  end
  always @(sw) begin
    for (i = 0; i < 42; i = i + 1)
      if (sw[i] !== sw_last[i] && $realtime > 1.0) begin
        if ($realtime - t_last[i] < 20.0 && sw_last[i] !== 1'bx && sw[i] !== 1'bx) begin
          glitches = glitches + 1;
          if (glitches <= 10) $display("glitch: out bit %0d at %0.3f ns", 54 - (41 - i), $realtime);
        end
        t_last[i] = $realtime;
      end
    sw_last = sw;
  end

  integer fd, code, a, b, nper, tv, tr;
  real period;
  reg [8*256-1:0] line;
  reg [8*256-1:0] fname, vname;
  initial begin
    period = 244.140625;
    nper = 0;
    if (!$value$plusargs("stim=%s", fname)) begin
      $display("error: no +stim=FILE");
      $finish_and_return(2);
    end
    if (!$value$plusargs("vcd=%s", vname)) vname = "ctrl_power.vcd";
    fd = $fopen(fname, "r");
    if (fd == 0) begin
      $display("error: cannot open stimulus");
      $finish_and_return(2);
    end
    // header
    code = $fgets(line, fd);
    $dumpfile(vname);
    $dumpvars(0, dut);
    while (code > 0) begin
      if ($sscanf(line, "# test=%b", tv) == 1) TEST = tv[1:0];
      else if ($sscanf(line, "# trim_in=%d", tr) == 1) TRIM_IN = tr[4:0];
      else if ($sscanf(line, "# period_ns=%f", period) == 1) ;
      else if ($sscanf(line, "%d %d", a, b) == 2) begin
        // one CLK period: levels a quarter period before the rise, rise, fall
        #(period * 0.25);
        RST_N = a[0];
        COMP = b[0];
        #(period * 0.25);
        CLK = 1'b1;
        #(period * 0.5);
        CLK = 1'b0;
        nper = nper + 1;
      end
      code = $fgets(line, fd);
    end
    $fclose(fd);
    #(period * 0.5);
    $display("periods = %0d", nper);
    $display("glitches = %0d", glitches);
    $finish;
  end
endmodule
