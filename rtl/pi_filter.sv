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
// Fixed point (fine codes): G to 1/16 (NORM[15:4], 0.17 % of 36.9); one product
// p = G e_q in 2^-6 fine codes, then the two gains by shifts and adds:
//   alpha = 205 / 2^12 = 0.05005 (205 = 256 - 64 + 16 - 4 + 1), alpha p in 2^-18
//   rho   =  41 / 2^16 = 0.000626 (41 = 32 + 8 + 1; alpha^2/4 + 0.1 %), rho p in 2^-22
// The integrator is Q9.16 (-256..+256), so its smallest step, rho x 36.9 x 1/4 = 0.0058,
// keeps 8 bits.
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

  logic        [11:0] g;           // G, Q8.4
  logic signed [ 7:0] e8;          // e_q, -62..+65
  logic signed [20:0] p;           // G e_q, 2^-6 fine codes
  logic signed [28:0] a18;         // alpha p, 2^-18
  logic signed [31:0] i_q22;       // I + 1/2 - rho p, 2^-22
  logic signed [25:0] i_sum;       // 2^-16, before saturation
  logic signed [24:0] i_reg, i_next;
  logic signed [29:0] fc_q18;      // FC_base + 1/2 + I_new - alpha p, 2^-18
  logic signed [17:0] hold_q8;     // FC_base + INTEG, 2^-8
  logic        [ 7:0] fc_next, fc_hold, fc_reg;

  function automatic logic [7:0] clip8(input logic signed [12:0] x);   // to 0..255
    if (x < 13'sd0)        return 8'd0;
    else if (x > 13'sd255) return 8'd255;
    else                   return x[7:0];
  endfunction

  always_comb begin
    g       = norm[15:4];
    e8      = e[7:0];
    p       = $signed({1'b0, g}) * e8;
    a18     = (29'(p) <<< 8) - (29'(p) <<< 6) + (29'(p) <<< 4) - (29'(p) <<< 2) + 29'(p);
    i_q22   = $signed({i_reg, 6'd0}) + 32'sd32 - ((32'(p) <<< 5) + (32'(p) <<< 3) + 32'(p));
    i_sum   = 26'(i_q22 >>> 6);
    if (i_sum > 26'(I_MAX))      i_next = I_MAX;
    else if (i_sum < 26'(I_MIN)) i_next = I_MIN;
    else                         i_next = i_sum[24:0];
    fc_q18  = $signed({4'b0, fc_base, 10'd0}) + 30'sd131072 + (30'(i_next) <<< 2) - 30'(a18);
    fc_next = clip8(13'(fc_q18 >>> 18));
    hold_q8 = $signed({2'b0, fc_base}) + 18'(integ);
    fc_hold = clip8(13'((hold_q8 + 18'sd128) >>> 8));
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      i_reg  <= '0;
      fc_reg <= '0;
    end else begin
      if (run) begin
        i_reg  <= i_next;
        fc_reg <= fc_next;
      end else begin
        i_reg  <= {integ[15], integ, 8'd0};          // INTEG in 2^-16
        fc_reg <= fc_hold;
      end
    end

  assign fc = run ? fc_reg : fc_hold;

  logic unused_bits;               // G to 1/16 is enough; e_q fits 8 bits
  assign unused_bits = ^{norm[3:0], e[9:8]};
endmodule
