// hatch_model_top: the model's Verilated top, hatch_ctrl behind the TDC's 52 retiming latches.
// The model drives the comparators' outputs q_cmp; the flops capture them on the REF_CK fall,
// where the TDC's latches (closed ~2 ns after the rise, open again a cycle later) hold the same
// word, so hatch_ctrl sees q as the transistor TDC delivers it, and its decoder runs only when q,
// the configuration or the dither change. Model only: the product's top is hatch_ctrl.
module hatch_model_top (
    input  logic        ref_ck,
    input  logic        rst_n,
    input  logic        pclk,
    input  logic        pwrite,
    input  logic [ 5:0] paddr,
    input  logic [15:0] pwdata,
    output logic [15:0] prdata,
    input  logic [51:0] q_cmp,     // comparator outputs, settled before the REF_CK fall
    input  logic [ 1:0] fbcnt,
    output logic [ 4:0] cb,
    output logic [ 7:0] fc,
    output logic [ 8:0] ds,
    output logic [ 8:0] df,
    output logic [ 1:0] dth,
    output logic        div_sel,
    output logic        cal_zero,
    output logic        bias_en,
    output logic [ 9:0] e_obs,
    output logic        sat_obs,
    output logic        lock,
    output logic        lock_lost,
    output logic        band_fail,
    output logic        frac_on,
    output logic        restart,
    output logic        cal_fail,
    output logic        ready,
    output logic [10:0] e_c,       // the cancelled error the PI filter takes, LSB/16 (model only)
    output logic [ 3:0] seq_st     // the sequencer's state, IDLE 0 .. HOLD 11 (model only)
);
  logic [51:0] q;

  always_ff @(negedge ref_ck) q <= q_cmp;   // retime, as the TDC's retime cells

  hatch_ctrl u_ctrl (.ref_ck, .rst_n, .pclk, .pwrite, .paddr, .pwdata, .prdata, .q, .fbcnt,
                     .cb, .fc, .ds, .df, .dth, .div_sel, .cal_zero, .bias_en, .e_obs, .sat_obs,
                     .lock, .lock_lost, .band_fail, .frac_on, .restart, .cal_fail, .ready);

  assign e_c    = u_ctrl.e_c;
  assign seq_st = u_ctrl.u_seq.st;
endmodule
