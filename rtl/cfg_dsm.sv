module cfg_dsm (
    input  logic       clk,        // ref_ck
    input  logic       rst_n,      // async, active low
    input  logic       en,         // CTRL.dsm_en
    input  logic [1:0] cfg_fixed,  // CTRL.cfg_fixed
    output logic [1:0] cfg         // configuration of the next conversion
);
  // cfg_dsm: second-order delta-sigma choosing the TDC configuration 0..3 each REF cycle.
  //
  // Error feedback, NTF = (1 - z^-1)^2, values in 1/256:
  //   u = 1.5 + d,  d = (2 r + 1)/256 with r a signed 4-bit LFSR word: +-15/256, mean 0
  //   v = u + 2 e[n-1] - e[n-2]
  //   y = round(v) clipped to 0..3,  e = v - y
  // |e| <= 1/2, so v stays within -0.06..3.06 and y never overloads; the mean of y is 1.5.
  // Without d a constant 1.5 settles into a short cycle (DR-3); the LFSR dither makes
  // all four configurations occur with no idle tone.
  // When en = 0 the configuration is cfg_fixed (CTRL.cfg_fixed).
  localparam logic signed [10:0] U_MEAN = 11'sd384;    // 1.5 x 256
  localparam logic [22:0]        SEED   = 23'h5A3C1F;

  // x^23 + x^18 + 1, maximal length; four steps a cycle give a fresh 4-bit word
  logic        [22:0] lfsr, lfsr_next;
  // |e| <= 1/2 (128) needs 9 bits; v within -16..+784 (-0.06..3.06 x 256) needs 11
  logic signed [ 8:0] e1, e2, e;
  logic signed [10:0] u, v;
  logic        [ 1:0] y;

  always_comb begin
    lfsr_next = lfsr;
    for (int i = 0; i < 4; i++) lfsr_next = {lfsr_next[21:0], lfsr_next[22] ^ lfsr_next[17]};
    u = U_MEAN + {{6{lfsr_next[3]}}, lfsr_next[3:0], 1'b1};   // 1.5 + (2r + 1)/256
    v = u + (11'(e1) <<< 1) - 11'(e2);
    if (v < 11'sd128)      y = 2'd0;                          // round(v/256), clipped
    else if (v < 11'sd384) y = 2'd1;
    else if (v < 11'sd640) y = 2'd2;
    else                   y = 2'd3;
    e = 9'(v - $signed({1'b0, y, 8'd0}));
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      lfsr <= SEED;
      e1   <= '0;
      e2   <= '0;
      cfg  <= 2'd0;
    end else begin
      lfsr <= lfsr_next;
      e1   <= e;
      e2   <= e1;
      cfg  <= en ? y : cfg_fixed;
    end
endmodule
