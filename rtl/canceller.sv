module canceller (
    input  logic               clk,      // ref_ck
    input  logic               rst_n,    // async, active low
    input  logic               en,       // fractional mode running and CTRL.canc_en
    input  logic               lms,      // CTRL.canc_lms: adapt the gain
    input  logic        [ 5:0] res,      // residue of this conversion, 1/64 Tdco
    input  logic        [12:0] cg_seed,  // CG: Tdco / LSB_cal, Q5.8
    input  logic signed [ 7:0] e_q,      // decoded error of this conversion, LSB/4
    input  logic signed [ 7:0] offs,     // OFFS: TDC offset, LSB/16
    output logic signed [10:0] e_c,      // cancelled error, LSB/16, registered
    output logic        [12:0] cg        // running gain, Q5.8
);
  // canceller: removes the fractional ripple and the TDC offset from the error (DR-4).
  //   e_c = e_q - (residue - 1/2) x (-Tdco / LSB_cal) - offset     (+-10.4 LSB of ripple)
  // The accumulator starts from 32/64 at a switch, so the prediction starts at 0.
  // Sign-LMS on the gain: a residual error of the prediction's sign means too little gain,
  //   cg += sign(e_c) x sign(pred) / 256 LSB a cycle
  // cg moves by 1/256 LSB; the product takes it to 1/32 LSB (0.15 % of 20.8), inside 0.3 %.
  // Held at CG while en = 0; the prediction is then 0 and only the offset is taken off.
  // The prediction is floored, not rounded: a mean of 1/32 LSB, half the trim's step.
  logic signed [ 5:0] r;          // residue - 32
  logic signed [16:0] prod;       // (res - 32) x cg, in 1/64 x 2^-5 LSB
  logic signed [10:0] pred16;     // -(res - 32) / 64 x cg, LSB/16
  logic signed [ 5:0] r_last;     // r of the error in e_c

  always_comb begin
    r      = en ? $signed({~res[5], res[4:0]}) : 6'sd0;   // res - 32
    prod   = r * $signed({1'b0, cg[12:3]});             // cg to 1/32 LSB: 0.15 % of 20.8
    pred16 = -11'(prod >>> 7);                          // x 16 / (64 x 32), floored
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      e_c    <= '0;
      cg     <= '0;
      r_last <= '0;
    end else begin
      e_c    <= (11'(e_q) <<< 2) - pred16 - 11'(offs);
      r_last <= r;
      if (!en) cg <= cg_seed;
      else if (lms && e_c != 11'sd0 && r_last != 6'sd0)
        // sign(pred) = -sign(r): e_c and r of opposite signs -> more gain
        cg <= (e_c[10] != r_last[5]) ? ((cg == 13'h1FFF) ? cg : cg + 13'd1)
                                     : ((cg == 13'd0) ? cg : cg - 13'd1);
    end
endmodule
