// nova-hush controller: self-checking Verilator bench with a behavioural analog side.
//
// The DUT is rtl/ctrl_cosim.sv (so the in_v / out_v bit order is checked too); the bench decodes
// out_v from docs/interfaces.md on its own. Each half period it (1) replays the switch changes on
// a charge model of the top plates and the loop filter (breaks first, then makes, as drv.spice
// orders them), (2) checks the outputs against the contract's phase tables, computed here from
// the bench's own decisions and conversion count, and (3) checks the structural rules below.
//
// Analog model (differential, charge conserving, unit capacitor Cu = 1):
//   CDAC 16 units a side (8, 4, 2, 1, half-LSB unit), top-plate parasitic Cp = 0, Cr1 = 4,
//   Cr2 = Cr3 = 2, so C_S = 22, k = 16/22, s = 0.5 V / 22 = 22.7 mV, G0 = C_S / C_LF = 11.
//   Bottom plates relative to VCM: VIN +-vin/2, VCM 0, VREFP +0.5 V, VREFN -0.5 V.
//   RA: a store of pair k leaves v_k = G (v_top + vos_ra), G = G0 (1 + e) (1 + 0.0125 (T - 16)),
//   clipped at +-0.4 V (with a linear RA an overloaded error-feedback loop integrates its residue
//   without bound and never recovers);
//   the gain rises linearly with the trim code, -20 % at code 0 to +18.75 % at code 31 around
//   (1 + e); e is the untrimmed gain error, so g = G / G0 and the ideal code is
//   T* = 16 + (1 / (1 + e) - 1) / 0.0125.
//   Comparator: COMP = 1 when (VTN - VTP) + vos_c > 0, set when COMP_CLK rises, held otherwise.
//
// Structural rules checked at every half period, each scenario (R1, R4):
//   bottoms  : every bottom-plate group of each side is on exactly one of VIN, VCM, VREFP, VREFN
//   smp_rst  : SMP only with RST (bottom-plate sampling)
//   lf_excl  : no share (SH*) with a store (STO*) or a reset (LR*); no LR with STO; SH2X, SH3X,
//              SH2S pairwise exclusive
//   rst_sh   : RST with a share only in P4..P5 of a calibration-style conversion
//   windows  : STO only in P7, LR only in the low half of P6 (or in reset), SH only from P1 to
//              the P6 fall, COMP_CLK only while CLK is low
//   ra_en    : RA_EN exactly when STO1
//   table    : every output equals the contract's phase table
//   dac      : final DAC level at P6 = (w - 15.5) LSB for every normal word (TEST 11 steps aside)
//   dout     : DOUT after each conversion = its word (normal), the probe decision (TEST 10)
//   trial    : T after P4 of each calibration conversion = the contract's two-pass search
`timescale 1ns / 1ps

module ctrl_tb;

  localparam real HALF = 122.0703125;   // 4.096 MHz
  localparam real LSB = 0.0625;
  localparam real S = 0.5 / 22.0;
  localparam real G0 = 11.0;
  localparam real RA_CLIP = 0.4;        // RA output swing limit, differential (1.6 x G0 s)

  // ---------------------------------------------------------------- DUT
  logic clk = 1'b0, rst_n = 1'b0, comp = 1'b0;
  logic [1:0] test = 2'b00;
  logic [4:0] trim_in = 5'd16;
  logic [54:0] ov;
  ctrl_cosim dut (.in_v({clk, rst_n, test, trim_in, comp}), .out_v_hi(ov[54:31]),
                  .out_v_lo(ov[30:0]));

  // decode (docs/interfaces.md, out_v[54] = RST ... out_v[0] = CAL_FAIL)
  wire o_rst = ov[54], o_smp = ov[53];
  wire [4:0] o_pm = ov[52:48];
  wire [3:0] o_pup = ov[47:44], o_pdn = ov[43:40];
  wire o_pd = ov[39];
  wire [4:0] o_nm = ov[38:34];
  wire [3:0] o_nup = ov[33:30], o_ndn = ov[29:26];
  wire o_nd = ov[25];
  wire o_sh1 = ov[24], o_sh2x = ov[23], o_sh3x = ov[22], o_sh2s = ov[21];
  wire o_sto1 = ov[20], o_sto2 = ov[19], o_sto3 = ov[18];
  wire o_lr1 = ov[17], o_lr2 = ov[16], o_lr3 = ov[15];
  wire o_raen = ov[14], o_compclk = ov[13];
  wire [4:0] o_t = ov[12:8], o_dout = ov[7:3];
  wire o_dvalid = ov[2], o_caldone = ov[1], o_calfail = ov[0];

  // ---------------------------------------------------------------- bookkeeping
  int n_checks = 0, n_fail = 0;
  string scen = "";

  function automatic void check(string what, bit ok, string detail = "");
    n_checks++;
    if (!ok) begin
      n_fail++;
      $display("FAIL [%s] %s %s", scen, what, detail);
    end
  endfunction

  // per-scenario violation counters
  int v_bottoms, v_smp, v_lf, v_rstsh, v_win, v_raen, v_table, v_dac, v_dout, v_trial;
  string first_table;

  // ---------------------------------------------------------------- analog state
  real vin = 0.0;                 // differential input, V
  real e_gain = 0.0, vos_c = 0.0, vos_ra = 0.0;
  real v_top = 0.0, c_top = 16.0;
  real v_cr[1:3];
  real c_cr[1:3] = '{4.0, 2.0, 2.0};
  int  att_sign[1:3];             // 0 detached, +1 straight, -1 crossed
  real vb[2][5];                  // bottom voltage: [side P=0 N=1][group 4 (half), 3, 2, 1, 0]
  int  nsz[5] = '{1, 8, 4, 2, 1};  // index 0 = half unit, 1 = group 3, 2 = group 2, ...
  logic [54:0] pv;                // previous outputs

  function automatic real gain_of(int t);
    return G0 * (1.0 + e_gain) * (1.0 + 0.0125 * (real'(t) - 16.0));
  endfunction

  function automatic real t_ideal();
    return 16.0 + (1.0 / (1.0 + e_gain) - 1.0) / 0.0125;
  endfunction

  // connection of bottom group (side, idx) in vector o: 0 none, 1 VIN, 2 VCM, 3 VREFP, 4 VREFN,
  // -1 more than one
  function automatic int conn(logic [54:0] o, int side, int idx);
    int c, n;
    logic smp, m, up, dn;
    smp = o[53];
    if (idx == 0) begin
      m = side == 0 ? o[52] : o[38];
      up = side == 0 ? o[39] : o[25];
      dn = 1'b0;
    end else begin
      m = side == 0 ? o[48 + 4 - idx] : o[34 + 4 - idx];
      up = side == 0 ? o[44 + 4 - idx] : o[30 + 4 - idx];
      dn = side == 0 ? o[40 + 4 - idx] : o[26 + 4 - idx];
    end
    n = int'(smp) + int'(m) + int'(up) + int'(dn);
    if (n > 1) return -1;
    if (n == 0) return 0;
    c = smp ? 1 : m ? 2 : up ? 3 : 4;
    return c;
  endfunction

  function automatic real level(int c, int side);
    case (c)
      1: return side == 0 ? vin / 2.0 : -vin / 2.0;
      2: return 0.0;
      3: return 0.5;
      4: return -0.5;
      default: return 0.0;
    endcase
  endfunction

  // final DAC level in LSB from the bottom connections (VCM-based: +-0.5 V per side)
  function automatic real dac_lsb(logic [54:0] o);
    real q;
    q = 0.0;
    for (int i = 0; i < 5; i++)
      q += real'(nsz[i]) * (level(conn(o, 0, i), 0) - level(conn(o, 1, i), 1));
    return q / 16.0 / LSB;
  endfunction

  // replay the change pv -> ov on the charge model: breaks, then makes
  task automatic replay();
    logic [54:0] o;
    logic [3:1] sh_old, sh_new, sto_old, sto_new, lr_new;
    int sgn_new[1:3];
    o = ov;
    sh_old = {pv[22], pv[23] | pv[21], pv[24]};
    sh_new = {o[22], o[23] | o[21], o[24]};
    sto_old = {pv[18], pv[19], pv[20]};
    sto_new = {o[18], o[19], o[20]};
    lr_new = {o[15], o[16], o[17]};
    sgn_new[1] = 1;
    sgn_new[2] = o[23] ? -1 : 1;
    sgn_new[3] = -1;
    // breaks: detach, end of store
    for (int k = 1; k <= 3; k++) begin
      if (sh_old[k] && !sh_new[k]) begin
        v_cr[k] = att_sign[k] * v_top;
        c_top -= c_cr[k];
        att_sign[k] = 0;
      end
      if (sto_old[k] && !sto_new[k]) begin
        v_cr[k] = gain_of(int'(o_t)) * (v_top + vos_ra);
        if (v_cr[k] > RA_CLIP) v_cr[k] = RA_CLIP;
        if (v_cr[k] < -RA_CLIP) v_cr[k] = -RA_CLIP;
      end
    end
    // makes: top reset, loop-filter reset, attach, bottoms
    if (o[54]) begin
      v_top = 0.0;
    end
    for (int k = 1; k <= 3; k++) begin
      if (lr_new[k]) v_cr[k] = 0.0;
      if (!sh_old[k] && sh_new[k]) begin
        v_top = (c_top * v_top + c_cr[k] * sgn_new[k] * v_cr[k]) / (c_top + c_cr[k]);
        c_top += c_cr[k];
        att_sign[k] = sgn_new[k];
      end
    end
    for (int side = 0; side < 2; side++)
      for (int i = 0; i < 5; i++) begin
        int c;
        real vnew;
        c = conn(o, side, i);
        if (c > 0) begin
          vnew = level(c, side);
          if (!o[54]) v_top += (side == 0 ? 1.0 : -1.0) * real'(nsz[i]) * (vnew - vb[side][i]) / c_top;
          vb[side][i] = vnew;
        end
      end
    if (o[54]) v_top = 0.0;
    pv = o;
  endtask

  // ---------------------------------------------------------------- expected outputs
  // Conversion kinds: 0 normal, 1 calibration, 2 probe. Pack a switch vector in out_v order.
  typedef struct packed {
    logic rst, smp;
    logic [4:0] pm;
    logic [3:0] pup, pdn;
    logic pd;
    logic [4:0] nm;
    logic [3:0] nup, ndn;
    logic nd, sh1, sh2x, sh3x, sh2s, sto1, sto2, sto3, lr1, lr2, lr3, raen, compclk;
  } sw_t;   // 42 bits = out_v[54:13]

  function automatic sw_t reset_state();
    sw_t x;
    x = '0;
    x.rst = 1;
    x.pm = 5'b11111;
    x.nm = 5'b11111;
    x.lr1 = 1;
    x.lr2 = 1;
    x.lr3 = 1;
    return x;
  endfunction

  // p phase 0..7, h 0 high half 1 low half; dd = {d1..d5}; sa share +s; st store +s;
  // pair3 normal conversion uses Cr3; stp TEST 11 step; first: first normal after a mode change
  function automatic sw_t expect_sw(int kind, int p, int h, logic [1:5] dd, bit sa, bit st,
                                    bit pair3, bit stp, bit first);
    sw_t x;
    x = '0;
    if (kind == 0) begin
      if (p == 0 && first && h == 0) begin
        x.rst = 1;
        x.pm = 5'b11111;
        x.nm = 5'b11111;
        return x;
      end
      x.rst = p == 0;
      x.smp = p == 0;
      // groups: index g = 3..0 decided at P(5 - g) from d(4 - g)
      for (int g = 3; g >= 0; g--) begin
        int dp;
        logic dv;
        dp = 5 - g;
        dv = dd[4 - g];
        if (p >= 1 && p < dp) begin
          x.pm[g] = 1;
          x.nm[g] = 1;
        end
        if (p >= dp) begin
          x.pup[g] = dv;
          x.ndn[g] = dv;
          x.pdn[g] = !dv;
          x.nup[g] = !dv;
        end
      end
      if (p >= 6) begin
        x.pd = stp | dd[5];
        x.nd = stp | !dd[5];
      end
      x.pm[4] = (p >= 1) && !x.pd;
      x.nm[4] = (p >= 1) && !x.nd;
      x.sh1 = (p >= 1 && p <= 5) || (p == 6 && h == 0);
      x.sh2x = x.sh1 && !pair3;
      x.sh3x = x.sh1 && pair3;
      x.lr1 = p == 6 && h == 1;
      x.lr2 = x.lr1 && !pair3;
      x.lr3 = x.lr1 && pair3;
      x.sto1 = p == 7;
      x.sto2 = x.sto1 && !pair3;
      x.sto3 = x.sto1 && pair3;
      x.raen = p == 7;
      x.compclk = p >= 1 && p <= 5 && h == 1;
    end else begin
      x.rst = p == 0 || p == 4 || p == 5;
      x.pm = 5'b11111;
      x.nm = 5'b11111;
      if (p >= 1 && p <= 3) begin
        x.pm[1] = 0;
        x.pm[0] = 0;
        x.pdn[1] = sa;
        x.pdn[0] = sa;
        x.pup[1] = !sa;
        x.pup[0] = !sa;
      end
      if (p >= 6) begin
        x.pd = st;
        x.nd = !st;
        x.pm[4] = !st;
        x.nm[4] = st;
      end
      x.sh1 = (p >= 1 && p <= 5) || (p == 6 && h == 0);
      x.sh2s = x.sh1;
      x.lr1 = p == 6 && h == 1;
      x.lr2 = x.lr1;
      x.sto1 = p == 7;
      x.sto2 = p == 7;
      x.raen = p == 7;
      x.compclk = p == 3 && h == 1;
    end
    return x;
  endfunction

  // ---------------------------------------------------------------- bench sequencer state
  int  r;                 // rises since reset release (-1: none yet)
  bit  in_reset, released;
  logic [1:5] dd;         // decisions of the running conversion (COMP at the reading rise)
  bit  dcal;              // COMP read at P4 rise (calibration-style)
  int  t_exp, ta_exp, tb_exp;
  bit  calfail_exp;
  int  caldone_conv, dvalid_conv;
  int  words[$];          // DOUT after each normal conversion (from DVALID on)
  bit  seen[32];
  int  n_steps;
  real v_probe[$];        // top plate in P3 of each probe conversion
  bit  probe_sa[$];

  bit  comp_clk_was = 0;
  int  trans_fd = 0;
  string trans_path;
  bit  trans_seen[string];
  int  stim_fd = 0;
  string stim_path;
  string next_scen = "";
  logic [1:0] next_test;
  logic [4:0] next_trim;
  real next_e, next_vc, next_vr;
  real trim_e[3] = '{-0.04, 0.0, 0.04};
  real trim_vc[2] = '{-4.5e-3, 4.5e-3};
  real trim_vr[2] = '{-1.5e-3, 1.5e-3};
  real fail_e[2] = '{0.35, -0.30};

  function automatic int conv_kind(int n);
    if (test == 2'b01) return 0;
    if (n <= 10) return 1;
    return test == 2'b10 ? 2 : 0;
  endfunction

  function automatic bit f_sa(int n);
    if (n <= 10) return n <= 5;
    return (n % 2) == 0;
  endfunction

  function automatic bit f_st(int n);
    if (n <= 10) return n <= 4;
    return (n % 2) == 1;
  endfunction

  function automatic bit f_stp(int n);
    int m;
    if (test != 2'b11 || n < 11) return 0;
    m = n - 10;
    return (m % 8) == 0;
  endfunction

  function automatic bit f_first(int n);
    return (test == 2'b01 && n == 0) || ((test == 2'b00 || test == 2'b11) && n == 11);
  endfunction

  // structural and table checks of the present outputs
  task automatic check_now(int h);
    sw_t x, got;
    int p, n, kind;
    bit anysh, anysto, anylr;
    got = ov[54:13];
    anysh = o_sh1 | o_sh2x | o_sh3x | o_sh2s;
    anysto = o_sto1 | o_sto2 | o_sto3;
    anylr = o_lr1 | o_lr2 | o_lr3;
    for (int side = 0; side < 2; side++)
      for (int i = 0; i < 5; i++)
        if (conn(ov, side, i) <= 0) v_bottoms++;
    if (o_smp && !o_rst) v_smp++;
    if ((anysh && (anysto || anylr)) || (anylr && anysto) ||
        (o_sh2x && o_sh3x) || (o_sh2x && o_sh2s) || (o_sh3x && o_sh2s)) v_lf++;
    if (o_compclk && clk) v_win++;
    if (o_raen != o_sto1) v_raen++;
    if (!released || r < 0) begin
      x = reset_state();
      if (got != x) begin
        v_table++;
        if (first_table == "") first_table = $sformatf("reset: got %h want %h", got, x);
      end
      if (o_t != 0 || o_dout != 0 || o_dvalid || o_caldone || o_calfail) v_table++;
      return;
    end
    p = r % 8;
    n = r / 8;
    kind = conv_kind(n);
    if (anysh && o_rst && !(kind != 0 && (p == 4 || p == 5))) v_rstsh++;
    if (anysto && p != 7) v_win++;
    if (anylr && !(p == 6 && h == 1)) v_win++;
    if (anysh && !((p >= 1 && p <= 5) || (p == 6 && h == 0))) v_win++;
    x = expect_sw(kind, p, h, dd, f_sa(n), f_st(n), (n % 2) == 1, f_stp(n), f_first(n));
    if (got != x) begin
      v_table++;
      if (first_table == "")
        first_table = $sformatf("conv %0d P%0d half %0d kind %0d: got %h want %h", n, p, h, kind,
                                got, x);
    end
  endtask

  // ---------------------------------------------------------------- time steps
  task automatic after_rise();
    int p, n, kind;
    if (!released) return;
    // decisions read at this rise (COMP set at the preceding fall)
    if (r >= 0) begin
      p = (r + 1) % 8;
      if (p >= 2 && p <= 6) dd[p - 1] = comp;
      if (p == 4) dcal = comp;
    end
    r++;
    p = r % 8;
    n = r / 8;
    kind = conv_kind(n);
    if (p == 0 && n > 0) begin
      // conversion n - 1 ended: its word, probe decision, flags
      int kp;
      kp = conv_kind(n - 1);
      if (kp == 0) begin
        int w;
        w = {dd[1], dd[2], dd[3], dd[4], dd[5]};
        if (o_dout != w[4:0]) begin
          v_dout++;
          $display("  dout conv %0d: %0d want %0d", n - 1, o_dout, w);
        end
        if (o_dvalid) words.push_back(int'(o_dout));
      end else if (kp == 2) begin
        bit dec;
        dec = f_sa(n - 1) ? dcal : !dcal;
        if (o_dout != {4'b0, dec}) v_dout++;
        if (o_dvalid) words.push_back(int'(o_dout));
      end
      if (o_caldone && caldone_conv < 0) caldone_conv = n;
      if (o_dvalid && dvalid_conv < 0) dvalid_conv = n;
    end
    if (n == 0 && p == 0) begin
      if (o_caldone && caldone_conv < 0) caldone_conv = 0;
    end
  endtask

  // calibration trial model (bench side), at the P4 rise of a calibration conversion
  task automatic trial_model(int n);
    bit dec;
    dec = f_sa(n) ? dcal : !dcal;
    if (test == 2'b01) begin
      if (n == 0) t_exp = int'(trim_in);
      return;
    end
    if (n > 10) return;
    if (n == 0) t_exp = 16;
    else if (n <= 5 || (n >= 6 && n <= 10)) begin
      int b;
      b = n <= 5 ? 5 - n : 10 - n;
      t_exp = (t_exp & ~(1 << b)) | (int'(dec) << b);
      if (b > 0) t_exp = t_exp | (1 << (b - 1));
      if (n == 5) begin
        ta_exp = t_exp;
        t_exp = 16;
      end
      if (n == 10) begin
        tb_exp = t_exp;
        t_exp = (ta_exp + tb_exp + 1) / 2;
        calfail_exp = ta_exp == 0 || ta_exp == 31 || tb_exp == 0 || tb_exp == 31;
      end
    end
  endtask

  // one CLK edge; before a rise, the stimulus line (levels just before that rise) is recorded
  task automatic toggle();
    if (!clk && stim_fd != 0) $fdisplay(stim_fd, "%0d %0d", rst_n, comp);
    clk = ~clk;
  endtask

  // inputs of the output decode (for flow/ctrl_hazards.py): q[3:0] lr run nrm sa st stp npar
  // d[5:1]; every distinct transition seen is written to +trans=FILE with its kind
  function automatic string dec_state();
    return $sformatf("%b%b%b%b%b%b%b%b%b", dut.u_ctrl.q, dut.u_ctrl.lr, dut.u_ctrl.run,
                     dut.u_ctrl.nrm, dut.u_ctrl.sa, dut.u_ctrl.st, dut.u_ctrl.stp, dut.u_ctrl.npar,
                     dut.u_ctrl.d);
  endfunction

  task automatic note_trans(string a, string b, string kind);
    string key;
    if (trans_fd == 0 || a == b) return;
    key = {kind, " ", a, " ", b};
    if (trans_seen.exists(key)) return;
    trans_seen[key] = 1;
    $fdisplay(trans_fd, "%s", key);
  endtask

  task automatic half();
    int p, n;
    string sa_, sb_;
    sa_ = dec_state();
    toggle();
    #1;
    sb_ = dec_state();
    note_trans(sa_, sb_, clk ? "rise" : "fall");
    if (clk) after_rise();
    replay();
    // comparator: decides when COMP_CLK rises
    if (o_compclk && !comp_clk_was) comp = ((-v_top) + vos_c) > 0.0;
    comp_clk_was = o_compclk;
    #0;
    note_trans(sb_, dec_state(), "comp");
    check_now(clk ? 0 : 1);
    if (released && r >= 0) begin
      p = r % 8;
      n = r / 8;
      if (clk && p == 4 && conv_kind(n) != 0) begin
        trial_model(n);
        if (int'(o_t) != t_exp) begin
          v_trial++;
          $display("  T conv %0d: %0d want %0d", n, o_t, t_exp);
        end
      end
      if (clk && p == 4 && test == 2'b01 && n == 0) begin
        trial_model(0);
        if (int'(o_t) != t_exp) v_trial++;
      end
      // final DAC level (normal conversions without the TEST 11 step)
      if (clk && p == 6 && conv_kind(n) == 0 && !f_stp(n)) begin
        int w;
        w = {dd[1], dd[2], dd[3], dd[4], dd[5]};
        if (dac_lsb(ov) != real'(w) - 15.5) begin
          v_dac++;
          $display("  dac conv %0d: %f want %f", n, dac_lsb(ov), real'(w) - 15.5);
        end
        seen[w] = 1;
      end
      if (clk && p == 6 && f_stp(n) && o_pd && o_nd) n_steps++;
      // probe top plate after the share and the three units (read in P3, before the decision)
      if (clk && p == 3 && conv_kind(n) == 2) begin
        v_probe.push_back(v_top);
        probe_sa.push_back(f_sa(n));
      end
    end
    #(HALF - 1.0);
  endtask

  task automatic conversions(int nc);
    repeat (nc * 16) half();
  endtask

  // reset asserted dt ns into the next half period, held for nh half periods, released dt2 ns
  // into a low half
  task automatic do_reset(real dt, int nh);
    toggle();
    #1;
    if (clk) after_rise();
    replay();
    check_now(clk ? 0 : 1);
    #(dt);
    rst_n = 1'b0;
    in_reset = 1;
    released = 0;
    #1;
    replay();
    if (next_scen != "") begin
      // a new scenario: its settings apply while RST_N is low (TEST is read at release)
      scen = next_scen;
      next_scen = "";
      test = next_test;
      trim_in = next_trim;
      e_gain = next_e;
      vos_c = next_vc;
      vos_ra = next_vr;
      clear_counters();
      if (scen == "power stimulus" && $value$plusargs("stim=%s", stim_path)) open_stim();
    end
    check_now(clk ? 0 : 1);
    #(HALF - 2.0 - dt);
    repeat (nh) half();
    // release in a low half, 30 ns after the fall
    if (!clk) half();
    toggle();
    #1;
    replay();
    check_now(1);
    #29;
    rst_n = 1'b1;
    in_reset = 0;
    released = 1;
    r = -1;
    caldone_conv = -1;
    dvalid_conv = -1;
    words.delete();
    v_probe.delete();
    probe_sa.delete();
    t_exp = 0;
    #1;
    replay();
    check_now(1);
    #(HALF - 31.0);
  endtask

  // power stimulus file, opened while RST_N is low so that it begins in reset
  task automatic open_stim();
    stim_fd = $fopen(stim_path, "w");
    if (stim_fd == 0) $fatal(1, "cannot write %s", stim_path);
    $fdisplay(stim_fd, "# generated by tests/ctrl_tb.sv, scenario \"power stimulus\" (%s)",
              "scripts/ctrl_bench.sh --stim FILE");
    $fdisplay(stim_fd, "# reset, calibration, 2 + 40 normal conversions of a -2 dBFS 4 kHz sine");
    $fdisplay(stim_fd, "# one line a CLK period: rst_n comp, the levels just before its rise");
    $fdisplay(stim_fd, "# test=00");
    $fdisplay(stim_fd, "# trim_in=16");
    $fdisplay(stim_fd, "# period_ns=244.140625");
  endtask

  task automatic clear_counters();
    v_bottoms = 0; v_smp = 0; v_lf = 0; v_rstsh = 0; v_win = 0; v_raen = 0; v_table = 0;
    v_dac = 0; v_dout = 0; v_trial = 0;
    first_table = "";
    caldone_conv = -1; dvalid_conv = -1;
    words.delete();
    v_probe.delete();
    probe_sa.delete();
    n_steps = 0;
    foreach (seen[i]) seen[i] = 0;
    t_exp = 0; ta_exp = 0; tb_exp = 0; calfail_exp = 0;
  endtask

  task automatic start(string name, logic [1:0] tm, logic [4:0] trim, real e, real vc, real vr);
    next_test = tm;
    next_trim = trim;
    next_e = e;
    next_vc = vc;
    next_vr = vr;
    next_scen = name;
    do_reset(40.0, 6);
  endtask

  task automatic finish_structural();
    check("bottoms: one connection a group", v_bottoms == 0, $sformatf("%0d", v_bottoms));
    check("smp_rst: SMP only with RST", v_smp == 0, $sformatf("%0d", v_smp));
    check("lf_excl: share/store/reset exclusive", v_lf == 0, $sformatf("%0d", v_lf));
    check("rst_sh: RST with a share only in calibration P4..P5", v_rstsh == 0,
          $sformatf("%0d", v_rstsh));
    check("windows: STO P7, LR P6 low, SH P1..P6 fall, COMP_CLK low", v_win == 0,
          $sformatf("%0d", v_win));
    check("ra_en: RA_EN = STO1", v_raen == 0, $sformatf("%0d", v_raen));
    check("table: phase tables", v_table == 0, $sformatf("%0d %s", v_table, first_table));
    check("dout: words and probe decisions", v_dout == 0, $sformatf("%0d", v_dout));
  endtask

  // mean of 16 words at a DC input, 4 discarded (after DVALID)
  task automatic dc_point(real v);
    real m;
    vin = v;
    conversions(4);
    words.delete();
    conversions(16);
    m = 0.0;
    foreach (words[i]) m += real'(words[i]);
    m = words.size() > 0 ? m / real'(words.size()) : -99.0;
    check($sformatf("dc: mean of 16 words at %.3f V", v),
          words.size() == 16 && (m - (v / LSB + 15.5)) <= 0.5 && (v / LSB + 15.5 - m) <= 0.5,
          $sformatf("mean %.3f want %.3f (n %0d)", m, v / LSB + 15.5, words.size()));
  endtask

  task automatic trim_case(real e, real vc, real vr);
    real ti;
    start($sformatf("trim e=%.3f vos_c=%.1fmV vos_ra=%.1fmV", e, vc * 1e3, vr * 1e3), 2'b00, 5'd16,
          e, vc, vr);
    vin = 0.1;
    conversions(14);
    ti = t_ideal();
    check("trim within one code of ideal", (real'(o_t) - ti) <= 1.0 && (ti - real'(o_t)) <= 1.0,
          $sformatf("T %0d ideal %.2f", o_t, ti));
    // a pass may end at code 0 or 31 when offsets and gain error add up beyond the range (R3)
    check("CAL_FAIL exactly when a pass ended at 0 or 31", o_calfail == calfail_exp,
          $sformatf("CAL_FAIL %0d T_A %0d T_B %0d", o_calfail, ta_exp, tb_exp));
    check("trial: two-pass search", v_trial == 0, $sformatf("%0d", v_trial));
    check("CAL_DONE after conversion 10", caldone_conv == 11, $sformatf("%0d", caldone_conv));
    check("DVALID within 20 conversions", dvalid_conv >= 0 && dvalid_conv <= 20 && o_dvalid,
          $sformatf("%0d", dvalid_conv));
    finish_structural();
  endtask

  // ---------------------------------------------------------------- scenarios
  initial begin
    for (int k = 1; k <= 3; k++) begin
      v_cr[k] = 0.0;
      att_sign[k] = 0;
    end
    foreach (vb[i, j]) vb[i][j] = 0.0;
    pv = ov;
    r = -1;
    released = 0;
    in_reset = 1;
    if ($value$plusargs("trans=%s", trans_path)) begin
      trans_fd = $fopen(trans_path, "w");
      if (trans_fd == 0) $fatal(1, "cannot write %s", trans_path);
    end
    #(HALF);

    // TEST 00, ideal gain, no offsets: calibration, then DC inputs
    start("test00 ideal", 2'b00, 5'd16, 0.0, 0.0, 0.0);
    vin = 0.0;
    conversions(21);
    check("T = 16 at ideal gain", o_t == 5'd16, $sformatf("T %0d", o_t));
    check("CAL_DONE after conversion 10", caldone_conv == 11, $sformatf("%0d", caldone_conv));
    check("DVALID at conversion 13 (within 20)", dvalid_conv == 13, $sformatf("%0d", dvalid_conv));
    check("trial: two-pass search", v_trial == 0, $sformatf("%0d", v_trial));
    check("no CAL_FAIL", !o_calfail);
    dc_point(-0.6);
    dc_point(0.03);
    dc_point(0.6);
    dc_point(-0.9);
    dc_point(0.9);
    check("dac: final level (w - 15.5) LSB", v_dac == 0, $sformatf("%0d", v_dac));
    finish_structural();

    // DC with offsets at the trimmed gain
    start("test00 offsets", 2'b00, 5'd16, 0.06, 3.0e-3, -1.0e-3);
    vin = 0.0;
    conversions(21);
    check("trim within one code of ideal", (real'(o_t) - t_ideal()) <= 1.0 &&
          (t_ideal() - real'(o_t)) <= 1.0, $sformatf("T %0d ideal %.2f", o_t, t_ideal()));
    dc_point(-0.6);
    dc_point(0.03);
    dc_point(0.6);
    check("dac: final level (w - 15.5) LSB", v_dac == 0, $sformatf("%0d", v_dac));
    finish_structural();

    // trim landing: comparator offset up to 3 x 1.5 mV, RA offset up to 3 x 0.5 mV
    foreach (trim_e[i])
      foreach (trim_vc[j])
        foreach (trim_vr[k]) trim_case(trim_e[i], trim_vc[j], trim_vr[k]);
    trim_case(-0.12, 1.0e-3, 0.3e-3);
    trim_case(0.12, -1.0e-3, -0.3e-3);
    trim_case(-0.15, 0.0, 0.0);
    trim_case(0.15, 0.0, 0.0);

    // TEST 01: no calibration, T = TRIM_IN, ramp over the full scale: every word
    start("test01 ramp", 2'b01, 5'd21, 1.0 / 1.0625 - 1.0, 0.0, 0.0);   // g = 1 at code 21
    vin = -1.0;
    conversions(3);
    check("T = TRIM_IN", o_t == 5'd21, $sformatf("T %0d", o_t));
    check("CAL_DONE at reset release (conversion 0)", caldone_conv == 0,
          $sformatf("%0d", caldone_conv));
    check("DVALID two conversions after release", dvalid_conv == 2, $sformatf("%0d", dvalid_conv));
    for (int i = 0; i < 400; i++) begin
      vin = -1.0 + 2.0 * real'(i) / 400.0;
      conversions(1);
    end
    begin
      int ns;
      ns = 0;
      foreach (seen[i]) ns += int'(seen[i]);
      check("dac: every word 0..31 seen", ns == 32, $sformatf("%0d words", ns));
    end
    check("dac: final level (w - 15.5) LSB", v_dac == 0, $sformatf("%0d", v_dac));
    check("trial: T loaded from TRIM_IN in conversion 0", v_trial == 0, $sformatf("%0d", v_trial));
    finish_structural();

    // TEST 10: calibration, then +s / -s probes at the final T
    start("test10 probe", 2'b10, 5'd16, 0.03, 0.0, 0.0);
    vin = 0.3;
    conversions(40);
    check("trim within one code of ideal", (real'(o_t) - t_ideal()) <= 1.0 &&
          (t_ideal() - real'(o_t)) <= 1.0, $sformatf("T %0d ideal %.2f", o_t, t_ideal()));
    check("DVALID at conversion 13", dvalid_conv == 13, $sformatf("%0d", dvalid_conv));
    check("trial: two-pass search", v_trial == 0, $sformatf("%0d", v_trial));
    begin
      // g - 1 from consecutive probes: (v+ - v-) / (3 (s+ - s-)), v+ after a +s store
      real gest, gmod;
      int np;
      bit ok;
      ok = v_probe.size() >= 20;
      np = 0;
      gmod = gain_of(int'(o_t)) / G0;
      for (int i = 1; i < v_probe.size(); i++) begin
        real vp, vm;
        vp = probe_sa[i] ? v_probe[i] : v_probe[i - 1];
        vm = probe_sa[i] ? v_probe[i - 1] : v_probe[i];
        gest = 1.0 + (vp - vm) / (3.0 * 2.0 * S);
        if (probe_sa[i] == probe_sa[i - 1]) ok = 0;
        if ((gest - gmod) > 1e-9 || (gmod - gest) > 1e-9) ok = 0;
        np++;
      end
      check("probe: alternate +s/-s, g from v+ - v- equals the model's g", ok,
            $sformatf("%0d probes, g %.5f", np, gmod));
    end
    finish_structural();

    // TEST 11: calibration, then a both-sides half-LSB step every 8th normal conversion
    start("test11 steps", 2'b11, 5'd16, -0.04, 0.0, 0.0);
    vin = 0.2;
    conversions(11 + 40);
    check("steps: conversions 8, 16, 24, 32, 40 after calibration", n_steps == 5,
          $sformatf("%0d steps", n_steps));
    check("dac: final level (w - 15.5) LSB", v_dac == 0, $sformatf("%0d", v_dac));
    check("DVALID at conversion 13", dvalid_conv == 13, $sformatf("%0d", dvalid_conv));
    finish_structural();

    // R9: reset in mid-search (pass B), then a full calibration again
    start("reset mid-search", 2'b00, 5'd16, 0.05, 0.0, 0.0);
    vin = 0.0;
    conversions(7);
    repeat (5) half();            // into P2 of conversion 7
    check("search running before the reset", o_t != 5'd0 && !o_caldone);
    do_reset(57.0, 5);
    check("reset: T, CAL_DONE, DVALID cleared", o_t == 5'd0 && !o_caldone && !o_dvalid &&
          !o_calfail && o_dout == 5'd0);
    conversions(16);
    check("trim within one code of ideal after the reset", (real'(o_t) - t_ideal()) <= 1.0 &&
          (t_ideal() - real'(o_t)) <= 1.0, $sformatf("T %0d ideal %.2f", o_t, t_ideal()));
    check("CAL_DONE after conversion 10 of the new search", caldone_conv == 11,
          $sformatf("%0d", caldone_conv));
    check("trial: two-pass search", v_trial == 0, $sformatf("%0d", v_trial));
    finish_structural();

    // R10: gain out of the trim range, both ways
    foreach (fail_e[i]) begin
      start($sformatf("out of range e=%.2f", fail_e[i]), 2'b00, 5'd16, fail_e[i], 0.0, 0.0);
      vin = 0.0;
      conversions(21);
      check("CAL_FAIL set", o_calfail);
      check("CAL_DONE within 20 conversions", caldone_conv >= 0 && caldone_conv <= 20,
            $sformatf("%0d", caldone_conv));
      check("DVALID rises", dvalid_conv >= 0 && dvalid_conv <= 20, $sformatf("%0d", dvalid_conv));
      check("T = round((T_A + T_B) / 2) and CAL_FAIL as the search", v_trial == 0 &&
            o_calfail == calfail_exp, $sformatf("T %0d", o_t));
      finish_structural();
    end

    // activity for the power flow: reset, calibration, 40 normal conversions of a -2 dBFS 4 kHz
    // sine; with +stim=FILE the bench writes it in the power stimulus format (from reset on)
    start("power stimulus", 2'b00, 5'd16, 0.03, 1.0e-3, 0.3e-3);
    for (int i = 0; i < 11 + 2 + 40; i++) begin
      vin = 0.794 * $sin(2.0 * 3.141592653589793 * 4000.0 * real'(i) / 512000.0);
      conversions(1);
    end
    check("trim within one code of ideal", (real'(o_t) - t_ideal()) <= 1.0 &&
          (t_ideal() - real'(o_t)) <= 1.0, $sformatf("T %0d ideal %.2f", o_t, t_ideal()));
    check("dac: final level (w - 15.5) LSB", v_dac == 0, $sformatf("%0d", v_dac));
    finish_structural();
    if (stim_fd != 0) $fclose(stim_fd);
    stim_fd = 0;

    if (trans_fd != 0) $fclose(trans_fd);
    $display("failures = %0d", n_fail);
    $display("checks = %0d", n_checks);
    if (n_checks == 0) $fatal(1, "no check ran");
    $finish;
  end

endmodule
