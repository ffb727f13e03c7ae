module hatch_ctrl (
    input  logic        ref_ck,
    input  logic        rst_n,     // async, active low
    input  logic        pclk,
    input  logic        pwrite,
    input  logic [ 5:0] paddr,
    input  logic [15:0] pwdata,
    output logic [15:0] prdata,
    input  logic [51:0] q,         // TDC comparators, retimed on the ref_ck falling edge
    input  logic [ 1:0] fbcnt,     // Gray count of FB (band search)
    output logic [ 4:0] cb,
    output logic [ 7:0] fc,
    output logic [ 8:0] ds,
    output logic [ 8:0] df,
    output logic [ 1:0] dth,
    output logic        div_sel,
    output logic        cal_zero,
    output logic        bias_en,
    output logic [ 9:0] e_obs,     // e_q of conversion m, registered at rise m + 2, LSB/4, signed
    output logic        sat_obs,   // its saturation flag, with it
    output logic        lock,      // lock detector: in lock
    output logic        lock_lost, // lock detector: a loss since the loop started
    output logic        band_fail, // a band step was needed past the end of cb
    output logic        frac_on,   // the accumulator runs (fractional mode in effect)
    output logic        restart,   // band search: prescaler and counters held in their load state
    output logic        cal_fail,  // delay calibration failed: seed codes, loop running
    output logic        ready      // start-up done and locked: CLK_ADC valid
);
  // hatch_ctrl: the PLL's logic, top level. REF_CK at 100 MHz; register bus on pclk.
  //
  // Three REF cycles of latency (DR-18, DR-30, DR-41). The TDC converts at the ref_ck rise
  // m (start edge delayed by dth) and its flops retime q at the fall m + 1/2; here
  //   fall to rise m + 1: tdc_count takes the configuration's 32 comparators of q in four
  //               groups of eight; the counts registered at rise m + 1 (n8_r), with the
  //               conversion's dither (dth_r);
  //   cycle m + 1: the counts' sum, code, error (tdc_decode), the canceller's prediction (the
  //               residue of conversion m, res_q) and the offset;
  //   rise m + 2: e_c, e_obs, sat_obs and code_q registered;
  //   rise m + 3: the PI filter's fine code registered, so the filter has a whole cycle.
  // q is counted in groups of eight before the register, not registered raw: with q raw
  // (52 flops, the configuration with it) the whole decode and cancel took 12.98 ns from the
  // register at the slow corner, slack -3.25 ns against the cycle, while the selection and
  // the eights fit in the half cycle after q leaves the retiming flops (~0.84 ns after the
  // REF fall at ss, 125 C), and the sums and the cancel in the next cycle (make logic-timing,
  // sky130_fd_sc_hd__ss_100C_1v60; the figures in tools/logic_timing.tcl).
  // Every consumer of a conversion takes it with that conversion's settings: the canceller's
  // residue, enable, LMS and offset, and the loop's run and its steps (the mode switch's, the
  // room's) are registered once more, so the filter and the lock detector act on each
  // conversion as the two-cycle logic did, one cycle later. The quasi-static settings (G, KN,
  // BSTEP, CG, FC_BASE, INTEG, CB, band_auto; written with the loop held) are not: a held
  // loop's fc and cb follow FC_BASE + INTEG and CB at once, before the first REF edge too.
  // The accumulator (div_sel) is not delayed: its room and hold take the fine code and the
  // band step that the filter and lock_det register at the next rise (fc_d, busy_d), which is
  // the fc and the band step the two-cycle logic had at that edge.
  // frac_acc picks N for the FB period after next and runs the mode switch; lock_det watches
  // the cancelled error and steps cb.
  // loop_en and frac_en cross from pclk through two-flop synchronisers; the other
  // registers are quasi-static. No delays and no initial blocks: d_cosim compiles this.
  // CTRL.seq_en starts seq (cold start): while it is set, the sequencer drives loop_en, the
  // ratio, bias_en, cb (band search), ds, df (delay calibration), OFFS (trim), KN and NORM
  // (KDCO measured), forces band_auto and the canceller on in fractional mode, and during
  // calibration the TDC's configuration 0 (the trim: the loop's configurations), the dither
  // and a fixed canceller gain.
  logic        rst_ref_n, rst_bus_n;          // reset released synchronously in each domain
  logic        loop_en, dither_en, dsm_en, frac_en, nsel;
  logic [ 1:0] cfg_fixed, cfg, dth_app;
  logic [15:0] fc_base, norm;
  logic signed [15:0] integ;                  // INTEG, signed Q8.8
  logic [ 5:0] kfrac, res;
  logic        canc_en, canc_lms, band_auto, go, sw, sw_up, room_up, room_dn, band_busy;
  logic [15:0] kn, bstep;
  logic [12:0] cg, cg_run;
  logic signed [ 7:0] offs;
  logic signed [10:0] e_c;
  logic        band_up, band_dn;              // lock_det's band step: I -+ BSTEP this cycle
  logic [ 4:0] cb_reg;
  logic [ 7:0] fc_q;
  logic        pending;           // a ratio change is under way or waiting
  logic        run, frac_run, nsel_run;       // loop_en, frac_en, nsel in the ref_ck domain
  logic signed [7:0] e_q;
  logic signed [4:0] code;                    // also in e_q
  logic signed [4:0] code_q;                  // code of the conversion in e_c and e_obs
  logic        sat;
  // seq, band search, calibration
  logic        seq_en, s_go, own, s_run, s_frac, s_nsel, bs_start, bs_done, cd_start, ct_start;
  logic        calm, trim, trimmed, kn_ok, s_busy, c_zero, c_busy, c_done, c_fail;
  logic [ 5:0] s_k;
  logic [15:0] s_kn, s_norm;
  logic [ 4:0] bs_cb;
  logic [ 8:0] ds_reg, df_reg, ds_c, df_c;
  logic signed [7:0] offs_reg, c_offs;
  logic signed [15:0] i_q88;
  logic        loop_run, frac_want, nsel_want, cal_zero_reg, bias_reg;
  logic [ 5:0] k_want;
  logic        dither_eff, dsm_eff, canc_eff, lms_eff, auto_eff;
  logic [ 1:0] cfg_eff;
  logic [15:0] kn_eff, fc_base_eff;
  logic [ 9:0] g_eff;                         // G to 1/16: NORM[13:4], the filter's only bits
  logic signed [15:0] integ_eff;
  logic [ 4:0] cb_in;
  logic signed [10:0] e_loop;
  logic        sat_loop, trim_q;
  logic        use_offs;                      // registered select
  // the third cycle: q and its conversion's settings, then the loop's settings a cycle late
  logic [15:0] n8, n8_r;                      // q's counts in groups of eight, and at the next rise
  logic [ 1:0] dth_r;                         // ... with the conversion's dither
  logic [ 5:0] res_q;                         // ... its residue (the canceller, tdc_cal)
  logic        canc_on_q, lms_q, zero_q;      // the canceller's settings for that conversion
  logic signed [ 7:0] offs_q;
  logic        run_q, sw_q, sw_up_q, go_q, room_up_q, room_dn_q, trim_q2;
  logic [ 7:0] fc_d;                          // the fine code registered at the next rise
  logic        busy_d;                        // a band step registered at the next rise
  logic        own_r, s_run_r, s_frac_r, s_nsel_r, calm_r, trim_r;   // seq's, a cycle late
  logic [ 5:0] s_k_r;
  logic [ 1:0] c_dthw;                        // the delay calibration's dither
  logic        cal_d;                         // the delay calibration runs (not the trim)

  sync2 u_rst_ref (.clk(ref_ck), .rst_n, .d(1'b1), .q(rst_ref_n));
  sync2 u_rst_bus (.clk(pclk),   .rst_n, .d(1'b1), .q(rst_bus_n));

  regs u_regs (
      .pclk, .rst_n(rst_bus_n), .pwrite, .paddr, .pwdata, .prdata,
      .loop_en, .dither_en, .dsm_en, .cal_zero(cal_zero_reg), .bias_en(bias_reg), .frac_en, .nsel,
      .cfg_fixed, .seq_en, .cb(cb_reg), .fc_base, .integ, .ds(ds_reg), .df(df_reg), .norm, .kfrac,
      .canc_en, .canc_lms, .band_auto, .kn, .bstep, .cg, .offs(offs_reg),
      .flags({ready, cal_fail, pending, band_fail, lock_lost, lock, frac_on}), .busy(s_busy), .cg_run);

  // nsel also enters raw (nsel_want): a held loop's ratio follows the register write at once
  sync2 #(.WIDTH(4)) u_sync (.clk(ref_ck), .rst_n(rst_ref_n), .d({seq_en, frac_en, loop_en, nsel}),
                             .q({s_go, frac_run, loop_run, nsel_run}));

  // the sequencer's settings while it owns the loop, else the registers'
  always_comb begin
    // the delay calibration counts codes in configuration 0; the trim runs the loop's
    // configurations, so that OFFS is the offset the loop will see
    cal_d       = calm_r && !trim_r;
    run         = own_r ? s_run_r : loop_run;
    frac_want   = own_r ? s_frac_r : frac_run;
    k_want      = own_r ? s_k_r : kfrac;
    nsel_want   = own_r ? s_nsel_r : nsel;
    dither_eff  = dither_en || calm_r;
    dsm_eff     = dsm_en && !cal_d;
    cfg_eff     = cal_d ? 2'd0 : cfg_fixed;
    canc_eff    = canc_en || own_r;
    lms_eff     = canc_lms && !s_busy;
    auto_eff    = band_auto || own_r;
    cb_in       = own_r ? bs_cb : cb_reg;
    fc_base_eff = own_r ? 16'h8000 : fc_base;         // band search at mid fine range
    integ_eff   = own_r ? 16'sd0 : integ;
    offs        = use_offs ? c_offs : offs_reg;
    ds          = own ? ds_c : ds_reg;
    df          = own ? df_c : df_reg;
    cal_zero    = cal_zero_reg || c_zero;
    bias_en     = bias_reg || own;
    e_loop      = e_c;                                // 0 for the trim's conversions (canceller)
    sat_loop    = sat_obs && !trim_q && !trim_q2;   // trim_r and trim_q a cycle late
  end

  dth_gen u_dth (.ref_ck, .rst_n(rst_ref_n), .en(dither_eff), .fix(c_busy && !c_zero), .fixv(c_dthw), .dth, .dth_app);

  cfg_dsm u_dsm (.clk(ref_ck), .rst_n(rst_ref_n), .en(dsm_eff), .cfg_fixed(cfg_eff), .cfg);

  seq u_seq (.clk(ref_ck), .rst_n(rst_ref_n), .go(s_go),
             .want(frac_run ? {1'b0, kfrac} : {nsel_run, 6'd0}), .lock, .pending, .i_fc(i_q88),
             .bs_done, .band_step(band_busy), .cal_done(c_done), .cal_fail(c_fail), .own, .run(s_run), .frac(s_frac),
             .k(s_k), .nsel(s_nsel), .bs_start, .cal_start_d(cd_start), .cal_start_t(ct_start),
             .calm, .trim, .trimmed, .kn_ok, .kn(s_kn), .norm(s_norm), .busy(s_busy), .ready,
             .fail(cal_fail));

  band_search u_band (.clk(ref_ck), .rst_n(rst_ref_n), .start(bs_start), .fbcnt, .code, .sat,
                      .cb(bs_cb), .restart, .done(bs_done));

  tdc_cal u_cal (.clk(ref_ck), .rst_n(rst_ref_n), .start_d(cd_start), .start_t(ct_start),
                 .ds_seed(ds_reg), .df_seed(df_reg), .res(res_q), .code_q, .e_q_q(e_obs[7:0]), .e_c, .ds(ds_c), .df(df_c),
                 .offs(c_offs), .dth_w(c_dthw), .zero(c_zero), .busy(c_busy), .done(c_done), .fail(c_fail));

  tdc_count u_cnt (.q, .cfg, .n8);

  tdc_decode u_dec (.n8(n8_r), .dth(dth_r), .code, .e_q, .sat);

  frac_acc u_acc (.clk(ref_ck), .rst_n(rst_ref_n), .run, .en(frac_want), .k(k_want), .nsel(nsel_want), .follow(!own_r), .fc(fc_d),
                  .hold(busy_d), .div_sel, .active(frac_on), .res, .go, .sw, .sw_up, .room_up,
                  .room_dn, .pending);

  canceller u_canc (.clk(ref_ck), .rst_n(rst_ref_n), .en(canc_on_q), .lms(lms_q), .res(res_q),
                    .cg_seed(cg), .e_q, .offs(offs_q), .zero(zero_q), .e_c, .cg(cg_run));

  pi_filter u_pi (.clk(ref_ck), .rst_n(rst_ref_n), .run(run_q), .e(e_loop),
                  .add(sw_q || ((band_up || band_dn) && bstep != 16'd0)), .add_neg(sw_q ? sw_up_q : band_up),
                  .step(sw_q ? kn_eff : bstep), .g(g_eff),
                  .fc_base(fc_base_eff), .integ(integ_eff), .fc, .fc_q, .fc_d, .i_q88);

  lock_det u_lock (.clk(ref_ck), .rst_n(rst_ref_n), .run(run_q), .e_c(e_loop), .sat(sat_loop), .fc(fc_q), .blank(sw_q), .quiet(go_q),
                   .room_up(room_up_q), .room_dn(room_dn_q), .busy(band_busy), .busy_d,
                   .band_auto(auto_eff), .cb_reg(cb_in), .cb, .up_q(band_up), .dn_q(band_dn), .lock, .lost(lock_lost),
                   .band_fail);

  always_ff @(posedge ref_ck or negedge rst_ref_n)
    if (!rst_ref_n) begin
      e_obs   <= '0;
      sat_obs <= 1'b0;
      code_q  <= '0;
      trim_q   <= 1'b0;
      g_eff    <= '0;
      kn_eff   <= '0;
      use_offs <= 1'b0;
      own_r    <= 1'b0;
      s_run_r  <= 1'b0;
      s_frac_r <= 1'b0;
      s_nsel_r <= 1'b0;
      s_k_r    <= '0;
      calm_r   <= 1'b0;
      trim_r   <= 1'b0;
      n8_r      <= '0;
      dth_r     <= '0;
      res_q     <= 6'd32;
      canc_on_q <= 1'b0;
      lms_q     <= 1'b0;
      zero_q    <= 1'b0;
      offs_q    <= '0;
      run_q     <= 1'b0;
      sw_q      <= 1'b0;
      sw_up_q   <= 1'b0;
      go_q      <= 1'b0;
      room_up_q <= 1'b0;
      room_dn_q <= 1'b0;
      trim_q2   <= 1'b0;
    end else begin
      // the rise after a conversion: q's counts in this configuration, with its dither
      n8_r      <= n8;
      dth_r     <= dth_app;
      // the settings of the conversion decoded in the next cycle
      res_q     <= res;
      canc_on_q <= frac_on && canc_eff;
      lms_q     <= lms_eff;
      zero_q    <= trim || trim_r;
      offs_q    <= offs;
      // the loop's run and steps a cycle late, with the error they act on
      run_q     <= run;
      sw_q      <= sw;
      sw_up_q   <= sw_up;
      go_q      <= go;
      room_up_q <= room_up;
      room_dn_q <= room_dn;
      trim_q2   <= trim_q;
      // the sequencer's settings a cycle late: its state's decode stays off the loop's paths
      own_r    <= own && s_go;                     // handed back with the wanted ratio's change
      s_run_r  <= s_run;
      s_frac_r <= s_frac;
      s_nsel_r <= s_nsel;
      s_k_r    <= s_k;
      calm_r   <= calm;
      trim_r   <= trim;
      // a cycle late, registered: G goes straight into the filter's multiplier; quasi-static
      g_eff    <= (own && kn_ok) ? s_norm[13:4] : norm[13:4];
      kn_eff   <= (own && kn_ok) ? s_kn : kn;
      use_offs <= own && trimmed;
      e_obs   <= 10'(e_q);
      sat_obs <= sat;
      code_q  <= code;
      trim_q   <= trim_r;                              // the conversion after the trim, too
    end

  logic unused_cal;               // G to 1/16 is enough; regs and seq keep it below 64
  assign unused_cal = ^{norm[15:14], norm[3:0], s_norm[15:14], s_norm[3:0]};
endmodule
