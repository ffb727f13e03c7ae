module canceller (
    input  logic               clk,      // ref_ck
    input  logic               rst_n,    // async, active low
    input  logic               en,       // fractional mode running and CTRL.canc_en
    input  logic               lms,      // CTRL.canc_lms: adapt the gain
    input  logic        [ 5:0] res,      // residue of this conversion, 1/64 Tdco
    input  logic        [12:0] cg_seed,  // CG: Tdco / LSB_cal, Q5.8
    input  logic signed [ 7:0] e_q,      // decoded error of this conversion, LSB/4
    input  logic signed [ 7:0] offs,     // OFFS: TDC offset, LSB/16
    input  logic               zero,     // the offset trim's conversions: e_c = 0
    output logic signed [10:0] e_c,      // cancelled error, LSB/16, registered
    output logic        [12:0] cg        // running gain, Q5.8
);
  localparam logic signed [15:0] CG_MAX = 16'sh7FFF;   // Q5.10
  // canceller: removes the fractional ripple and the TDC offset from the error (DR-4).
  //   e_c = e_q - (residue - 1/2) x (-Tdco / LSB_cal) - offset     (+-10.4 LSB of ripple)
  // The accumulator starts from 32/64 at a switch, so the prediction starts at 0.
  // Sign-data LMS on the gain: a residual error of the prediction's sign means too little gain,
  //   cg += e_c x sign(pred) / 64
  // The error's value is kept, not its sign: in the logic bench (k = 57, 1.5 ps of TDC
  // noise) a sign-sign update settled 0.44 % high and this one 0.20 %. cg carries 2 bits
  // below Q5.8; the product takes it to 1/32 LSB (0.15 %).
  // Held at CG while en = 0; the prediction is then 0 and only the offset is taken off.
  // The prediction is floored, not rounded: a mean of 1/32 LSB, half the trim's step.
  logic signed [ 5:0] r;          // residue - 32
  logic signed [16:0] prod;       // (res - 32) x cg, in 1/64 x 2^-5 LSB
  logic signed [10:0] pred16;     // -(res - 32) / 64 x cg, LSB/16
  logic signed [ 5:0] r_last;     // r of the error in e_c
  logic signed [15:0] cg_f;       // gain, Q5.10
  logic signed [16:0] cg_sum;

  always_comb begin
    r      = en ? $signed({~res[5], res[4:0]}) : 6'sd0;   // res - 32
    prod   = r * $signed({1'b0, cg[12:3]});             // cg to 1/32 LSB: 0.15 % of 20.8
    pred16 = -11'(prod >>> 7);                          // x 16 / (64 x 32), floored
    // e_c in LSB/16 is e_c / 4 in 2^-10 LSB: mu = 1/64
    cg_sum = r_last[5] ? 17'(cg_f) + 17'(e_c) : 17'(cg_f) - 17'(e_c);
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      e_c    <= '0;
      cg_f   <= '0;
      r_last <= '0;
    end else begin
      e_c    <= zero ? 11'sd0 : (11'(e_q) <<< 2) - pred16 - 11'(offs);
      r_last <= r;
      if (!en) cg_f <= $signed({1'b0, cg_seed, 2'b0});
      else if (lms && r_last != 6'sd0)
        cg_f <= cg_sum[16] ? 16'sd0 : (cg_sum[15] ? CG_MAX : cg_sum[15:0]);   // to 0..CG_MAX
    end

  assign cg = cg_f[14:2];
endmodule
