// pi_filter: positional proportional-integral filter to the DCO fine code (DR-5).
//
//   e   = e_q / 4                                   phase error in LSB (+ = FB late, DCO slow)
//   I  <= sat(I - rho G e)                          integrator, fine codes
//   fc <= sat(round(FC_base + I - alpha G e))       with the new I
// G = NORM, fine codes per LSB. Two REF cycles of latency (DR-18): q is retimed on the REF
// fall, e_q is registered in hatch_ctrl at the next rise, and fc here at the rise after, so
// the decoder and this filter each have a whole cycle. alpha = 0.05, rho = alpha^2/4 with
// the two cycles: 1.14 MHz, 69 deg, 1.4 dB peaking. A larger fine code adds capacitance and
// lowers the frequency, so e > 0 lowers fc. While run = 0: I = INTEG and
// fc = sat(round(FC_base + INTEG)), at once (combinational), so a preloaded state appears at
// the outputs and the loop starts from it.
// Fixed point (fine codes): G to 1/16 (NORM[15:4], 0.17 % of 36.9); per LSB/4 of e_q,
// KP = G x 3277 / 2^16 (alpha 0.0500) and KI = G x 41 / 2^16 (rho 0.000626, +0.1 %),
// registered from NORM, which is written while the loop is held. KP + KI in 2^-16 (18 bits);
// KI in 2^-22 (18 bits); the integrator in 2^-16 (Q9.16, -256..+256), so its smallest step,
// rho x 36.9 x 1/4 = 0.0058, keeps 8 bits.
module pi_filter (
    input  logic               clk,       // ref_ck
    input  logic               rst_n,     // async, active low
    input  logic               run,       // CTRL.loop_en, synchronised
    input  logic signed [ 9:0] e,         // registered phase error, LSB/4
    input  logic        [15:0] norm,      // G, Q8.8 fine codes per LSB (bits 3:0 unused)
    input  logic        [15:0] fc_base,   // Q8.8 fine codes
    input  logic signed [15:0] integ,     // integrator preload, signed Q8.8 fine codes
    output logic        [ 7:0] fc         // DCO fine code
);
  localparam logic signed [24:0] I_MAX = 25'sh0FFFFFF;  // +256 fine codes - 2^-16
  localparam logic signed [24:0] I_MIN = -25'sh1000000; // -256 fine codes

  logic        [17:0] kc;          // (KP + KI) per LSB/4, 2^-16 fine codes
  logic        [17:0] ki;          // KI per LSB/4, 2^-22 fine codes
  logic        [11:0] g;           // G, Q8.4
  logic        [23:0] kc_full;     // G x (3277 + 41), 2^-22
  logic        [17:0] kc_next, ki_next;
  logic signed [28:0] fc_q16;      // FC_base + 1/2 + I - (KP + KI) e, 2^-16
  logic signed [31:0] i_q22;       // I + 1/2 - KI e, 2^-22
  logic signed [25:0] i_sum;       // 2^-16, before saturation
  logic signed [24:0] i_reg, i_next;
  logic signed [17:0] hold_q8;     // FC_base + INTEG, 2^-8
  logic        [ 7:0] fc_next, fc_hold, fc_reg;

  function automatic logic [7:0] clip8(input logic signed [12:0] x);   // to 0..255
    if (x < 13'sd0)        return 8'd0;
    else if (x > 13'sd255) return 8'd255;
    else                   return x[7:0];
  endfunction

  // the gains, by shifts and adds: 3318 = 4096 - 1024 + 256 - 16 + 8 - 2 (alpha 3277 + rho 41),
  // 41 = 32 + 8 + 1; quasi-static, registered
  always_comb begin
    g       = norm[15:4];
    kc_full = (24'(g) << 12) - (24'(g) << 10) + (24'(g) << 8) - (24'(g) << 4) + (24'(g) << 3)
              - (24'(g) << 1);
    kc_next = 18'((kc_full + 24'd32) >> 6);
    ki_next = (18'(g) << 5) + (18'(g) << 3) + 18'(g);
  end

  always_comb begin
    fc_q16  = $signed({5'b0, fc_base, 8'd0}) + 29'sd32768 + 29'(i_reg)
              - 29'($signed({1'b0, kc}) * e);
    i_q22   = $signed({i_reg, 6'd0}) + 32'sd32 - 32'($signed({1'b0, ki}) * e);
    i_sum   = 26'(i_q22 >>> 6);
    if (i_sum > 26'(I_MAX))      i_next = I_MAX;
    else if (i_sum < 26'(I_MIN)) i_next = I_MIN;
    else                         i_next = i_sum[24:0];
    fc_next = clip8(13'(fc_q16 >>> 16));
    hold_q8 = $signed({2'b0, fc_base}) + 18'(integ);
    fc_hold = clip8(13'((hold_q8 + 18'sd128) >>> 8));
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      kc     <= '0;
      ki     <= '0;
      i_reg  <= '0;
      fc_reg <= '0;
    end else begin
      kc <= kc_next;
      ki <= ki_next;
      if (run) begin
        i_reg  <= i_next;
        fc_reg <= fc_next;
      end else begin
        i_reg  <= {integ[15], integ, 8'd0};          // INTEG in 2^-16
        fc_reg <= fc_hold;
      end
    end

  assign fc = run ? fc_reg : fc_hold;

  logic unused_norm_lsbs;         // G to 1/16 is enough (see above)
  assign unused_norm_lsbs = ^norm[3:0];
endmodule
