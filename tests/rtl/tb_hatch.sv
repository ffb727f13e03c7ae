`timescale 1ns / 1ps
module tb_hatch;
  // tb_hatch: the logic's test cases. Each case prints "PASS name" or "FAIL name: why";
  // the closing lines give the count. Run by benches/hatch/rtl.py (Verilator --binary --timing).
  //
  // The model TDC here is independent of tdc_map_pkg: it enumerates the comparators
  // (m, n), m = 0..11, n = 3..10, 5m - 4n in -16..+15, in ascending (m, n), and sets
  // q[i] = 1 when x < 5m - 4n. The closed-loop cases run a discrete-time DCO, divider and
  // TDC: x[k+1] = x[k] + (N / f - Tref) / LSB with f = f_free - KDCO x fc - KCB x (cb - 16),
  // N = 31 + div_sel, fc and cb sampled mid-cycle, x taken to the nearest REF edge (FB is
  // periodic); TDC noise of 0.1 LSB rms where a case asks for it.
  // Start-up cases add: the Vernier lines, tauS = KC (A + B / (431 - j(ds))) and tauF the same
  // with the fast line's A, B and MF (ps; vdl_line's DAC law, KC the corner's common scale), each
  // comparator's threshold m tauS - n tauF plus an offset; cal_zero, which gives the TDC the
  // offset alone; restart, which holds the counters (no FB) and puts the first FB after its
  // release at a chosen point x_rel; fbcnt, the Gray count of FB edges before each REF edge.
  import tdc_map_pkg::*;

  // plan figures
  localparam real LSB    = 15e-12;      // s
  localparam real TREF   = 10e-9;       // s
  localparam real KDCO   = 130e3;       // Hz per fine code
  localparam real FDCO   = 3.2e9;       // Hz, N = 32
  localparam real KCB    = 14e6;        // Hz per coarse band
  localparam real G      = LSB * FDCO / TREF / KDCO;   // 36.92 fine codes per LSB
  localparam int  NORM_Q88 = 'h24EC;    // round(G x 256)

  // bookkeeping
  int n_tests = 0, n_fail = 0;
  task automatic report(input string name, input bit ok, input string why);
    n_tests++;
    if (ok) $display("PASS %s", name);
    else begin
      n_fail++;
      $display("FAIL %s: %s", name, why);
    end
  endtask

  function automatic real fabs(input real v);
    return v < 0.0 ? -v : v;
  endfunction

  // model TDC
  real thr[52];                         // threshold of q[i], LSB
  int  cm[52], cn[52];                  // its slow and fast tap
  initial begin : build_map
    automatic int i = 0;
    for (int m = 0; m < 12; m++)
      for (int n = 3; n <= 10; n++)
        if (5 * m - 4 * n >= -16 && 5 * m - 4 * n <= 15) begin
          if (i < 52) begin thr[i] = real'(5 * m - 4 * n); cm[i] = m; cn[i] = n; end
          i++;
        end
    if (i != 52) $fatal(1, "model TDC: %0d comparators, expected 52", i);
  end

  // the lines (off: the ideal thresholds above)
  bit  line_on = 1'b0;
  // delay A + B / (431 - j), j = 96 r + f of the code ds = 128 r + f (vdl_line's DAC leaves
  // 431 - j units); A, B fitted to the tdc bench's tt runs of each line loaded as in the TDC
  // (within 1.5 ps over codes 0..511). 74.5 ps at ds = 314, 59.7 ps at df = 282 (KC = MF = 1)
  real KC = 1.0, MF = 1.0;              // the corner's common scale, the fast line's own
  real tdc_offs = 0.0;                  // LSB
  int  ds_now = 0, df_now = 0;

  function automatic real j_code(input int c);
    return real'((c >> 7) * 96 + (c & 127));
  endfunction
  function automatic real tau_s(input int c);
    return KC * (39.95 + 6251.3 / (431.0 - j_code(c)));
  endfunction
  function automatic real tau_f(input int c);
    return KC * MF * (35.35 + 5192.2 / (431.0 - j_code(c)));
  endfunction

  function automatic logic [51:0] tdc_model(input real x);   // x = t_stop - t_start, LSB
    logic [51:0] q;
    real ts = tau_s(ds_now), tf = tau_f(df_now);
    for (int i = 0; i < 52; i++)
      q[i] = line_on ? (x * 15.0 < real'(cm[i]) * ts - real'(cn[i]) * tf) : (x < thr[i]);
    return q;
  endfunction

  // the comparator that configuration c uses for threshold t (from the model, by threshold)
  function automatic int cmp_of(input int c, input int t);
    int j = TMIN + NTHR - 1 - t;        // CFGc[6j +: 6] holds threshold TMAX - j
    case (c)
      0: return int'(CFG0[6*j +: 6]);
      1: return int'(CFG1[6*j +: 6]);
      2: return int'(CFG2[6*j +: 6]);
      default: return int'(CFG3[6*j +: 6]);
    endcase
  endfunction

  // unit under test: decoder
  logic        [51:0] d_q;
  logic        [ 1:0] d_cfg, d_dth;
  logic signed [ 4:0] d_code;
  logic signed [ 7:0] d_eq;
  logic               d_sat;
  logic [15:0] d_n8;
  tdc_count  u_cnt (.q(d_q), .cfg(d_cfg), .n8(d_n8));
  tdc_decode u_dec (.n8(d_n8), .dth(d_dth), .code(d_code), .e_q(d_eq), .sat(d_sat));

  // clocks
  logic ref_ck = 1'b0, pclk = 1'b0;
  always #5.0 ref_ck = ~ref_ck;         // 100 MHz
  always #13.7 pclk = ~pclk;            // 36.5 MHz, asynchronous to ref_ck

  // units: cfg_dsm, frac_acc
  logic       u_rst_n = 1'b0;
  logic       s_en = 1'b0;
  logic [1:0] s_fixed = 2'd0, s_cfg;
  cfg_dsm u_dsm (.clk(ref_ck), .rst_n(u_rst_n), .en(s_en), .cfg_fixed(s_fixed), .cfg(s_cfg));

  logic       a_en = 1'b0, a_nsel = 1'b0, a_div;
  logic [5:0] a_k = 6'd1;
  logic       a_active, a_go, a_sw, a_sw_up, a_room_up, a_room_dn;
  logic [5:0] a_res;
  frac_acc u_frac (.clk(ref_ck), .rst_n(u_rst_n), .run(1'b1), .en(a_en), .k(a_k), .nsel(a_nsel), .follow(1'b1), .fc(8'd128),
                   .hold(1'b0), .div_sel(a_div), .active(a_active), .res(a_res), .go(a_go), .sw(a_sw),
                   .sw_up(a_sw_up), .room_up(a_room_up), .room_dn(a_room_dn), .pending());

  // top: hatch_ctrl
  logic        rst_n = 1'b0, pwrite = 1'b0;
  logic [ 5:0] paddr = '0;
  logic [15:0] pwdata = '0, prdata;
  logic [51:0] q = '0;
  logic [ 4:0] cb;
  logic [ 7:0] fc;
  logic [ 8:0] ds, df;
  logic [ 1:0] dth;
  logic        div_sel, cal_zero, bias_en, sat_obs;
  logic [ 9:0] e_obs;
  logic        lock, lock_lost, band_fail, frac_on, restart, cal_fail, ready;
  logic [ 1:0] fbcnt = 2'b00;
  hatch_ctrl dut (.ref_ck, .rst_n, .pclk, .pwrite, .paddr, .pwdata, .prdata, .q, .fbcnt,
                  .cb, .fc, .ds, .df, .dth, .div_sel, .cal_zero, .bias_en, .e_obs, .sat_obs,
                  .lock, .lock_lost, .band_fail, .frac_on, .restart, .cal_fail, .ready);

  localparam logic [5:0] A_CTRL = 6'h00, A_CB = 6'h01, A_FC_BASE = 6'h02, A_INTEG = 6'h03,
                         A_DS = 6'h04, A_DF = 6'h05, A_NORM = 6'h06, A_KFRAC = 6'h07,
                         A_STATUS = 6'h08, A_KN = 6'h09, A_BSTEP = 6'h0A, A_CG = 6'h0B,
                         A_OFFS = 6'h0C, A_CG_RUN = 6'h0D;
  localparam int KN_Q88    = 'h0C05;     // 12.02 fine codes per 1/64 of N: 100 MHz / 64 / KDCO
  localparam int BSTEP_Q88 = 'h6BB3;     // 107.7 fine codes per band: KCB / KDCO
  localparam int CG_Q58    = 'h14D5;     // 20.83: Tdco / LSB at 3.2 GHz
  // CTRL bits
  localparam int LOOP_EN = 0, DITHER_EN = 1, DSM_EN = 2, CAL_ZERO = 3, BIAS_EN = 4,
                 FRAC_EN = 5, NSEL = 6, CANC_EN = 10, CANC_LMS = 11, BAND_AUTO = 12, SEQ_EN = 13;

  task automatic bus_write(input logic [5:0] a, input logic [15:0] d);
    @(negedge pclk);
    paddr = a; pwdata = d; pwrite = 1'b1;
    @(posedge pclk);
    #1 pwrite = 1'b0;
  endtask

  task automatic bus_read(input logic [5:0] a, output logic [15:0] d);
    @(negedge pclk);
    paddr = a;
    #1 d = prdata;
  endtask

  // model DCO, divider, TDC
  // At each ref_ck rising edge k (TDC start): x advances by the FB period of the interval
  // just ended (fine code sampled mid-interval), a pending reference phase step is added,
  // and the conversion sees x - dth/4 (dth applied at this edge). q is driven at the
  // falling edge, as the retiming flops do.
  bit  model_on = 1'b0;                 // x evolves (closed loop); else x held
  bit  tdc_noise = 1'b0;                // 1.5 ps rms on each conversion (the plan's TDC noise)
  // about normal, 0.1 LSB rms: the sum of 12 uniforms on [-0.5, 0.5) has unit variance
  function automatic real noise();
    real sum = 0.0;
    for (int i = 0; i < 12; i++) sum += real'($urandom_range(0, 65535)) / 65536.0 - 0.5;
    return 0.1 * sum;
  endfunction
  real x = 0.0, x_conv = 0.0, step_pending = 0.0;
  real f_free = FDCO + KDCO * 128.0;    // fc = 128, cb = 16 gives 3.2 GHz
  real f_off = 0.0;                     // the DCO this much slow (the bias settling), Hz
  int  fc_mid = 128, cb_mid = 16, n_mid = 32;
  real f_dco = FDCO;                    // frequency of the period just ended
  int  dth_start = 0;
  real x_rel = 0.0;                     // first FB after a restart's release, LSB
  bit  held = 1'b0, held_last = 1'b0;   // restart seen at this edge, at the last
  int  fb_count = 0;                    // FB edges before this REF edge
  real fb_next = 0.0;                   // time of the next FB edge from this REF edge, s
  always @(posedge ref_ck) begin
    f_dco = f_free - KDCO * real'(fc_mid) - KCB * real'(cb_mid - 16) - f_off;
    held_last = held;
    held = (restart === 1'b1);
    if (model_on) x = x + (real'(n_mid) / f_dco - TREF) / LSB;
    if (held_last && !held) x = x_rel;  // the counters start from their load state
    // FB is periodic: the REF edge it is compared with is the nearest one (cycle slips)
    while (x >= 0.5 * TREF / LSB) x = x - TREF / LSB;
    while (x < -0.5 * TREF / LSB) x = x + TREF / LSB;
    x = x + step_pending;
    step_pending = 0.0;
    dth_start = int'(dth);
    x_conv = x - real'(dth_start) / 4.0 + (tdc_noise ? noise() : 0.0);
    if (held) x_conv = 100.0;           // no FB: the stop never comes
    if (cal_zero === 1'b1) x_conv = tdc_offs - real'(dth_start) / 4.0 + (tdc_noise ? noise() : 0.0);
    else if (line_on) x_conv = x_conv + tdc_offs;
    // fbcnt: FB edges counted up to this edge
    if (held) fb_next = 1.0;
    else begin
      if (held_last) fb_next = x_rel * LSB;
      else fb_next = fb_next - TREF;
      while (fb_next < 0.0) begin fb_count++; fb_next = fb_next + real'(n_mid) / f_dco; end
    end
    fbcnt <= 2'(fb_count) ^ (2'(fb_count) >> 1);
  end
  always @(negedge ref_ck) begin
    fc_mid = int'(fc);
    cb_mid = int'(cb);
    ds_now = int'(ds);
    df_now = int'(df);
    n_mid = 31 + int'(div_sel);         // the counters sample div_sel mid-count (DR-6)
    q = tdc_model(x_conv);
  end

  // dth may change only at a ref_ck falling edge
  real t_fall = -1.0;
  bit  dth_watch = 1'b0;
  int  dth_bad = 0, dth_changes = 0;
  always @(negedge ref_ck) t_fall = $realtime;
  always @(dth)
    if (dth_watch) begin
      dth_changes++;
      if ($realtime != t_fall || ref_ck !== 1'b0) dth_bad++;
    end

  // test cases
  // DR-1: every code -16..+15 decodes in every configuration, thresholds walked
  task automatic t_dr1_all_codes();
    bit ok = 1; string why = "";
    d_dth = 2'd0;
    for (int c = 0; c < 4; c++)
      for (int k = -16; k <= 15; k++)
        foreach (offs[i]) begin
          d_cfg = 2'(c);
          d_q = tdc_model(real'(k) + offs[i]);
          #1;
          if (d_code !== 5'(k) || d_eq !== 8'(4 * k + 2)) begin
            ok = 0; why = $sformatf("cfg %0d x %.2f: code %0d e_q %0d", c, real'(k) + offs[i], d_code, d_eq);
          end
        end
    report("dr1_all_codes_all_configs", ok, why);
  endtask
  real offs[3] = '{0.02, 0.5, 0.98};

  // the dither is subtracted: each reading within 1/2 LSB, the four averaged within 1/8
  task automatic t_dither_subtraction();
    bit ok = 1; string why = "";
    for (int c = 0; c < 4; c++)
      for (real xt = -15.0; xt < 14.99; xt += 0.0625) begin
        real sum = 0.0;
        for (int dd = 0; dd < 4; dd++) begin
          d_cfg = 2'(c); d_dth = 2'(dd);
          d_q = tdc_model(xt - real'(dd) / 4.0);
          #1;
          sum += real'(d_eq) / 4.0;
          if (real'(d_eq) / 4.0 - xt > 0.5 || xt - real'(d_eq) / 4.0 > 0.5) begin
            ok = 0; why = $sformatf("cfg %0d x %.4f dth %0d: e %.2f", c, xt, dd, real'(d_eq) / 4.0);
          end
        end
        if (sum / 4.0 - xt > 0.1251 || xt - sum / 4.0 > 0.1251) begin
          ok = 0; why = $sformatf("cfg %0d x %.4f: mean %.4f", c, xt, sum / 4.0);
        end
      end
    report("tdc_dither_subtraction", ok, why);
  endtask

  // a flipped comparator moves the code by one at most, and unused ones not at all
  task automatic t_bubble();
    bit ok = 1; string why = "";
    d_dth = 2'd0;
    for (int c = 0; c < 4; c++)
      for (int k = -14; k <= 13; k++) begin
        logic [51:0] base = tdc_model(real'(k) + 0.5);
        for (int t = k - 2; t <= k + 2; t++) begin   // around the transition (k..k+1)
          int i = cmp_of(c, t);
          d_cfg = 2'(c);
          d_q = base ^ (52'd1 << i);
          #1;
          if (int'(d_code) - k > 1 || k - int'(d_code) > 1) begin
            ok = 0; why = $sformatf("cfg %0d code %0d bubble at threshold %0d: %0d", c, k, t, d_code);
          end
        end
        for (int i = 0; i < 52; i++) begin   // comparators that configuration c does not use
          bit used = 0;
          for (int t = -16; t <= 15; t++) if (cmp_of(c, t) == i) used = 1;
          if (!used) begin
            d_cfg = 2'(c);
            d_q = base ^ (52'd1 << i);
            #1;
            if (d_code !== 5'(k)) begin
              ok = 0; why = $sformatf("cfg %0d code %0d: unused q[%0d] moved it", c, k, i);
            end
          end
        end
      end
    report("tdc_bubble_tolerance", ok, why);
  endtask

  // saturation at both ends, none inside
  task automatic t_saturation();
    bit ok = 1; string why = "";
    d_dth = 2'd0;
    for (int c = 0; c < 4; c++) begin
      d_cfg = 2'(c);
      d_q = tdc_model(-25.0); #1;
      if (d_code !== -5'sd16 || d_sat !== 1'b1) begin ok = 0; why = $sformatf("cfg %0d low end", c); end
      d_q = tdc_model(25.0); #1;
      if (d_code !== 5'sd15 || d_sat !== 1'b1) begin ok = 0; why = $sformatf("cfg %0d high end", c); end
      for (int k = -16; k <= 14; k++) begin
        d_q = tdc_model(real'(k) + 0.5); #1;
        if (d_sat !== 1'b0) begin ok = 0; why = $sformatf("cfg %0d code %0d flagged", c, k); end
      end
    end
    report("tdc_saturation_both_ends", ok, why);
  endtask

  // DR-3: cfg_dsm over 4096 cycles
  int seq[4096];
  task automatic t_dsm();
    int cnt[4] = '{0, 0, 0, 0};
    int sum = 0, shortest = 0;
    bit ok;
    string why;
    s_en = 1'b1;
    repeat (8) @(posedge ref_ck);
    for (int n = 0; n < 4096; n++) begin
      @(posedge ref_ck); #1;
      seq[n] = int'(s_cfg);
      cnt[s_cfg]++;
      sum += int'(s_cfg);
    end
    ok = cnt[0] > 0 && cnt[1] > 0 && cnt[2] > 0 && cnt[3] > 0;
    report("dsm_all_four_configurations", ok,
           $sformatf("counts %0d %0d %0d %0d", cnt[0], cnt[1], cnt[2], cnt[3]));
    $display("# cfg_dsm counts %0d %0d %0d %0d, mean %.4f", cnt[0], cnt[1], cnt[2], cnt[3], real'(sum) / 4096.0);
    report("dsm_mean_1p5", real'(sum) / 4096.0 > 1.49 && real'(sum) / 4096.0 < 1.51,
           $sformatf("mean %.4f", real'(sum) / 4096.0));
    for (int p = 63; p >= 1; p--) begin            // a period p repeats the whole sequence
      bit periodic = 1;
      for (int n = 0; n + p < 4096; n++) if (seq[n] != seq[n + p]) begin periodic = 0; break; end
      if (periodic) shortest = p;
    end
    why = $sformatf("period %0d", shortest);
    report("dsm_no_period_below_64", shortest == 0, why);
    s_en = 1'b0;
    ok = 1;
    for (int c = 0; c < 4; c++) begin
      s_fixed = 2'(c);
      repeat (2) @(posedge ref_ck); #1;
      if (s_cfg !== 2'(c)) ok = 0;
    end
    report("dsm_disabled_fixed_configuration", ok, "cfg does not follow cfg_fixed");
  endtask

  // frac_acc: mean k/64 over 64 cycles, carry to div_sel in one cycle, integer mode
  task automatic t_frac();
    int ks[6] = '{1, 3, 17, 32, 45, 63};
    bit ok = 1, ok_lat = 1, ok_int = 1;
    string why = "";
    foreach (ks[i]) begin
      int ones = 0;
      a_en = 1'b0;
      while (a_active) @(posedge ref_ck);        // leaving waits for residue 32 (SR-3)
      a_k = 6'(ks[i]);
      repeat (2) @(posedge ref_ck);
      a_en = 1'b1;                                 // the ratio ramps to k by 1/64 a step
      while (!(a_active && u_frac.k_run == a_k)) @(posedge ref_ck);
      repeat (3) @(posedge ref_ck);
      for (int n = 0; n < 64; n++) begin
        logic carry_before;
        #1 carry_before = u_frac.carry;
        @(posedge ref_ck); #1;
        if (a_div !== carry_before) ok_lat = 0;
        ones += int'(a_div);
      end
      if (ones != ks[i]) begin ok = 0; why = $sformatf("k %0d: %0d of 64", ks[i], ones); end
    end
    report("frac_mean_k_over_64", ok, why);
    report("frac_carry_latency_one_cycle", ok_lat, "div_sel is not the carry of the cycle before");
    a_en = 1'b0;
    while (a_active) @(posedge ref_ck);
    for (int s = 0; s < 2; s++) begin
      a_nsel = 1'(s);
      repeat (2) @(posedge ref_ck);
      for (int n = 0; n < 8; n++) begin
        @(posedge ref_ck); #1;
        if (a_div !== 1'(s) || u_frac.acc !== 6'd32) ok_int = 0;
      end
    end
    report("frac_integer_mode_nsel", ok_int, "div_sel != nsel or accumulator not held at 32");
  endtask

  // register block: reset values, read-back, illegal writes
  task automatic t_regs();
    logic [15:0] d;
    bit ok = 1;
    string why = "";
    logic [5:0]  addrs[9] = '{A_CTRL, A_CB, A_FC_BASE, A_INTEG, A_DS, A_DF, A_NORM, A_KFRAC, A_STATUS};
    logic [15:0] rst_v[9] = '{16'h0000, 16'h0010, 16'h8000, 16'h0000, 16'h0000, 16'h0000, 16'h24EC, 16'h0020, 16'h0000};
    logic [15:0] wr_v[8]  = '{16'hDF7A, 16'hFFF5, 16'h5A5A, 16'hA5C3, 16'hFEAD, 16'hF0B7, 16'h1234, 16'h002B};
    logic [15:0] rd_v[8]  = '{16'h1F7A, 16'h0015, 16'h5A5A, 16'hA5C3, 16'h00AD, 16'h00B7, 16'h1234, 16'h002B};
    foreach (addrs[i]) begin
      bus_read(addrs[i], d);
      if (d !== rst_v[i]) begin ok = 0; why = $sformatf("0x%02h resets to 0x%04h", addrs[i], d); end
    end
    report("regs_reset_values", ok, why);
    ok = 1;
    for (int i = 0; i < 8; i++) begin
      bus_write(addrs[i], wr_v[i]);
      bus_read(addrs[i], d);
      if (d !== rd_v[i]) begin ok = 0; why = $sformatf("0x%02h reads 0x%04h", addrs[i], d); end
    end
    bus_read(A_STATUS, d);
    if (d[0] !== 1'b0) begin ok = 0; why = "legal writes flagged"; end
    report("regs_write_read_back", ok, why);
    bus_write(A_CTRL, 16'h0000);
    // illegal k: 0 and 64 refused and flagged; writing 1 to STATUS.bit0 clears the flag
    ok = 1;
    bus_write(A_KFRAC, 16'd21);
    bus_write(A_KFRAC, 16'd0);
    bus_read(A_KFRAC, d);  if (d !== 16'd21) begin ok = 0; why = "k = 0 stored"; end
    bus_read(A_STATUS, d); if (d[0] !== 1'b1) begin ok = 0; why = "k = 0 not flagged"; end
    bus_write(A_STATUS, 16'h0000);
    bus_read(A_STATUS, d); if (d[0] !== 1'b1) begin ok = 0; why = "cleared by writing 0"; end
    bus_write(A_STATUS, 16'h0001);
    bus_read(A_STATUS, d); if (d[0] !== 1'b0) begin ok = 0; why = "not cleared by writing 1"; end
    bus_write(A_KFRAC, 16'd64);
    bus_read(A_KFRAC, d);  if (d !== 16'd21) begin ok = 0; why = "k = 64 stored"; end
    bus_read(A_STATUS, d); if (d[0] !== 1'b1) begin ok = 0; why = "k = 64 not flagged"; end
    bus_write(A_STATUS, 16'h0001);
    bus_write(A_KFRAC, 16'd63);
    bus_read(A_KFRAC, d);  if (d !== 16'd63) begin ok = 0; why = "k = 63 refused"; end
    bus_read(A_STATUS, d); if (d[0] !== 1'b0) begin ok = 0; why = "k = 63 flagged"; end
    report("regs_illegal_k_refused_flagged", ok, why);
    ok = 1;
    bus_write(6'h0F, 16'h1234);
    bus_read(A_STATUS, d); if (d[0] !== 1'b1) begin ok = 0; why = "write to 0x0F not flagged"; end
    bus_read(6'h0F, d);    if (d !== 16'h0000) begin ok = 0; why = "0x0F reads non-zero"; end
    bus_write(A_STATUS, 16'h0001);
    report("regs_unmapped_write_flagged", ok, why);
  endtask

  function automatic int fc_expect(input int base_q88, input int integ_q88);
    int v = (base_q88 + integ_q88) >>> 8;
    return v < 0 ? 0 : (v > 255 ? 255 : v);
  endfunction

  // loop_en = 0: the outputs are the written values at once
  task automatic t_preload();
    bit ok = 1;
    string why = "";
    int bases[4] = '{'h8000, 'h3C80, 'hF000, 'h0100};
    int integs[4] = '{0, -'h0A40, 'h7F00, -'h4000};
    bus_write(A_CTRL, 16'(1 << CAL_ZERO | 1 << BIAS_EN | 1 << NSEL));
    bus_write(A_CB, 16'd23);
    bus_write(A_DS, 16'h1A5);
    bus_write(A_DF, 16'h05A);
    foreach (bases[i]) begin
      bus_write(A_FC_BASE, 16'(bases[i]));
      bus_write(A_INTEG, 16'(integs[i]));   // checked 1 ns after the write's pclk edge
      if (int'(fc) != fc_expect(bases[i], integs[i])) begin
        ok = 0; why = $sformatf("fc %0d, expected %0d", fc, fc_expect(bases[i], integs[i]));
      end
    end
    repeat (3) @(posedge ref_ck); #1;
    if (cb !== 5'd23 || ds !== 9'h1A5 || df !== 9'h05A || cal_zero !== 1'b1 || bias_en !== 1'b1 || div_sel !== 1'b1) begin
      ok = 0; why = "cb, ds, df, cal_zero, bias_en or div_sel differ from the registers";
    end
    bus_write(A_CTRL, 16'h0000);
    repeat (3) @(posedge ref_ck); #1;
    if (cal_zero !== 1'b0 || bias_en !== 1'b0 || div_sel !== 1'b0) begin ok = 0; why = "CTRL cleared, outputs not"; end
    report("preload_outputs_with_loop_held", ok, why);
  endtask

  // loop_en reaches the loop after exactly two ref_ck rising edges
  task automatic t_loop_en_sync();
    int edges = 0;
    bit ok;
    bus_write(A_CTRL, 16'h0000);
    repeat (4) @(posedge ref_ck);
    #2;                                            // the write lands away from a ref_ck edge
    @(negedge pclk);
    while ($realtime - 10.0 * $floor($realtime / 10.0) < 2.0 || $realtime - 10.0 * $floor($realtime / 10.0) > 3.5) #0.5;
    paddr = A_CTRL; pwdata = 16'(1 << LOOP_EN); pwrite = 1'b1;
    @(posedge pclk);
    #0.1 pwrite = 1'b0;
    while (dut.run !== 1'b1 && edges < 10) begin
      @(posedge ref_ck); #0.1;
      edges++;
    end
    ok = edges == 2;
    report("loop_en_synchroniser_two_edges", ok, $sformatf("%0d edges", edges));
    bus_write(A_CTRL, 16'h0000);
  endtask

  // dth: changes only at falling edges, takes all four values, 0 when the dither is off
  task automatic t_dth_edges();
    int seen[4] = '{0, 0, 0, 0};
    bit ok;
    bus_write(A_CTRL, 16'(1 << DITHER_EN));
    repeat (4) @(posedge ref_ck);
    dth_bad = 0; dth_changes = 0; dth_watch = 1'b1;
    for (int n = 0; n < 1000; n++) begin
      @(posedge ref_ck); #0.5;
      seen[dth]++;
    end
    dth_watch = 1'b0;
    ok = dth_bad == 0 && dth_changes > 500 && seen[0] > 150 && seen[1] > 150 && seen[2] > 150 && seen[3] > 150;
    report("dth_changes_on_falling_edges_only", ok,
           $sformatf("%0d of %0d changes off a falling edge; values %0d %0d %0d %0d",
                     dth_bad, dth_changes, seen[0], seen[1], seen[2], seen[3]));
    bus_write(A_CTRL, 16'h0000);
    repeat (3) @(posedge ref_ck);
    ok = 1;
    for (int n = 0; n < 50; n++) begin @(posedge ref_ck); #0.5; if (dth !== 2'd0) ok = 0; end
    report("dth_zero_when_dither_off", ok, "dth not 0");
  endtask

  // the top decodes each conversion with the dither applied at its own start edge
  task automatic t_dither_alignment();
    bit ok = 1;
    string why = "";
    real xs[3] = '{3.3, -7.85, 0.6};
    bus_write(A_CTRL, 16'(1 << DITHER_EN | 1 << DSM_EN));
    foreach (xs[i]) begin
      real sum = 0.0;
      model_on = 1'b0; x = xs[i];
      repeat (4) @(posedge ref_ck);
      for (int n = 0; n < 256; n++) begin
        int dd, expect_eq;
        @(posedge ref_ck); #0.2;
        dd = dth_start;                            // applied at this start edge
        expect_eq = 4 * int'($floor(xs[i] - real'(dd) / 4.0)) + 2 + dd;
        @(posedge ref_ck);                         // q registered raw at the next rising edge,
        @(posedge ref_ck); #0.2;                   // e_obs at the one after (three cycles)
        if (int'($signed(e_obs)) != expect_eq) begin
          ok = 0; why = $sformatf("x %.2f dth %0d: e_obs %0d, expected %0d", xs[i], dd, $signed(e_obs), expect_eq);
        end
        sum += real'($signed(e_obs)) / 4.0;
      end
      if (sum / 256.0 - xs[i] > 0.2 || xs[i] - sum / 256.0 > 0.2) begin
        ok = 0; why = $sformatf("x %.2f: mean %.3f", xs[i], sum / 256.0);
      end
    end
    report("top_dither_applied_edge_alignment", ok, why);
    x = 30.0;
    repeat (3) @(posedge ref_ck); #0.2;
    ok = sat_obs === 1'b1;
    x = 0.3;
    repeat (3) @(posedge ref_ck); #0.2;
    ok = ok && sat_obs === 1'b0;
    report("top_sat_obs", ok, "sat_obs does not follow the range");
    bus_write(A_CTRL, 16'h0000);
  endtask

  // sign: FB late (x > 0) lowers fc, FB early raises it
  task automatic t_pi_sign();
    bit ok = 1;
    string why = "";
    real xs[2] = '{3.0, -3.0};
    foreach (xs[i]) begin
      int prev;
      model_on = 1'b0; x = xs[i];
      bus_write(A_FC_BASE, 16'h8000);
      bus_write(A_INTEG, 16'h0000);
      bus_write(A_NORM, 16'(NORM_Q88));
      bus_write(A_CTRL, 16'(1 << NSEL));
      repeat (4) @(posedge ref_ck);
      bus_write(A_CTRL, 16'(1 << NSEL | 1 << LOOP_EN));
      repeat (4) @(posedge ref_ck); #0.2;
      prev = int'(fc);
      if ((xs[i] > 0.0 && prev >= 128) || (xs[i] < 0.0 && prev <= 128)) begin
        ok = 0; why = $sformatf("x %.1f: fc %0d", xs[i], prev);
      end
      for (int n = 0; n < 20; n++) begin         // the integrator keeps going the same way
        @(posedge ref_ck); #0.2;
        if ((xs[i] > 0.0 && int'(fc) > prev) || (xs[i] < 0.0 && int'(fc) < prev)) begin
          ok = 0; why = $sformatf("x %.1f: fc turned back", xs[i]);
        end
        prev = int'(fc);
      end
      bus_write(A_CTRL, 16'(1 << NSEL));
    end
    report("pi_sign_late_fb_lowers_fc", ok, why);
  endtask

  // the integrator starts from INTEG: enabling the loop at zero error makes no step in fc
  task automatic t_integ_preload();
    bit ok = 1;
    string why = "";
    model_on = 1'b0; x = -0.125;                   // mean decoded error 0 through the dither
    bus_write(A_CTRL, 16'(1 << NSEL | 1 << DITHER_EN));
    bus_write(A_FC_BASE, 16'h6400);                // 100.0
    bus_write(A_INTEG, 16'h0A00);                  // +10.0
    bus_write(A_NORM, 16'(NORM_Q88));
    repeat (4) @(posedge ref_ck); #0.2;
    if (int'(fc) != 110) begin ok = 0; why = $sformatf("held fc %0d", fc); end
    bus_write(A_CTRL, 16'(1 << NSEL | 1 << DITHER_EN | 1 << LOOP_EN));
    for (int n = 0; n < 40; n++) begin
      @(posedge ref_ck); #0.2;
      if (int'(fc) < 109 || int'(fc) > 111) begin ok = 0; why = $sformatf("cycle %0d: fc %0d", n, fc); end
    end
    bus_write(A_CTRL, 16'(1 << NSEL));
    report("pi_integrator_preload_no_step", ok, why);
  endtask

  // DR-18, DR-41: a step in the error reaches fc three rising edges after the conversion that
  // saw it (q registered raw, then e_c, then fc); the gear adds 1/16 G e to fc's move from 3 LSB
  task automatic t_latency(input real step, input int lo, input int hi, input string name);
    int f0, at1, at2, at3;
    bit ok;
    model_on = 1'b0; x = -0.5;                     // e = -0.5 LSB, dither off
    bus_write(A_CTRL, 16'(1 << NSEL));
    bus_write(A_FC_BASE, 16'h8000);
    bus_write(A_INTEG, 16'h0000);
    bus_write(A_NORM, 16'(NORM_Q88));
    repeat (4) @(posedge ref_ck);
    bus_write(A_CTRL, 16'(1 << NSEL | 1 << LOOP_EN));
    repeat (6) @(posedge ref_ck);
    #1 step_pending = step;                        // converted at the next rising edge n
    @(posedge ref_ck); #0.2 f0 = int'(fc);     // edge n
    @(posedge ref_ck); #0.2 at1 = int'(fc);        // edge n + 1: q registered
    @(posedge ref_ck); #0.2 at2 = int'(fc);        // edge n + 2: e registered
    @(posedge ref_ck); #0.2 at3 = int'(fc);        // edge n + 3: fc moves
    ok = at1 - f0 >= -1 && at1 - f0 <= 1 && at2 - f0 >= -1 && at2 - f0 <= 1 && at3 - at2 <= hi && at3 - at2 >= lo;
    report(name, ok, $sformatf("fc %0d, %0d, %0d, %0d at edges n, n+1, n+2, n+3", f0, at1, at2, at3));
    bus_write(A_CTRL, 16'(1 << NSEL));
  endtask

  // DR-5: the RTL in closed loop with the model DCO, divider and TDC
  real xr[1200];
  int  fcr[1200];
  task automatic closed_loop(input int cycles, input real dphase, input real dfreq);
    model_on = 1'b0; x = 0.0; f_free = FDCO + KDCO * 128.0;
    bus_write(A_CB, 16'd16);
    bus_write(A_CTRL, 16'(1 << NSEL | 1 << DITHER_EN | 1 << DSM_EN));
    bus_write(A_FC_BASE, 16'h8000);
    bus_write(A_INTEG, 16'h0000);
    bus_write(A_NORM, 16'(NORM_Q88));
    repeat (4) @(posedge ref_ck);
    #1 model_on = 1'b1;
    bus_write(A_CTRL, 16'(1 << NSEL | 1 << DITHER_EN | 1 << DSM_EN | 1 << LOOP_EN));
    repeat (300) @(posedge ref_ck);                // settle at lock
    #1 step_pending = dphase;
    f_free = f_free + dfreq;
    for (int n = 0; n < cycles; n++) begin
      @(posedge ref_ck); #0.2;
      xr[n] = x;
      fcr[n] = int'(fc);
    end
    model_on = 1'b0;
    bus_write(A_CTRL, 16'(1 << NSEL));
  endtask

  task automatic t_phase_step();
    // alpha 0.05, rho alpha^2/4, two cycles of latency: undershoot 1.6 LSB of 10 near cycle 76 here
    real step = 10.0, lo = 1e9, late = 0.0, mid = 0.0;
    bit ok;
    closed_loop(800, step, 0.0);
    for (int n = 0; n < 800; n++) if (xr[n] < lo) lo = xr[n];
    for (int n = 150; n < 400; n++) if (fabs(xr[n]) > mid) mid = fabs(xr[n]);
    for (int n = 400; n < 800; n++) if (fabs(xr[n]) > late) late = fabs(xr[n]);
    $display("# phase step %.1f LSB: x[0] %.2f, x[30] %.2f, x[76] %.2f, least %.2f, max |x| 150-400 %.2f, 400-800 %.2f",
             step, xr[0], xr[30], xr[76], lo, mid, late);
    ok = xr[0] > 9.0 && fabs(xr[60]) < 0.35 * step && lo > -0.25 * step && late <= mid + 0.3 && late < 1.0;
    report("pi_closed_loop_phase_step", ok,
           $sformatf("x[60] %.2f, undershoot %.2f, late %.2f vs mid %.2f", xr[60], lo, late, mid));
  endtask

  task automatic t_freq_step();
    // +1.6 MHz (500 ppm) on the free-running DCO: FB drifts 0.33 LSB a cycle early at first
    real dfreq = 1.6e6, peak = 0.0, mean = 0.0, fcm = 0.0;
    bit ok;
    closed_loop(1200, 0.0, dfreq);
    for (int n = 0; n < 1200; n++) if (fabs(xr[n]) > peak) peak = fabs(xr[n]);
    for (int n = 1000; n < 1200; n++) begin mean += xr[n] / 200.0; fcm += real'(fcr[n]) / 200.0; end
    $display("# frequency step %.2f MHz: peak |x| %.2f LSB, mean x (last 200) %.3f LSB, mean fc %.2f (expected %.2f)",
             dfreq / 1e6, peak, mean, fcm, 128.0 + dfreq / KDCO);
    ok = peak < 12.0 && fabs(mean) < 0.3 && fabs(fcm - 128.0 - dfreq / KDCO) < 1.0;
    report("pi_closed_loop_frequency_step", ok,
           $sformatf("peak %.2f, mean x %.3f, mean fc %.2f", peak, mean, fcm));
  endtask


  // lock, canceller, mode switch
  // The loop closed on the model, from a locked preload at N = 31 + nsel (cb 16, fc fc0).
  logic [15:0] ctrl_now;
  task automatic start_loop(input bit nsel, input int fc0, input real f_at_fc0, input logic [15:0] extra);
    model_on = 1'b0; x = 0.0; f_free = f_at_fc0 + KDCO * real'(fc0);
    bus_write(A_CTRL, 16'h0000);
    bus_write(A_CB, 16'd16);
    bus_write(A_FC_BASE, 16'(fc0 << 8));
    bus_write(A_INTEG, 16'h0000);
    bus_write(A_NORM, 16'(NORM_Q88));
    bus_write(A_KN, 16'(KN_Q88));
    bus_write(A_BSTEP, 16'(BSTEP_Q88));
    bus_write(A_CG, 16'(CG_Q58));
    bus_write(A_OFFS, 16'h0000);
    ctrl_now = 16'(int'(nsel) << NSEL | 1 << DITHER_EN | 1 << DSM_EN) | extra;
    bus_write(A_CTRL, ctrl_now);
    repeat (4) @(posedge ref_ck);
    #1 model_on = 1'b1;
    ctrl_now = ctrl_now | 16'(1 << LOOP_EN);
    bus_write(A_CTRL, ctrl_now);
  endtask

  task automatic stop_loop();
    model_on = 1'b0;
    ctrl_now = 16'h0000;
    bus_write(A_CTRL, ctrl_now);
    repeat (4) @(posedge ref_ck);
  endtask

  // cycles until lock (or limit)
  task automatic wait_lock(input int limit, output int n);
    n = 0;
    while (lock !== 1'b1 && n < limit) begin @(posedge ref_ck); n++; end
  endtask

  // peak error after an ideal canceller over n cycles: x + (residue - 1/2) Tdco / LSB, with
  // the residue of this conversion (acc two edges back, as frac_acc documents)
  task automatic peak_x(input int n, output real pk);
    real xc;
    pk = 0.0;
    for (int i = 0; i < n; i++) begin
      @(posedge ref_ck); #0.2;
      xc = x + (real'(dut.u_acc.res) - 32.0) / 64.0 / f_dco / LSB;
      if (fabs(xc) > pk) pk = fabs(xc);
    end
  endtask

  localparam logic [15:0] CANC = 16'(1 << CANC_EN | 1 << CANC_LMS);

  // DR-11: lock after 64 cycles within 2 LSB; a 40-LSB phase step is a loss within 8 + 2
  // cycles (saturated codes); the loop then pulls in and locks again with no restart
  task automatic t_lock_loss();
    int n_lock, n_loss = 0, n_relock;
    bit ok;
    start_loop(1'b1, 128, FDCO, CANC);
    wait_lock(2000, n_lock);
    #1 step_pending = 40.0;
    while (lock === 1'b1 && n_loss < 100) begin @(posedge ref_ck); n_loss++; end
    wait_lock(5000, n_relock);
    ok = n_lock >= 64 && n_lock < 600 && n_loss >= 9 && n_loss <= 12 && lock_lost === 1'b1 && lock === 1'b1;
    $display("# lock: %0d cycles to lock, loss %0d cycles after a 40 LSB step, relock %0d cycles later",
             n_lock, n_loss, n_relock);
    report("lock_detect_lock_loss_relock", ok,
           $sformatf("lock %0d, loss %0d, relock %0d, lost %b", n_lock, n_loss, n_relock, lock_lost));
    stop_loop();
  endtask

  // DR-47: the lock detector's windows at their edges, both signs. The TDC's input x held (no
  // plant), integer mode, no dither or canceller, so the cancelled error is exact:
  //   e_c = 4 e_q - OFFS = 16 code + 8 - OFFS  (LSB/16),  code = floor(x)
  // and OFFS places it on either side of each edge: lock within +-2 LSB (|e_c| <= 32), loss
  // beyond +-12 LSB (|e_c| > 192).
  task automatic run_held_x(input real xv, input int offs_v, input logic [15:0] fcb, input logic [15:0] extra);
    model_on = 1'b0; x = xv;
    bus_write(A_CTRL, 16'(1 << NSEL));
    bus_write(A_CB, 16'd16);
    bus_write(A_FC_BASE, fcb);
    bus_write(A_INTEG, 16'h0000);
    bus_write(A_NORM, 16'(NORM_Q88));
    bus_write(A_BSTEP, 16'(BSTEP_Q88));
    bus_write(A_OFFS, 16'(offs_v));
    repeat (4) @(posedge ref_ck);
    bus_write(A_CTRL, 16'(1 << NSEL | 1 << LOOP_EN) | extra);
  endtask

  task automatic end_held_x();
    bus_write(A_CTRL, 16'(1 << NSEL));
    bus_write(A_OFFS, 16'h0000);
    bus_write(A_FC_BASE, 16'h8000);
    repeat (4) @(posedge ref_ck);
  endtask

  // cycles until lock within a limit (limit + 1: none), and whether lost was seen
  task automatic count_lock(input int limit, output int n, output bit lost_seen);
    n = 0; lost_seen = 1'b0;
    while (n <= limit) begin
      @(posedge ref_ck); #0.2;
      if (lock_lost === 1'b1) lost_seen = 1'b1;
      if (lock === 1'b1) break;
      n++;
    end
  endtask

  task automatic t_lock_window();
    // (x, OFFS, e_c, inside): e_c = +32 / -32 inside, +33 / -33 outside
    real xs[4] = '{1.5, 1.5, -2.5, -2.5};
    int  os[4] = '{-8, -9, -8, -7};
    int  ec[4] = '{32, 33, -32, -33};
    bit  in[4] = '{1'b1, 1'b0, 1'b1, 1'b0};
    bit ok = 1, lost_seen;
    string why = "";
    int n;
    foreach (xs[i]) begin
      run_held_x(xs[i], os[i], 16'h8000, 16'h0000);
      count_lock(400, n, lost_seen);
      if (dut.e_c !== 11'(ec[i])) begin ok = 0; why = $sformatf("e_c %0d, wanted %0d", $signed(dut.e_c), ec[i]); end
      else if (in[i] && !(n >= 64 && n <= 80)) begin ok = 0; why = $sformatf("e_c %0d: lock after %0d cycles", ec[i], n); end
      else if (!in[i] && n <= 400) begin ok = 0; why = $sformatf("e_c %0d: lock after %0d cycles", ec[i], n); end
      $display("# lock window: e_c %0d LSB/16, %s", ec[i], n <= 400 ? $sformatf("lock after %0d cycles", n) : "no lock in 400 cycles");
      end_held_x();
    end
    report("dr47_lock_window_edges_both_signs", ok, why);
  endtask

  task automatic t_loss_window();
    // e_c = +192 / -192 inside, +193 / -193 beyond: 8 cycles in a row beyond is a loss
    real xs[4] = '{11.5, 11.5, -12.5, -12.5};
    int  os[4] = '{-8, -9, -8, -7};
    int  ec[4] = '{192, 193, -192, -193};
    bit  in[4] = '{1'b1, 1'b0, 1'b1, 1'b0};
    bit ok = 1, lost_seen;
    string why = "";
    int n_lost;
    foreach (xs[i]) begin
      run_held_x(xs[i], os[i], 16'h8000, 16'h0000);
      n_lost = -1;
      for (int n = 0; n < 60; n++) begin
        @(posedge ref_ck); #0.2;
        if (lock_lost === 1'b1 && n_lost < 0) n_lost = n;
      end
      if (dut.e_c !== 11'(ec[i]) || sat_obs !== 1'b0) begin
        ok = 0; why = $sformatf("e_c %0d sat %b, wanted %0d", $signed(dut.e_c), sat_obs, ec[i]);
      end else if (in[i] && n_lost >= 0) begin ok = 0; why = $sformatf("e_c %0d: lost after %0d cycles", ec[i], n_lost); end
      else if (!in[i] && !(n_lost >= 8 && n_lost <= 16)) begin ok = 0; why = $sformatf("e_c %0d: lost after %0d cycles", ec[i], n_lost); end
      $display("# loss window: e_c %0d LSB/16, %s", ec[i], n_lost >= 0 ? $sformatf("lost after %0d cycles", n_lost) : "no loss in 60 cycles");
      end_held_x();
    end
    report("dr47_loss_window_edges_both_signs", ok, why);
  endtask

  task automatic t_lock_transient();
    // e_c = 0 held, then a transient of 5 LSB of each sign for two cycles 40 cycles into the
    // wait: lock only 64 good cycles after it
    real xt[2] = '{5.5, -4.5};                     // e_c +80 and -80 with OFFS = 8
    bit ok = 1, lost_seen;
    string why = "";
    int n, n0;
    run_held_x(0.5, 8, 16'h8000, 16'h0000);
    count_lock(200, n0, lost_seen);                // with no transient
    end_held_x();
    foreach (xt[i]) begin
      run_held_x(0.5, 8, 16'h8000, 16'h0000);
      repeat (40) @(posedge ref_ck);
      #1 x = xt[i];
      repeat (2) @(posedge ref_ck);
      #1 x = 0.5;
      count_lock(300, n, lost_seen);
      // the transient's two conversions reach e_c 2 cycles later: lock 64 cycles after them
      if (!(n + 42 >= 40 + 2 + 64 && n + 42 <= 40 + 2 + 64 + 8) || lost_seen) begin
        ok = 0; why = $sformatf("transient %.1f LSB: lock %0d cycles after it (lost %b)", xt[i] - 0.5, n, lost_seen);
      end
      $display("# lock wait: %0d cycles with no transient; a transient of %.0f LSB 40 cycles in: lock %0d cycles after its end",
               n0, xt[i] - 0.5, n);
      end_held_x();
    end
    if (!(n0 >= 64 && n0 <= 80)) begin ok = 0; why = $sformatf("no transient: lock after %0d cycles", n0); end
    report("dr47_transient_during_lock_wait_each_sign", ok, why);
  endtask

  task automatic t_band_edge_codes();
    // e_c = 0 (x 0.5, OFFS 8): fc = FC_BASE while running. fc >= 243 or <= 12 for 8 cycles
    // steps cb (up at the top, down at the bottom); 242 and 13 do not
    logic [15:0] fcb[4] = '{16'hF300, 16'hF200, 16'h0C00, 16'h0D00};   // 243, 242, 12, 13
    int  cb_want[4] = '{17, 16, 15, 16};
    bit ok = 1;
    string why = "";
    int n_step;
    foreach (fcb[i]) begin
      run_held_x(0.5, 8, fcb[i], 16'(1 << BAND_AUTO));
      n_step = -1;
      for (int n = 0; n < 100; n++) begin
        @(posedge ref_ck); #0.2;
        if (int'(cb) != 16 && n_step < 0) n_step = n;
      end
      if (int'(cb) != cb_want[i] || lock_lost !== 1'b0 || band_fail !== 1'b0) begin
        ok = 0; why = $sformatf("fc %0d: cb %0d (wanted %0d), lost %b, band_fail %b", fcb[i] >> 8, cb, cb_want[i], lock_lost, band_fail);
      end else if (cb_want[i] != 16 && !(n_step >= 8 && n_step <= 16)) begin
        ok = 0; why = $sformatf("fc %0d: band step after %0d cycles", fcb[i] >> 8, n_step);
      end
      $display("# band edge: fc %0d, cb %0d after 100 cycles%s", fcb[i] >> 8, cb,
               n_step >= 0 ? $sformatf(" (stepped after %0d cycles, fc now %0d)", n_step, fc) : "");
      end_held_x();
    end
    report("dr47_band_edge_fine_code_both_ends", ok, why);
  endtask

  // DR-4: into fractional mode (k = 56, fc 128 -> ~224) and back, peak error of each switch
  task automatic t_mode_switch();
    real pk_in, pk_out;
    int n1, n2;
    bit ok;
    start_loop(1'b1, 128, FDCO, CANC);
    bus_write(A_KFRAC, 16'd56);
    wait_lock(2000, n1);
    repeat (100) @(posedge ref_ck);
    ctrl_now = ctrl_now | 16'(1 << FRAC_EN);
    bus_write(A_CTRL, ctrl_now);
    peak_x(1500, pk_in);
    ok = frac_on === 1'b1 && lock === 1'b1 && dut.u_acc.k_run == 6'd56;
    ctrl_now = ctrl_now & ~16'(1 << FRAC_EN);
    bus_write(A_CTRL, ctrl_now);
    peak_x(1500, pk_out);
    ok = ok && frac_on === 1'b0 && lock === 1'b1 && pk_in <= 4.0 && pk_out <= 4.0;
    $display("# mode switch N = 32 -> 31 + 56/64: peak |x| %.2f LSB; back: %.2f LSB (limit 4 LSB, 60 ps)", pk_in, pk_out);
    report("mode_switch_both_ways", ok, $sformatf("peak in %.2f, out %.2f LSB, frac_on %b lock %b",
                                                  pk_in, pk_out, frac_on, lock));
    stop_loop();
  endtask

  // DR-4: the canceller's gain converges from 10 % low to Tdco / LSB within 0.3 %
  // (k = 57 visits all 64 residues; TDC noise on, as the plan's 1.5 ps)
  task automatic t_canceller_lms();
    real truth, got = 0.0, rms = 0.0;
    logic [15:0] d;
    bit ok;
    tdc_noise = 1'b1;
    start_loop(1'b1, 128, FDCO, CANC);
    bus_write(A_KFRAC, 16'd57);
    bus_write(A_CG, 16'(int'(0.9 * real'(CG_Q58))));
    repeat (300) @(posedge ref_ck);
    ctrl_now = ctrl_now | 16'(1 << FRAC_EN);
    bus_write(A_CTRL, ctrl_now);
    repeat (4000) @(posedge ref_ck);
    for (int i = 0; i < 1000; i++) begin
      @(posedge ref_ck); #0.2;
      rms += real'($signed(dut.e_c)) * real'($signed(dut.e_c)) / 256.0 / 1000.0;
      got += real'(dut.cg_run) / 256.0 / 1000.0;    // mean gain: the LMS update walks about it
    end
    rms = $sqrt(rms);
    bus_read(A_CG_RUN, d);                         // the register reads the gain too
    truth = 1.0 / (100e6 * (31.0 + 57.0 / 64.0) * LSB);
    if (d == 16'h0000) got = 0.0;
    ok = fabs(got / truth - 1.0) <= 0.003 && rms < 1.0;
    $display("# canceller: gain %.4f against Tdco/LSB %.4f (%.3f %%), cancelled error %.3f LSB rms",
             got, truth, 100.0 * (got / truth - 1.0), rms);
    report("canceller_lms_gain", ok, $sformatf("gain %.4f vs %.4f, rms %.3f LSB", got, truth, rms));
    tdc_noise = 1'b0;
    stop_loop();
  endtask

  // SR-3: leaving fractional mode at each of the 64 residues; the switch waits for 32/64
  task automatic t_sr3_leave_residues();
    bit hit[64];
    real pk, worst = 0.0;
    int n_hit = 0, worst_r = -1, wait_max = 0, tries = 0, nl;
    bit ok;
    foreach (hit[i]) hit[i] = 0;
    start_loop(1'b1, 128, FDCO, CANC);
    bus_write(A_KFRAC, 16'd57);
    wait_lock(2000, nl);
    // the request reaches frac_acc (its synchronised frac_en forced low) at each residue in turn
    for (int want = 0; want < 64; want++) begin
      int w = 0;
      ctrl_now = ctrl_now | 16'(1 << FRAC_EN);
      bus_write(A_CTRL, ctrl_now);
      repeat (300) @(posedge ref_ck);
      #0.2;
      while (int'(dut.u_acc.acc) != want) begin @(posedge ref_ck); #0.2; end
      force dut.frac_run = 1'b0;                     // seen at the next edge, with acc = want
      tries++;
      @(posedge ref_ck); #0.2;
      while (dut.sw !== 1'b1 && w < 200) begin @(posedge ref_ck); #0.2; w++; end
      if (w > wait_max) wait_max = w;                // cycles to the first ratio step
      peak_x(1500, pk);                              // the ramp to N = 32 and after
      if (!hit[want]) begin hit[want] = 1; n_hit++; end
      if (pk > worst) begin worst = pk; worst_r = want; end
      ctrl_now = ctrl_now & ~16'(1 << FRAC_EN);
      bus_write(A_CTRL, ctrl_now);
      repeat (4) @(posedge ref_ck);
      release dut.frac_run;
    end
    ok = n_hit == 64 && worst <= 4.0 && wait_max <= 64 && frac_on === 1'b0;
    $display("# SR-3: %0d residues in %0d requests, worst peak |x| %.2f LSB at residue %0d, longest wait for the first step %0d cycles",
             n_hit, tries, worst, worst_r, wait_max);
    report("sr3_leave_at_each_residue", ok, $sformatf("%0d residues, worst %.2f LSB, wait %0d", n_hit, worst, wait_max));
    stop_loop();
  endtask

  // SR-5: saturated codes of both signs in fractional mode (k = 16) are a loss, whatever
  // the prediction makes of them
  task automatic t_sr5_saturated();
    int n_up = 0, n_dn = 0, nl;
    real keep;
    bit ok;
    start_loop(1'b0, 224, 3.1e9, CANC);          // N = 31, then 31 + 16/64: fc ~224 -> ~32
    bus_write(A_KFRAC, 16'd16);
    wait_lock(2000, nl);
    ctrl_now = ctrl_now | 16'(1 << FRAC_EN);
    bus_write(A_CTRL, ctrl_now);
    while (dut.u_acc.k_run != 6'd16 || frac_on !== 1'b1) @(posedge ref_ck);
    repeat (200) @(posedge ref_ck);
    wait_lock(3000, nl);
    ok = frac_on === 1'b1 && lock === 1'b1;
    keep = x;
    model_on = 1'b0; x = 30.0;
    while (lock === 1'b1 && n_up < 100) begin @(posedge ref_ck); n_up++; end
    x = keep; model_on = 1'b1;
    wait_lock(5000, nl);
    keep = x;
    model_on = 1'b0; x = -30.0;
    while (lock === 1'b1 && n_dn < 100) begin @(posedge ref_ck); n_dn++; end
    x = keep; model_on = 1'b1;
    ok = ok && n_up <= 12 && n_dn <= 12;
    $display("# SR-5 (k = 16): loss %0d cycles after saturating high, %0d after saturating low", n_up, n_dn);
    report("sr5_saturated_codes_both_signs", ok, $sformatf("loss after %0d and %0d cycles, frac %b", n_up, n_dn, frac_on));
    stop_loop();
  endtask

  // SR-4: the widest changes, N = 32 -> 31 + 1/64 and back: cb steps one band at a time,
  // the DCO stays within 3.10..3.20 GHz (1 MHz allowed for the loop's wander), lock returns
  // with fc off its ends (the band reached depends on the path: cb and fc are not fixed)
  real f_lo, f_hi;
  bit  watch_f = 1'b0;
  always @(posedge ref_ck) if (watch_f) begin
    if (f_dco < f_lo) f_lo = f_dco;
    if (f_dco > f_hi) f_hi = f_dco;
  end
  task automatic t_sr4_widest();
    int n1, n2, cb_prev, jumps = 0;
    bit ok;
    start_loop(1'b1, 128, FDCO, CANC | 16'(1 << BAND_AUTO));
    bus_write(A_KFRAC, 16'd1);
    wait_lock(2000, n1);
    f_lo = 1e12; f_hi = 0.0; watch_f = 1'b1;
    ctrl_now = ctrl_now | 16'(1 << FRAC_EN);
    bus_write(A_CTRL, ctrl_now);
    cb_prev = int'(cb);
    for (n1 = 0; n1 < 12000; n1++) begin
      @(posedge ref_ck); #0.2;
      if (int'(cb) - cb_prev > 1 || cb_prev - int'(cb) > 1) jumps++;
      cb_prev = int'(cb);
    end
    $display("# SR-4 down: cb %0d, fc %0d, lock %b after %0d cycles", cb, fc, lock, n1);
    ok = lock === 1'b1 && frac_on === 1'b1 && cb > 5'd16 && fc > 8'd12 && fc < 8'd243;
    ctrl_now = ctrl_now & ~16'(1 << FRAC_EN);
    bus_write(A_CTRL, ctrl_now);
    for (n2 = 0; n2 < 12000; n2++) begin
      @(posedge ref_ck); #0.2;
      if (int'(cb) - cb_prev > 1 || cb_prev - int'(cb) > 1) jumps++;
      cb_prev = int'(cb);
    end
    watch_f = 1'b0;
    $display("# SR-4 up: cb %0d, fc %0d, lock %b after %0d cycles; DCO %.4f..%.4f GHz", cb, fc, lock, n2, f_lo / 1e9, f_hi / 1e9);
    ok = ok && lock === 1'b1 && frac_on === 1'b0 && fc > 8'd12 && fc < 8'd243 && jumps == 0
         && f_lo >= 3.099e9 && f_hi <= 3.201e9;
    report("sr4_widest_changes_in_range", ok, $sformatf("DCO %.4f..%.4f GHz, cb jumps %0d, cb %0d lock %b",
                                                      f_lo / 1e9, f_hi / 1e9, jumps, cb, lock));
    stop_loop();
  endtask

  // DR-11: with no band left (cb = 31, fc at its end and the DCO still fast) the loss is
  // flagged as band_fail
  task automatic t_band_fail();
    int n = 0;
    bit ok;
    start_loop(1'b1, 128, FDCO, CANC | 16'(1 << BAND_AUTO));
    bus_write(A_CTRL, 16'h0000);
    bus_write(A_CB, 16'd31);
    f_free = FDCO + 2e6 + KDCO * 255.0 + KCB * 15.0;   // 2 MHz fast with every capacitor in
    ctrl_now = ctrl_now & ~16'(1 << LOOP_EN);
    bus_write(A_CTRL, ctrl_now);
    ctrl_now = ctrl_now | 16'(1 << LOOP_EN);
    bus_write(A_CTRL, ctrl_now);
    while (band_fail !== 1'b1 && n < 3000) begin @(posedge ref_ck); n++; end
    ok = band_fail === 1'b1 && lock_lost === 1'b1 && cb == 5'd31;
    report("band_fail_at_end_of_cb", ok, $sformatf("band_fail %b lost %b cb %0d after %0d cycles", band_fail, lock_lost, cb, n));
    stop_loop();
  endtask

  // a change beyond the fine span with band_auto = 0 waits at the last ratio that fits, in
  // range and in lock, and says so in STATUS (bit 5, change pending); band_auto then finishes it
  task automatic t_ramp_waits_for_band_auto();
    logic [15:0] d;
    int k_stall;
    bit ok;
    start_loop(1'b1, 128, FDCO, CANC);
    bus_write(A_KFRAC, 16'd1);
    repeat (300) @(posedge ref_ck);
    ctrl_now = ctrl_now | 16'(1 << FRAC_EN);
    bus_write(A_CTRL, ctrl_now);
    repeat (3000) @(posedge ref_ck);
    k_stall = int'(dut.u_acc.k_run);
    bus_read(A_STATUS, d);
    ok = d[5] === 1'b1 && k_stall > 1 && k_stall < 64 && cb == 5'd16 && fc < 8'd243 && lock === 1'b1;
    ctrl_now = ctrl_now | 16'(1 << BAND_AUTO);
    bus_write(A_CTRL, ctrl_now);
    repeat (6000) @(posedge ref_ck);
    bus_read(A_STATUS, d);
    ok = ok && d[5] === 1'b0 && dut.u_acc.k_run == 6'd1 && frac_on === 1'b1;
    report("ramp_waits_without_band_auto", ok, $sformatf("stalled at k %0d (cb %0d fc %0d lock %b), then k %0d, pending %b",
                                                          k_stall, cb, fc, lock, dut.u_acc.k_run, d[5]));
    stop_loop();
  endtask

  // registers added with the lock detector, canceller and mode switch
  task automatic t_regs_new();
    logic [15:0] d;
    bit ok = 1;
    string why = "";
    bus_write(A_STATUS, 16'h0001);
    bus_read(A_KN, d);    if (d !== 16'h0C05) begin ok = 0; why = $sformatf("KN resets to 0x%04h", d); end
    bus_read(A_BSTEP, d); if (d !== 16'h6BB3) begin ok = 0; why = $sformatf("BSTEP resets to 0x%04h", d); end
    bus_read(A_CG, d);    if (d !== 16'h14D5) begin ok = 0; why = $sformatf("CG resets to 0x%04h", d); end
    bus_read(A_OFFS, d);  if (d !== 16'h0000) begin ok = 0; why = $sformatf("OFFS resets to 0x%04h", d); end
    bus_write(A_OFFS, 16'h00F3);
    bus_read(A_OFFS, d);  if (d !== 16'hFFF3) begin ok = 0; why = $sformatf("OFFS -13 reads 0x%04h", d); end
    bus_write(A_OFFS, 16'h0000);
    bus_write(A_NORM, 16'h3FF0);
    bus_write(A_NORM, 16'h4000);                  // G = 64: refused
    bus_read(A_NORM, d);  if (d !== 16'h3FF0) begin ok = 0; why = "NORM of 64.0 stored"; end
    bus_read(A_STATUS, d); if (d[0] !== 1'b1) begin ok = 0; why = "NORM of 64.0 not flagged"; end
    bus_write(A_STATUS, 16'h0001);
    bus_write(A_CG_RUN, 16'h0123);                // read only
    bus_read(A_STATUS, d); if (d[0] !== 1'b1) begin ok = 0; why = "write to CG_RUN not flagged"; end
    bus_write(A_STATUS, 16'h0001);
    bus_write(A_NORM, 16'(NORM_Q88));
    report("regs_new_fields_and_refusals", ok, why);
  endtask

  // start-up: the sequencer from CTRL.seq_en, on the plant with its lines
  // The target band at fc = 128 is cb_star (fractional: between two bands); the right band is
  // the nearest, round(cb_star).
  int kn_seed = KN_Q88, norm_seed = NORM_Q88;   // KN and NORM that seq_start writes
  task automatic seq_start(input bit nsel, input real cb_star, input int ds0, input int df0);
    model_on = 1'b0; x = 0.0;
    bus_write(A_CTRL, 16'h0000);
    repeat (4) @(posedge ref_ck);
    f_free = (31.0 + real'(nsel)) * 1e8 + KDCO * 128.0 + KCB * (cb_star - 16.0);
    bus_write(A_DS, 16'(ds0));
    bus_write(A_DF, 16'(df0));
    bus_write(A_NORM, 16'(norm_seed));
    bus_write(A_KN, 16'(kn_seed));
    bus_write(A_BSTEP, 16'(BSTEP_Q88));
    bus_write(A_CG, nsel ? 16'(CG_Q58) : 16'h1583);   // the target Tdco / 15 ps: 21.51 at 3.1 GHz
    bus_write(A_OFFS, 16'h0000);
    #1 model_on = 1'b1;
    ctrl_now = 16'(int'(nsel) << NSEL | 1 << DITHER_EN | 1 << DSM_EN | 1 << SEQ_EN);
    bus_write(A_CTRL, ctrl_now);
  endtask

  task automatic wait_band(input int limit, output int n, output int band);
    n = 0;
    while (dut.u_band.done !== 1'b1 && n < limit) begin @(posedge ref_ck); n++; end
    #1 band = int'(dut.u_band.cb);
  endtask

  // DR-8, DR-16: band search with the target near each end of cb
  task automatic t_band_ends();
    real stars[2] = '{1.2, 30.3};
    bit ok = 1; string why = "";
    int n, band;
    x_rel = 0.0;
    foreach (stars[i]) begin
      seq_start(1'b1, stars[i], 256, 256);
      wait_band(2000, n, band);
      $display("# band search: target band %.1f, found %0d in %0d cycles (%.2f us)", stars[i], band, n, real'(n) / 100.0);
      if (band != int'($floor(stars[i] + 0.5)) || n >= 2000) begin
        ok = 0; why = $sformatf("target %.1f: cb %0d after %0d cycles", stars[i], band, n);
      end
      stop_loop();
    end
    report("band_search_both_ends", ok, why);
  endtask

  // SR-2, DR-25: the first FB after each release anywhere in one DCO period within the range
  task automatic t_sr2_any_start();
    int good = 0, runs = 24, n, band, want;
    real star;
    string why = "";
    for (int r = 0; r < runs; r++) begin
      star = 2.1 + real'($urandom_range(0, 26)) + 0.1 * real'($urandom_range(0, 3)) + (r % 2 == 1 ? 0.5 : 0.0);
      x_rel = -12.0 + 20.8 * real'($urandom_range(0, 1000)) / 1000.0;
      want = int'($floor(star + 0.5));
      seq_start(1'b1, star, 256, 256);
      wait_band(2000, n, band);
      if (band == want) good++;
      else why = $sformatf("target %.2f (x_rel %.1f LSB): cb %0d", star, x_rel, band);
      stop_loop();
    end
    $display("# SR-2: %0d of %0d band searches found the nearest band", good, runs);
    report("sr2_band_search_any_fb_start", good >= runs - 2, $sformatf("%0d of %0d; %s", good, runs, why));
  endtask

  // DR-9, DR-10, DR-16: cold start to ready; delays, offset and KDCO measured on the way.
  // The plant: N = 31 + nsel, the right band cb_star, the lines' common scale kc and the fast
  // line's own scale mf, the TDC's offset (LSB), the first FB after a restart at xr (LSB).
  task automatic t_cold_start(input bit nsel, input real cb_star, input real kc, input real mf,
                              input real offs_lsb, input real xr, input string sfx);
    int n = 0, cb_at_ready;
    logic [15:0] d, d_busy, k0, k1;
    bit ok_t, ok_d, ok_o, ok_k, ok_h, ok_4 = 1;
    real ts, tf, lsb_ps, eps, kn_got, g_got, fmin = 1e12, fmax = 0.0, xsum = 0.0;
    real g_true = G * (31.0 + real'(nsel)) / 32.0;
    line_on = 1'b1; tdc_offs = offs_lsb; x_rel = xr; KC = kc; MF = mf;
    seq_start(nsel, cb_star, 314, 282);
    // a write while the sequencer runs is held until it is done
    bus_read(A_KFRAC, k0);
    k1 = k0 == 16'd5 ? 16'd7 : 16'd5;
    repeat (600) @(posedge ref_ck);
    bus_write(A_KFRAC, k1);
    bus_read(A_KFRAC, d_busy);
    n = 600 + 30;
    while (ready !== 1'b1 && n < 5000) begin @(posedge ref_ck); n++; end
    cb_at_ready = int'(cb);
    repeat (20) @(posedge pclk);
    bus_read(A_KFRAC, d);
    ok_h = d_busy == k0 && d == k1;
    bus_read(A_CTRL, k0);
    ok_h = ok_h && k0[SEQ_EN] === 1'b1;
    for (int i = 0; i < 500; i++) begin
      @(posedge ref_ck);
      if (f_dco < fmin) fmin = f_dco;
      if (f_dco > fmax) fmax = f_dco;
      xsum += x;
      if (int'(cb) != cb_at_ready || restart !== 1'b0) ok_4 = 0;
    end
    ts = tau_s(int'(ds)); tf = tau_f(int'(df));
    lsb_ps = ts - tf; eps = 4.0 * ts - 5.0 * tf;
    kn_got = real'(dut.u_seq.kn) / 256.0; g_got = real'(dut.u_seq.norm) / 256.0;
    $display("# cold start%s: ready after %0d REF cycles = %.2f us; cb %0d, ds %0d df %0d: LSB %.2f ps, 4tauS - 5tauF %.2f ps, OFFS %0d/16 LSB (plant offset %.2f/16), mean phase after ready %.2f ps, KN %.3f (plant %.3f), G %.2f (plant %.2f)",
             sfx, n, real'(n) / 100.0, cb, ds, df, lsb_ps, eps, dut.offs, tdc_offs * 16.0, xsum / 500.0 * 15.0, kn_got, 1.5625e6 / KDCO, g_got, g_true);
    ok_t = ready === 1'b1 && lock === 1'b1 && cal_fail === 1'b0 && n <= 3000;
    report({"cold_start_to_ready_us", sfx}, ok_t, $sformatf("%.2f us, ready %b lock %b cal_fail %b", real'(n) / 100.0, ready, lock, cal_fail));
    ok_d = fabs(lsb_ps - 15.0) < 0.45 && fabs(eps) < 2.0;     // 3 %; half the fold residue budget
    report({"cal_delays_converge", sfx}, ok_d, $sformatf("LSB %.2f ps, 4tauS - 5tauF %.2f ps", lsb_ps, eps));
    ok_o = fabs(xsum / 500.0 * 15.0) <= 2.0;                   // the plan's offset after trim
    report({"cal_offset_trim_static_phase", sfx}, ok_o, $sformatf("mean phase %.2f ps with OFFS %0d/16 (plant offset %.2f/16)",
           xsum / 500.0 * 15.0, dut.offs, tdc_offs * 16.0));
    ok_k = fabs(kn_got / (1.5625e6 / KDCO) - 1.0) < 0.05 && fabs(g_got / g_true - 1.0) < 0.05;
    report({"kdco_from_two_locked_points", sfx}, ok_k, $sformatf("KN %.3f, G %.2f", kn_got, g_got));
    report({"regs_writes_held_during_startup", sfx}, ok_h, $sformatf("KFRAC %0d while busy, %0d after", d_busy, d));
    report({"sr4_no_band_search_after_ready", sfx}, ok_4 && fmin >= 3.099e9 && fmax <= 3.201e9,
           $sformatf("DCO %.4f..%.4f GHz, cb held %b", fmin / 1e9, fmax / 1e9, ok_4));
    stop_loop();
    line_on = 1'b0; tdc_offs = 0.0; KC = 1.0; MF = 1.0;
  endtask

  // DR-9: the delay calibration over the lines' spread: the common scale kc and the fast line's
  // own scale mf of the tdc bench's ff, tt and ss lines (0.890 and 0.991, 1.0 and 1.0, 1.117 and
  // 1.050), mf 1.5 % either way for the lines' mismatch (3 ps of eps before calibration), both
  // ratios, the start at 12 phases of the LFSRs (a start 37 cycles later each); every run
  // within the case's limits of cal_delays_converge
  task automatic t_cal_sweep();
    real kcs[3] = '{0.890, 1.0, 1.117}, mfs[3] = '{0.991, 1.0, 1.050};
    real ts, tf, lsb_ps, eps, worst_eps = 0.0, worst_lsb = 0.0;
    int n, fails = 0;
    string why = "";
    for (int i = 0; i < 12; i++) begin
      repeat (37 * i) @(posedge ref_ck);
      line_on = 1'b1; tdc_offs = 0.3; x_rel = -6.0 + real'(i); KC = kcs[i % 3];
      MF = mfs[i % 3] * (i % 2 == 0 ? 0.985 : 1.015);
      seq_start(1'((i / 2) % 2), (i / 2) % 2 == 1 ? 12.3 : 7.6, 314, 282);
      n = 0;
      while (ready !== 1'b1 && n < 5000) begin @(posedge ref_ck); n++; end
      ts = tau_s(int'(ds)); tf = tau_f(int'(df));
      lsb_ps = ts - tf; eps = 4.0 * ts - 5.0 * tf;
      if (fabs(eps) > fabs(worst_eps)) worst_eps = eps;
      if (fabs(lsb_ps - 15.0) > fabs(worst_lsb)) worst_lsb = lsb_ps - 15.0;
      if (!(fabs(lsb_ps - 15.0) < 0.45 && fabs(eps) < 2.0) || ready !== 1'b1) begin
        fails++;
        why = $sformatf("kc %.2f mf %.3f N %0d: LSB %.2f ps, 4tauS - 5tauF %.2f ps, ready %b",
                        KC, MF, 31 + (i / 2) % 2, lsb_ps, eps, ready);
      end
      stop_loop();
    end
    line_on = 1'b0; tdc_offs = 0.0; KC = 1.0; MF = 1.0;
    $display("# delay calibration over 12 spreads: worst 4tauS - 5tauF %.2f ps, worst LSB error %.2f ps, %0d outside", worst_eps, worst_lsb, fails);
    report("cal_delays_converge_sweep", fails == 0, $sformatf("%0d of 12 outside; %s", fails, why));
  endtask

  // the lines' currents at the supply and temperature corners, beyond one search pass from the
  // seeds: the plant's scales where the slow line needs 0.36 times the seeds' current and the
  // fast line 0.38 (as at ff, 1.89 V, 125 C: kc 0.52, mf 1.18), and 1.32 and 1.65 times (as at
  // ss, 1.71 V, 125 C: kc 1.084, mf 1.111); N = 32, from the documented seeds 333 and 245.
  // Judged on the specification's LSB (15 ps +-10 %) and 4tauS - 5tauF within a quarter LSB:
  // at kc 0.52 one code of j moves the fast line 0.47 ps and the slow 0.9, so eps steps by
  // 2.4 and 3.6 ps a code, and cal_delays_converge's 2 ps can't be met there
  task automatic t_cal_reach();
    real kcs[2] = '{0.52, 1.084}, mfs[2] = '{1.18, 1.111};
    real ts, tf, lsb_ps, eps;
    int n, fails = 0;
    string why = "";
    for (int i = 0; i < 2; i++) begin
      line_on = 1'b1; tdc_offs = 0.3; x_rel = 2.0; KC = kcs[i]; MF = mfs[i];
      seq_start(1'b1, 12.3, 333, 245);
      n = 0;
      while (ready !== 1'b1 && cal_fail !== 1'b1 && n < 6000) begin @(posedge ref_ck); n++; end
      ts = tau_s(int'(ds)); tf = tau_f(int'(df));
      lsb_ps = ts - tf; eps = 4.0 * ts - 5.0 * tf;
      $display("# reach kc %.3f mf %.3f: ready %b cal_fail %b after %0d cycles, ds %0d df %0d, LSB %.2f ps, 4tauS - 5tauF %.2f ps",
               KC, MF, ready, cal_fail, n, ds, df, lsb_ps, eps);
      if (!(fabs(lsb_ps - 15.0) <= 1.5 && fabs(eps) <= 3.75) || ready !== 1'b1) begin
        fails++;
        why = $sformatf("kc %.3f mf %.3f: LSB %.2f ps, 4tauS - 5tauF %.2f ps, ready %b, cal_fail %b",
                        KC, MF, lsb_ps, eps, ready, cal_fail);
      end
      stop_loop();
    end
    line_on = 1'b0; tdc_offs = 0.0; KC = 1.0; MF = 1.0;
    report("cal_delays_reach_corners", fails == 0, $sformatf("%0d of 2 outside; %s", fails, why));
  endtask

  // a slow line that cannot reach 75 ps: the calibration flags and holds the seeds, loop running
  task automatic t_cal_fail();
    int n = 0;
    bit ok;
    line_on = 1'b1; KC = 1.6; x_rel = 0.0;           // the slow line's fastest code: 87 ps
    seq_start(1'b1, 20.4, 314, 282);
    while (cal_fail !== 1'b1 && n < 5000) begin @(posedge ref_ck); n++; end
    repeat (300) @(posedge ref_ck);
    ok = cal_fail === 1'b1 && ready === 1'b0 && ds == 9'd314 && df == 9'd282 && dut.run === 1'b1;
    $display("# unreachable line: cal_fail after %0d cycles, ds %0d df %0d, loop running %b, lock %b", n, ds, df, dut.run, lock);
    report("cal_unreachable_flags_and_holds", ok, $sformatf("cal_fail %b ready %b ds %0d df %0d run %b", cal_fail, ready, ds, df, dut.run));
    stop_loop();
    line_on = 1'b0; KC = 1.0;
  endtask

  // SR-3, SR-4: after a cold start to ready at N = 32 (seq_en kept at 1), the wanted ratio to
  // 31 + 1/64, across 31.5, for 5000 cycles and back to N = 32 for 5000: the running ratio ramps
  // from where it is. Lock is held (no 8 cycles in a row beyond 12 LSB or at an end code) and
  // the DCO stays within 3.10..3.20 GHz, both ways; each way ends at its ratio, locked.
  task automatic watch_switch(input int cycles, inout int run_max, inout real fmin, inout real fmax);
    int run_now = 0;
    for (int i = 0; i < cycles; i++) begin
      @(posedge ref_ck); #0.2;
      if (dut.sat_loop === 1'b1 || dut.e_loop > 11'sd192 || dut.e_loop < -11'sd192) run_now++;
      else run_now = 0;
      if (run_now > run_max) run_max = run_now;
      if (f_dco < fmin) fmin = f_dco;
      if (f_dco > fmax) fmax = f_dco;
    end
  endtask

  // from N = 32 (ready, locked) to 31 + kf/64 for 5000 cycles and back for 5000, each way judged
  // as above; prints both ways under the label, and gives each way's verdict and its reasons
  task automatic switch_and_back(input logic [5:0] kf, input string label, output bit ok_in,
                                 output bit ok_out, output string why_in, output string why_out);
    int run_in = 0, run_out = 0;
    real fmin_in = 1e12, fmax_in = 0.0, fmin_out = 1e12, fmax_out = 0.0;
    bus_write(A_KFRAC, 16'(kf));
    ctrl_now = ctrl_now | 16'(1 << CANC_LMS);
    bus_write(A_CTRL, ctrl_now);
    ctrl_now = ctrl_now | 16'(1 << FRAC_EN);
    bus_write(A_CTRL, ctrl_now);
    watch_switch(5000, run_in, fmin_in, fmax_in);
    ok_in = ready === 1'b1 && lock === 1'b1 && frac_on === 1'b1 && dut.u_acc.k_run == kf &&
            run_in < 8 && fmin_in >= 3.099e9 && fmax_in <= 3.201e9;
    why_in = $sformatf("%0d cycles beyond 12 LSB, DCO %.4f..%.4f GHz, k_run %0d frac_on %b lock %b ready %b",
                       run_in, fmin_in / 1e9, fmax_in / 1e9, dut.u_acc.k_run, frac_on, lock, ready);
    $display("# %s, N = 32 -> 31 + %0d/64: %0d cycles in a row beyond 12 LSB; DCO %.4f..%.4f GHz; k_run %0d, frac_on %b, lock %b, cb %0d",
             label, kf, run_in, fmin_in / 1e9, fmax_in / 1e9, dut.u_acc.k_run, frac_on, lock, cb);
    ctrl_now = ctrl_now & ~16'(1 << FRAC_EN);
    bus_write(A_CTRL, ctrl_now);
    watch_switch(5000, run_out, fmin_out, fmax_out);
    ok_out = ready === 1'b1 && lock === 1'b1 && frac_on === 1'b0 && div_sel === 1'b1 &&
             run_out < 8 && fmin_out >= 3.099e9 && fmax_out <= 3.201e9;
    why_out = $sformatf("%0d cycles beyond 12 LSB, DCO %.4f..%.4f GHz, frac_on %b div_sel %b lock %b ready %b",
                        run_out, fmin_out / 1e9, fmax_out / 1e9, frac_on, div_sel, lock, ready);
    $display("# and back to N = 32: %0d cycles in a row beyond 12 LSB; DCO %.4f..%.4f GHz; frac_on %b, div_sel %b, lock %b, cb %0d",
             run_out, fmin_out / 1e9, fmax_out / 1e9, frac_on, div_sel, lock, cb);
  endtask

  task automatic t_switch_across_half();
    int n = 0;
    bit ok_in, ok_out;
    string why_in, why_out;
    line_on = 1'b1; tdc_offs = 0.0; x_rel = 0.0; KC = 1.0; MF = 1.0;
    seq_start(1'b1, 12.3, 314, 282);
    while (ready !== 1'b1 && n < 5000) begin @(posedge ref_ck); n++; end
    $display("# switch after a cold start: ready after %0d cycles", n);
    switch_and_back(6'd1, "switch after a cold start", ok_in, ok_out, why_in, why_out);
    report("switch_across_half_in", ok_in, why_in);
    report("switch_across_half_out", ok_out, why_out);
    stop_loop();
    line_on = 1'b0;
  endtask

  // KN with a band step inside STEP's window (the ratio step that measures it). The plant's DCO
  // runs 7 MHz slow through band search, as with the bias filter still settling, so the search
  // ends a band low; the offset then falls to zero over 2 us, within the integer lock. At
  // cb_star 12.97 the lock sits at fc 232, where the ratio step lacks room and its band step
  // comes first; at 12.91 it sits at fc 227, and the DCO 1.3 MHz fast from STEP's 100th cycle
  // at N = 31 + 63/64 takes fc past 243, so the band edge steps cb. KN is judged as in
  // kdco_from_two_locked_points: within 5 % of the plant's 12.02 fine codes per 1/64 of N.
  // After the second start, 31 + 33/64 and back, judged as switch_across_half.
  task automatic t_kn_band_step();
    real stars[2] = '{12.97, 12.91};
    real kn_got;
    int n, n_r1, cb_bs, fails = 0;
    bit ok_in, ok_out, kicked;
    string why = "", why_in, why_out;
    for (int v = 0; v < 2; v++) begin
      line_on = 1'b1; tdc_offs = 0.0; x_rel = 0.0; KC = 1.0; MF = 1.0;
      seq_start(1'b1, stars[v], 314, 282);
      f_off = 7e6;
      n = 0;
      while (dut.u_band.done !== 1'b1 && n < 2000) begin @(posedge ref_ck); n++; end
      cb_bs = int'(dut.u_band.cb);
      n_r1 = 0; kicked = 1'b0;
      while (ready !== 1'b1 && cal_fail !== 1'b1 && n < 6000) begin
        @(posedge ref_ck); n++;
        if (f_off > 0.0 && !kicked) f_off = f_off > 0.035e6 ? f_off - 0.035e6 : 0.0;   // 7 MHz over 2 us
        if (v == 1 && !kicked) begin
          n_r1 = (dut.u_acc.active === 1'b1 && dut.u_acc.k_run == 6'd63) ? n_r1 + 1 : 0;
          if (n_r1 == 100) begin f_off = -1.3e6; kicked = 1'b1; end
        end
      end
      kn_got = real'(dut.u_seq.kn) / 256.0;
      $display("# KN with a band step in its window, cb_star %.2f: band search cb %0d, cb %0d at ready %b after %0d cycles, KN %.3f (plant %.3f)",
               stars[v], cb_bs, cb, ready, n, kn_got, 1.5625e6 / KDCO);
      if (!(fabs(kn_got / (1.5625e6 / KDCO) - 1.0) < 0.05) || ready !== 1'b1) begin
        fails++;
        why = $sformatf("cb_star %.2f: KN %.3f against %.3f, ready %b; %s", stars[v], kn_got, 1.5625e6 / KDCO, ready, why);
      end
      if (v == 0) stop_loop();
    end
    report("kn_band_step_in_step", fails == 0, $sformatf("%0d of 2 outside; %s", fails, why));
    switch_and_back(6'd33, "after it", ok_in, ok_out, why_in, why_out);
    report("switch_after_kn_band_step", ok_in && ok_out, {"in: ", why_in, "; out: ", why_out});
    stop_loop();
    line_on = 1'b0; f_off = 0.0;
  endtask

  // KN when every STEP has a band step: as kn_band_step_in_step at cb_star 12.97, and after each
  // voided window the plant's DCO speeds up by one band (14 MHz, over 400 cycles of the integer
  // lock), so the lock in the new band sits at fc 232 again and the next ratio step lacks room
  // too: four band steps, four windows. KN and NORM are written 11.00 and 33.79, 8.5 % below the
  // plant's 12.02 and 36.92, so that the values in use show where they came from: the judge is
  // that they are the registers' (no window measured KN), and that the switch to 31 + 33/64 and
  // back after ready is clean, judged as switch_across_half.
  task automatic t_kn_four_band_steps();
    real f_go = 0.0;
    int n, tries_q, ramp = 0, kn_use, g_use;
    bit ok_k, ok_in, ok_out;
    string why_in, why_out;
    line_on = 1'b1; tdc_offs = 0.0; x_rel = 0.0; KC = 1.0; MF = 1.0;
    kn_seed = 'h0B00; norm_seed = 'h21CA;
    seq_start(1'b1, 12.97, 314, 282);
    f_off = 7e6;
    n = 0;
    while (dut.u_band.done !== 1'b1 && n < 2000) begin @(posedge ref_ck); n++; end
    tries_q = int'(dut.u_seq.tries);
    while (ready !== 1'b1 && cal_fail !== 1'b1 && n < 9000) begin
      @(posedge ref_ck); n++;
      if (f_off > f_go && ramp == 0) f_off = f_off > f_go + 0.035e6 ? f_off - 0.035e6 : f_go;
      if (int'(dut.u_seq.tries) != tries_q) begin
        tries_q = int'(dut.u_seq.tries);
        if (tries_q <= 3) begin f_go = f_go - KCB; ramp = 400; end
      end
      if (ramp > 0) begin f_off = f_off - KCB / 400.0; ramp--; end
    end
    #1 kn_use = int'(dut.kn_eff); g_use = int'(dut.g_eff);
    $display("# four windows with a band step: windows voided %0d (4: the fourth too), cb %0d at ready %b after %0d cycles, KN in use %.3f, G %.2f (registers %.3f, %.2f; plant %.3f, %.2f)",
             tries_q, cb, ready, n, real'(kn_use) / 256.0, real'(g_use) / 16.0, real'(kn_seed) / 256.0,
             real'(norm_seed) / 256.0, 1.5625e6 / KDCO, G);
    ok_k = ready === 1'b1 && tries_q == 4 && kn_use == kn_seed && g_use == (norm_seed >> 4);
    switch_and_back(6'd33, "after it", ok_in, ok_out, why_in, why_out);
    report("kn_four_band_steps", ok_k && ok_in && ok_out,
           $sformatf("voided %0d, KN in use %.3f (registers %.3f), ready %b; in: %s; out: %s",
                     tries_q, real'(kn_use) / 256.0, real'(kn_seed) / 256.0, ready, why_in, why_out));
    stop_loop();
    line_on = 1'b0; f_off = 0.0; kn_seed = KN_Q88; norm_seed = NORM_Q88;
  endtask

  // sequence
  initial begin
    d_q = '0; d_cfg = '0; d_dth = '0;
    #23 u_rst_n = 1'b1; rst_n = 1'b1;
    repeat (4) @(posedge pclk);
    t_dr1_all_codes();
    t_dither_subtraction();
    t_bubble();
    t_saturation();
    t_dsm();
    t_frac();
    t_regs();
    t_preload();
    t_loop_en_sync();
    t_dth_edges();
    t_dither_alignment();
    t_pi_sign();
    t_integ_preload();
    // e from -0.5 to +1.5 LSB, under the gear: -alpha G 2 = -3.7
    t_latency(2.0, -5, -2, "pi_latency_three_cycles");
    // to +5.5 LSB, the gear on: -alpha G 6 - 1/16 G 5.5 = -11.0 - 12.7
    t_latency(6.0, -27, -21, "pi_gear_from_three_lsb");
    t_phase_step();
    t_freq_step();
    t_regs_new();
    t_lock_loss();
    t_lock_window();
    t_loss_window();
    t_lock_transient();
    t_band_edge_codes();
    t_mode_switch();
    t_canceller_lms();
    t_sr3_leave_residues();
    t_sr5_saturated();
    t_sr4_widest();
    t_band_fail();
    t_ramp_waits_for_band_auto();
    t_band_ends();
    t_sr2_any_start();
    // the lines' scales at the corners from the tdc bench's codes there (CI run at main d9330bc:
    // ss ds 233, df 102; ff ds 354, df 336) on the tt law: ss 1.117 and 1.173, ff 0.890 and 0.882
    t_cold_start(1'b1, 12.3, 1.117, 1.050, 0.4, -3.0, "");     // N = 32, slow corner
    t_cold_start(1'b0, 7.6, 0.890, 0.991, -0.3, 5.0, "_n31");  // N = 31, fast corner
    t_cal_fail();
    t_cal_sweep();
    t_cal_reach();
    t_switch_across_half();
    t_kn_band_step();
    t_kn_four_band_steps();
    $display("tests = %0d", n_tests);
    $display("failures = %0d", n_fail);
    $display("%0d passed, %0d failed", n_tests - n_fail, n_fail);
    $finish;
  end
endmodule
