// hatch_ctrl: the PLL's logic, top level. REF_CK at 100 MHz; register bus on pclk.
//
// Each REF cycle: the TDC starts at the ref_ck rising edge (start edge delayed by dth),
// q is retimed on the falling edge, decoded here with the configuration and dither of
// that conversion and registered at the next rising edge; the PI filter's fine code is
// registered at the rise after (two cycles of latency, DR-18), so the decoder has a whole
// cycle. frac_acc picks N for the FB period after next.
// loop_en and frac_en cross from pclk through two-flop synchronisers; the other
// registers are quasi-static. No delays and no initial blocks: d_cosim compiles this.
module hatch_ctrl (
    input  logic        ref_ck,
    input  logic        rst_n,     // async, active low
    input  logic        pclk,
    input  logic        pwrite,
    input  logic [ 5:0] paddr,
    input  logic [15:0] pwdata,
    output logic [15:0] prdata,
    input  logic [51:0] q,         // TDC comparators, retimed on the ref_ck falling edge
    input  logic [ 1:0] fbcnt,     // Gray count of FB (band search, not used yet)
    output logic [ 4:0] cb,
    output logic [ 7:0] fc,
    output logic [ 8:0] ds,
    output logic [ 8:0] df,
    output logic [ 1:0] dth,
    output logic        div_sel,
    output logic        cal_zero,
    output logic        bias_en,
    output logic [ 9:0] e_obs,     // e_q of the last conversion, LSB/4, signed
    output logic        sat_obs,   // saturation flag of the last conversion
    output logic        lock,      // lock detector: in lock
    output logic        lock_lost, // lock detector: a loss since the loop started
    output logic        band_fail, // a band step was needed past the end of cb
    output logic        frac_on    // the accumulator runs (fractional mode in effect)
);
  logic        rst_ref_n, rst_bus_n;          // reset released synchronously in each domain
  logic        loop_en, dither_en, dsm_en, frac_en, nsel;
  logic [ 1:0] cfg_fixed, cfg, dth_app;
  logic [15:0] fc_base, norm;
  logic signed [15:0] integ;                  // INTEG, signed Q8.8
  logic [ 5:0] kfrac, res;
  logic        canc_en, canc_lms, band_auto, ready, go, sw;
  logic [15:0] kn, bstep;
  logic [12:0] cg, cg_run;
  logic signed [ 7:0] offs, dk;
  logic signed [10:0] e_c;
  logic signed [23:0] step;
  logic signed [16:0] band_add;
  logic [ 4:0] cb_reg;
  logic        run, frac_run;                 // loop_en, frac_en in the ref_ck domain
  logic signed [7:0] e_q;
  logic        sat;

  sync2 u_rst_ref (.clk(ref_ck), .rst_n, .d(1'b1), .q(rst_ref_n));
  sync2 u_rst_bus (.clk(pclk),   .rst_n, .d(1'b1), .q(rst_bus_n));

  regs u_regs (
      .pclk, .rst_n(rst_bus_n), .pwrite, .paddr, .pwdata, .prdata,
      .loop_en, .dither_en, .dsm_en, .cal_zero, .bias_en, .frac_en, .nsel, .cfg_fixed,
      .cb(cb_reg), .fc_base, .integ, .ds, .df, .norm, .kfrac, .canc_en, .canc_lms, .band_auto,
      .kn, .bstep, .cg, .offs, .flags({band_fail, lock_lost, lock, frac_on}), .cg_run);

  sync2 #(.WIDTH(2)) u_sync (.clk(ref_ck), .rst_n(rst_ref_n), .d({frac_en, loop_en}),
                             .q({frac_run, run}));

  dth_gen u_dth (.ref_ck, .rst_n(rst_ref_n), .en(dither_en), .dth, .dth_app);

  cfg_dsm u_dsm (.clk(ref_ck), .rst_n(rst_ref_n), .en(dsm_en), .cfg_fixed, .cfg);

  logic signed [4:0] code;                    // also in e_q
  tdc_decode u_dec (.q, .cfg, .dth(dth_app), .code, .e_q, .sat);

  frac_acc u_acc (.clk(ref_ck), .rst_n(rst_ref_n), .en(frac_run), .k(kfrac), .nsel, .ready,
                  .div_sel, .active(frac_on), .res, .dk, .go, .sw);

  fstep u_step (.clk(ref_ck), .rst_n(rst_ref_n), .dk, .kn, .step, .ready);

  canceller u_canc (.clk(ref_ck), .rst_n(rst_ref_n), .en(frac_on && canc_en), .lms(canc_lms), .res,
                    .cg_seed(cg), .e_q, .offs, .e_c, .cg(cg_run));

  pi_filter u_pi (.clk(ref_ck), .rst_n(rst_ref_n), .run, .e(e_c),
                  .add(sw || band_add != 17'sd0),
                  .i_add(sw ? 25'(step) : 25'(band_add)), .norm, .fc_base, .integ, .fc);

  lock_det u_lock (.clk(ref_ck), .rst_n(rst_ref_n), .run, .e_c, .sat(sat_obs), .fc, .blank(sw), .quiet(go),
                   .band_auto, .cb_reg, .bstep, .cb, .i_add(band_add), .lock, .lost(lock_lost),
                   .band_fail);

  always_ff @(posedge ref_ck or negedge rst_ref_n)
    if (!rst_ref_n) begin
      e_obs   <= '0;
      sat_obs <= 1'b0;
    end else begin
      e_obs   <= 10'(e_q);
      sat_obs <= sat;
    end

  // fbcnt is for the band search, not written yet
  logic unused_fbcnt;
  assign unused_fbcnt = ^{fbcnt, code};
endmodule
