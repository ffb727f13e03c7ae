// pi_filter: positional proportional-integral filter to the DCO fine code (DR-5).
//
//   e   = e_q / 4 = code + (2 + dth) / 4            phase error in LSB (+ = FB late, DCO slow)
//   I  <= sat(I - rho G e)                          integrator, fine codes
//   fc <= sat(round(FC_base + I - alpha G e))       the new I, registered at the next ref_ck rise
// G = NORM, fine codes per LSB; alpha = 0.05, rho = alpha^2/4: 1.07 MHz, 72 deg with the one
// cycle of latency. A larger fine code adds capacitance and lowers the frequency, so e > 0
// lowers fc. While run = 0: I = INTEG and fc = sat(round(FC_base + INTEG)), at once
// (combinational), so a preloaded state appears at the outputs and the loop starts from it.
//
// Timing: code arrives late (q is retimed on the REF falling edge, half a cycle before fc is
// registered); dth, I and the gains are known from the rising edge. So the sums are split:
//   fc_q16 = [FC_base + 1/2 + I - (KP + KI) (2 + dth)] - 4 (KP + KI) code
//   I_q22  = [I + 1/2          - KI (2 + dth)]        - 4 KI code
// the brackets early, one short signed product and one subtraction late.
// Fixed point (fine codes): G to 1/16 (NORM[15:4], 0.17 % of 36.9); per LSB/4 of e_q,
// KP = G x 3277 / 2^16 (alpha 0.0500) and KI = G x 41 / 2^16 (rho 0.000626, +0.1 %),
// registered from NORM, which is written while the loop is held. KP + KI in 2^-16 (18 bits);
// KI in 2^-22 (18 bits); the integrator in 2^-16 (Q9.16, -256..+256), so its smallest step,
// rho x 36.9 x 1/4 = 0.0058, keeps 8 bits.
module pi_filter (
    input  logic               clk,       // ref_ck
    input  logic               rst_n,     // async, active low
    input  logic               run,       // CTRL.loop_en, synchronised
    input  logic signed [ 4:0] code,      // TDC code of the last conversion, LSB
    input  logic        [ 1:0] dth,       // dither applied to it, LSB/4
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
  logic        [ 2:0] d;           // 2 + dth: the mid-bin and dither part of e_q
  logic signed [26:0] fc_early;    // FC_base + 1/2 + I - kc d, 2^-16
  logic signed [31:0] i_early;     // I + 1/2 - ki d, 2^-22
  logic signed [27:0] fc_q16;
  logic signed [31:0] i_q22;
  logic signed [25:0] i_sum;       // 2^-16, before saturation
  logic signed [24:0] i_reg, i_next;
  logic signed [17:0] hold_q8;     // FC_base + INTEG, 2^-8
  logic        [ 7:0] fc_next, fc_hold, fc_reg;

  function automatic logic [7:0] clip8(input logic signed [11:0] x);   // to 0..255
    if (x < 12'sd0)        return 8'd0;
    else if (x > 12'sd255) return 8'd255;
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
    d        = 3'd2 + {1'b0, dth};
    fc_early = $signed({3'b0, fc_base, 8'd0}) + 27'sd32768 + 27'(i_reg) - $signed(27'(kc) * 27'(d));
    i_early  = $signed({i_reg, 6'd0}) + 32'sd32 - $signed(32'(ki) * 32'(d));
    fc_q16   = 28'(fc_early) - 28'($signed({1'b0, kc}) * code) * 28'sd4;
    i_q22    = i_early - 32'($signed({1'b0, ki}) * code) * 32'sd4;
    i_sum    = 26'(i_q22 >>> 6);
    if (i_sum > 26'(I_MAX))      i_next = I_MAX;
    else if (i_sum < 26'(I_MIN)) i_next = I_MIN;
    else                         i_next = i_sum[24:0];
    fc_next  = clip8(12'(fc_q16 >>> 16));
    hold_q8  = $signed({2'b0, fc_base}) + 18'(integ);
    fc_hold  = clip8(12'((hold_q8 + 18'sd128) >>> 8));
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
