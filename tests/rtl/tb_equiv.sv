`timescale 1ns / 1ps
module tb_equiv;
  // tb_equiv: hatch_ctrl against a reference copy of itself (modules renamed *_ref, built by
  // tests/rtl/equiv.py from a git commit), the same inputs to both, every REF cycle compared.
  //
  // The plant is tb_hatch's discrete DCO, divider and TDC, closed around the reference's fc,
  // cb and div_sel, with 0.1 LSB of TDC noise, a phase step of up to +-24 LSB in 1 % of the
  // cycles, a bubble (one comparator flipped) in 5 % and a random 52-bit word in 2 %; fbcnt
  // takes a random Gray step. The register bus runs episodes: with the loop held, random
  // writes of every register (illegal values too), then CTRL with loop_en and random mode
  // bits (dither, delta-sigma, N = 32, canceller, its LMS, band_auto), integer first, the DCO
  // near the integer ratio, then a run with writes of KFRAC and of CTRL's frac_en (the ramp to
  // the fractional ratio and back, band steps where it leaves the fine range) and loop_en only
  // (the others are quasi-static, written with the loop held: register map). With +seq, CTRL.seq_en is set in half the
  // episodes (cold start), where band search and calibration may differ by design.
  // Compared each REF cycle just before its rising edge: e_q and e_c (inside), fc, cb, dth,
  // div_sel; and the other outputs, counted apart. The logic has three REF cycles of latency
  // and a reference with two (make rtl-equiv's REF) has its loop a cycle ahead, so the compare
  // is delayed: each of the loop's signals of the logic in cycle n (e_q, e_c, fc, cb; e_obs,
  // sat_obs, lock, lock_lost and band_fail among the others) against the reference's in
  // cycle n - 1, the values the reference had at the compare before, but fc and cb in the
  // same cycle while the logic's loop is held (its run a cycle late, dut.run_q = 0): a held
  // loop's fc and cb are FC_BASE + INTEG and CB at once in both; the TDC's and the
  // divider's side (dth, div_sel; ds, df, cal_zero, bias_en, frac_on, restart, cal_fail,
  // ready) and prdata in the same cycle (STATUS's and CG_RUN's reads counted apart: their
  // loop flags and gain reach the bus a REF cycle later). +nodelay compares every signal in the same cycle
  // (a reference with three cycles). Prints "mismatch <signal> = n" for each,
  // "cycles = n", "episodes = n", and the cycles in which the reference ran, locked, ran
  // fractional, stepped the ratio or the band. Fixed seed (+seed=n, 1 by default).
  logic        ref_ck = 1'b0, pclk = 1'b0, rst_n = 1'b0, pwrite = 1'b0;
  logic [ 5:0] paddr = '0;
  logic [15:0] pwdata = '0;
  logic [51:0] q = '0;
  logic [ 1:0] fbcnt = '0;
  always #5.0 ref_ck = ~ref_ck;
  always #13.7 pclk = ~pclk;

  logic [15:0] prdata_n, prdata_r;
  logic [ 4:0] cb_n, cb_r;
  logic [ 7:0] fc_n, fc_r;
  logic [ 8:0] ds_n, ds_r, df_n, df_r;
  logic [ 1:0] dth_n, dth_r;
  logic [ 9:0] e_obs_n, e_obs_r;
  logic [11:0] fl_n, fl_r;   // div_sel cal_zero bias_en sat_obs lock lock_lost band_fail frac_on restart cal_fail ready, 0

  hatch_ctrl dut (.ref_ck, .rst_n, .pclk, .pwrite, .paddr, .pwdata, .prdata(prdata_n), .q, .fbcnt,
                  .cb(cb_n), .fc(fc_n), .ds(ds_n), .df(df_n), .dth(dth_n), .div_sel(fl_n[11]),
                  .cal_zero(fl_n[10]), .bias_en(fl_n[9]), .e_obs(e_obs_n), .sat_obs(fl_n[8]),
                  .lock(fl_n[7]), .lock_lost(fl_n[6]), .band_fail(fl_n[5]), .frac_on(fl_n[4]),
                  .restart(fl_n[3]), .cal_fail(fl_n[2]), .ready(fl_n[1]));
  hatch_ctrl_ref ref0 (.ref_ck, .rst_n, .pclk, .pwrite, .paddr, .pwdata, .prdata(prdata_r), .q, .fbcnt,
                  .cb(cb_r), .fc(fc_r), .ds(ds_r), .df(df_r), .dth(dth_r), .div_sel(fl_r[11]),
                  .cal_zero(fl_r[10]), .bias_en(fl_r[9]), .e_obs(e_obs_r), .sat_obs(fl_r[8]),
                  .lock(fl_r[7]), .lock_lost(fl_r[6]), .band_fail(fl_r[5]), .frac_on(fl_r[4]),
                  .restart(fl_r[3]), .cal_fail(fl_r[2]), .ready(fl_r[1]));
  assign fl_n[0] = 1'b0;
  assign fl_r[0] = 1'b0;

  // plant: x in LSB, the reference's controls sampled mid-cycle
  localparam real LSB = 15e-12, TREF = 10e-9, KDCO = 130e3, KCB = 14e6;
  real x = 0.0, f_free = 3.2e9 + 130e3 * 128.0, f;
  int  fc_m = 128, cb_m = 16, n_m = 32;
  function automatic real noise();
    real sum = 0.0;
    for (int i = 0; i < 12; i++) sum += real'($urandom_range(0, 65535)) / 65536.0 - 0.5;
    return 0.1 * sum;
  endfunction
  function automatic logic [51:0] tdc(input real xc);   // tb_hatch's model TDC, ideal thresholds
    logic [51:0] w;
    int i = 0;
    for (int m = 0; m < 12; m++)
      for (int n = 3; n <= 10; n++)
        if (5 * m - 4 * n >= -16 && 5 * m - 4 * n <= 15) begin
          w[i] = xc < real'(5 * m - 4 * n);
          i++;
        end
    return w;
  endfunction
  always @(posedge ref_ck) begin
    logic [51:0] w;
    f = f_free - KDCO * real'(fc_m) - KCB * real'(cb_m - 16);
    if (ref0.run) x = x + (real'(n_m) / f - TREF) / LSB;   // held with the loop, as tb_hatch's
    while (x >= 0.5 * TREF / LSB) x = x - TREF / LSB;
    while (x < -0.5 * TREF / LSB) x = x + TREF / LSB;
    if ($urandom_range(0, 499) == 0) x = x + real'($urandom_range(0, 48)) - 24.0;
    if ($test$plusargs("trace") && cycles < 3000 && cycles % 25 == 0) $display("# t %0d x %.2f fc %0d cb %0d n %0d run %b ctrl %h ffree %.4g e_c %0d norm %h fcb %h fc %0d/%0d/%0d i %h", cycles, x, fc_m, cb_m, n_m, ref0.run, ref0.u_regs.ctrl, f_free, ref0.e_c, ref0.norm, ref0.fc_base_eff, fc_r, ref0.u_pi.fc_reg, ref0.u_pi.fc_next, ref0.u_pi.i_reg);
    w = tdc(x - real'(int'(dth_r)) / 4.0 + noise());
    if ($urandom_range(0, 19) == 0) w[$urandom_range(0, 51)] ^= 1'b1;
    if ($urandom_range(0, 199) == 0) w = {$urandom, $urandom};
    #5 q <= w;                              // the retiming flops: at the falling edge
    fc_m = int'(fc_r);                      // the controls, mid-cycle
    cb_m = int'(cb_r);
    n_m  = 31 + int'(fl_r[11]);
    if ($urandom_range(0, 3) == 0) fbcnt <= fbcnt ^ (fbcnt[0] ^ fbcnt[1] ? 2'b10 : 2'b01);
  end

  // comparison, just before each rising edge
  localparam int NSIG = 9;
  string names[NSIG] = '{"e_q", "e_c", "fc", "cb", "dth", "div_sel", "other_outputs", "prdata",
                         "prdata_status_cg_run"};
  int mism[NSIG] = '{default: 0};
  int cycles = 0, episodes = 0;
  int cov_run = 0, cov_lock = 0, cov_frac = 0, cov_switch = 0, cov_band = 0, cov_sat = 0, cov_lms = 0;
  bit comparing = 1'b0, have_last = 1'b0, nodelay = 1'b0;
  // the reference's loop signals at the last compare (the delayed compare)
  logic [ 7:0] e_q_l;
  logic [10:0] e_c_l;
  logic [ 7:0] fc_l;
  logic [ 4:0] cb_l;
  logic [ 9:0] e_obs_l;
  logic [ 4:0] lp_l;       // sat_obs lock lock_lost band_fail, 0
  localparam logic [11:0] LOOP_FL = 12'b0001_1110_0000;   // fl's sat_obs lock lock_lost band_fail
  always @(posedge ref_ck) if (comparing) begin
    #9.9;
    if (nodelay || !have_last) begin       // the reference's values of this cycle
      e_q_l   = ref0.e_q;
      e_c_l   = ref0.e_c;
      fc_l    = fc_r;
      cb_l    = cb_r;
      e_obs_l = e_obs_r;
      lp_l    = {fl_r[8:5], 1'b0};
    end
    if (have_last || nodelay) begin
      cycles++;
      if (dut.e_q !== e_q_l) mism[0]++;
      if (dut.e_c !== e_c_l) mism[1]++;
      if (fc_n !== (dut.run_q || nodelay ? fc_l : fc_r)) mism[2]++;
      if (cb_n !== (dut.run_q || nodelay ? cb_l : cb_r)) mism[3]++;
      if (dth_n !== dth_r) mism[4]++;
      if (fl_n[11] !== fl_r[11]) mism[5]++;
      if (ds_n !== ds_r || df_n !== df_r || e_obs_n !== e_obs_l || {fl_n[8:5], 1'b0} !== lp_l
          || (fl_n[10:0] & ~LOOP_FL[10:0]) !== (fl_r[10:0] & ~LOOP_FL[10:0])) mism[6]++;
      // STATUS's loop flags and CG_RUN come through the bus's synchroniser, a REF cycle later
      // with three cycles: counted apart
      if (prdata_n !== prdata_r) mism[(paddr == 6'h08 || paddr == 6'h0D) && !nodelay ? 8 : 7]++;
    end
    have_last = 1'b1;
    e_q_l   = ref0.e_q;                    // for the next cycle's compare
    e_c_l   = ref0.e_c;
    fc_l    = fc_r;
    cb_l    = cb_r;
    e_obs_l = e_obs_r;
    lp_l    = {fl_r[8:5], 1'b0};
    // what the reference did: the loop running, locked, fractional, mode-switch and band steps
    cov_run    += int'(ref0.run);
    cov_lock   += int'(fl_r[7]);
    cov_frac   += int'(fl_r[4]);
    cov_switch += int'(ref0.sw);
    cov_band   += int'(ref0.band_busy);
    cov_sat    += int'(fl_r[8]);
    cov_lms    += int'(fl_r[4] && ref0.lms_eff && ref0.canc_eff);
  end

  task automatic wr(input logic [5:0] a, input logic [15:0] d);
    @(negedge pclk);
    paddr = a; pwdata = d; pwrite = 1'b1;
    @(posedge pclk);
    #1 pwrite = 1'b0;
    paddr = 6'($urandom_range(0, 15));       // reads of every address between writes
  endtask

  function automatic logic [15:0] pick(input logic [5:0] a);   // mostly legal values
    case (a)
      6'h01: return 16'($urandom_range(0, 31));
      6'h02: return 16'($urandom_range(16'h6000, 16'hA000));
      6'h03: return 16'($urandom_range(0, 16'h4000)) - 16'h2000;
      6'h06: return $urandom_range(0, 9) == 0 ? 16'($urandom) : 16'($urandom_range(16'h2000, 16'h2A00));
      6'h07: return $urandom_range(0, 9) == 0 ? 16'($urandom_range(0, 70)) : 16'($urandom_range(1, 63));
      6'h09: return 16'($urandom_range(16'h0A00, 16'h0E00));
      6'h0A: return $urandom_range(0, 9) == 0 ? 16'd0 : 16'($urandom_range(16'h6000, 16'h7800));
      6'h0B: return 16'($urandom_range(16'h1400, 16'h1600));
      6'h0C: return 16'($urandom_range(0, 64)) - 16'd32;
      default: return 16'($urandom);
    endcase
  endfunction

  initial begin
    int seed = 1, n_ep = 40, run_len, cb_w = 16;
    bit seq_mode = 1'b0;
    logic [15:0] ctrl;
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("episodes=%d", n_ep));
    seq_mode = $test$plusargs("seq");
    nodelay  = $test$plusargs("nodelay");
    void'($urandom(seed));
    #23 rst_n = 1'b1;
    repeat (4) @(posedge ref_ck);
    comparing = 1'b1;
    for (int ep = 0; ep < n_ep; ep++) begin
      episodes++;
      wr(6'h00, 16'h0000);                   // loop held
      for (int i = 0; i < 12; i++) begin
        logic [5:0] a = 6'($urandom_range(1, 15));
        logic [15:0] d = pick(a);
        wr(a, d);
        if (a == 6'h01) cb_w = int'(d);
      end
      ctrl = 16'($urandom) & 16'h1F5E | 16'h0001;   // loop_en and random mode bits, integer start
      if (seq_mode && $urandom_range(0, 1) == 1) ctrl = ctrl | 16'h2000;
      // the DCO's free frequency puts the wanted ratio within 0.3 band of the band written
      f_free = (31.0 + real'(ctrl[6])) * 1e8 + KDCO * 128.0
               + KCB * (real'(cb_w - 16) + real'($urandom_range(0, 60)) / 100.0 - 0.3);
      x = real'($urandom_range(0, 16)) - 8.0;
      wr(6'h00, ctrl);
      run_len = $urandom_range(200, 1500);
      for (int c = 0; c < run_len; c += 20) begin
        int act;
        repeat (20) @(posedge ref_ck);
        act = $urandom_range(0, 29);
        case (act)
          0: begin                                                    // KFRAC: a ratio change
               logic [15:0] d = pick(6'h07);
               wr(6'h07, d);
             end
          1: wr(6'h00, ctrl ^ 16'h0020);                              // frac_en toggled
          2: wr(6'h00, ctrl & ~16'h0001);                             // loop_en off, and back
          3: wr(6'h00, ctrl);
          4: wr(6'h08, 16'h0001);                                     // STATUS cleared
          default: ;
        endcase
      end
    end
    comparing = 1'b0;
    foreach (names[i]) $display("mismatch %s = %0d", names[i], mism[i]);
    $display("cycles = %0d", cycles);
    $display("# covered: loop running %0d, locked %0d, fractional %0d (canceller adapting %0d), mode-switch steps %0d, band steps %0d, end codes %0d",
             cov_run, cov_lock, cov_frac, cov_lms, cov_switch, cov_band, cov_sat);
    $display("episodes = %0d", episodes);
    $finish;
  end
endmodule
