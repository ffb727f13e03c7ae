module pi_filter (
    input  logic               clk,       // ref_ck
    input  logic               rst_n,     // async, active low
    input  logic               run,       // CTRL.loop_en, synchronised
    input  logic signed [10:0] e,         // registered (cancelled) phase error, LSB/16
    input  logic               add,       // a step this cycle: I +- step instead of the update
    input  logic               add_neg,   // ... downwards
    input  logic        [15:0] step,      // its size, Q8.8 fine codes (KN or BSTEP)
    input  logic        [ 9:0] g,         // G, Q6.4 fine codes per LSB (NORM[13:4])
    input  logic        [15:0] fc_base,   // Q8.8 fine codes
    input  logic signed [15:0] integ,     // integrator preload, signed Q8.8 fine codes
    output logic        [ 7:0] fc,        // DCO fine code
    output logic        [ 7:0] fc_q,      // fc as registered, for checks inside the logic
    output logic        [ 7:0] fc_d,      // fc_q's next value, registered at the next rise
    output logic signed [15:0] i_q88      // integrator, Q8.8 (saturates at +-128), for KDCO
);
  // pi_filter: positional proportional-integral filter to the DCO fine code (DR-5).
  //
  //   e   = e_c / 16                                  phase error in LSB (+ = FB late, DCO slow)
  //   I  <= sat(I - rho G e), or sat(I +- step)       integrator, fine codes, from p a cycle old
  //   fc <= sat(floor(FC_base + I - alpha G e))       I before this cycle's update
  // G = NORM, fine codes per LSB. Three REF cycles of latency (DR-18, DR-30, DR-41): the TDC
  // converts at rise m, q is retimed on the REF fall and registered raw at rise m + 1, e_c is
  // registered in hatch_ctrl at rise m + 2, and fc here at rise m + 3, so the decoder and the
  // canceller have a whole cycle from a register and this filter a whole cycle. run, add, step,
  // G, FC_base and INTEG come registered with the error they act on (hatch_ctrl). The linear
  // loop x[n+1] = x[n] + fc[n] / G, with fc[n] = -alpha G x[n-3] - rho G sum x[k] over k <= n-5
  // (the integral a further two cycles late), by this filter's integers alpha = 0.0498 and
  // rho = 0.000626: open-loop crossover 0.80 MHz, 65.7 deg of phase margin, 1.18 MHz (-3 dB)
  // and 1.50 dB of peaking, against 68.6 deg, 1.11 MHz and 1.44 dB with two cycles (the plan's
  // alpha = 0.05, rho = alpha^2/4 give 65.8 deg and 1.19 MHz with three): alpha and rho are
  // kept. With three cycles only cycle 10 follows a step after cycle 5, alpha of it: 4.98 %
  // against loop_correction's 5 % (failure 104). A gear takes a second alpha' = 1/16 into the
  // proportional path while |e| >= 3 LSB (45 ps; the locked loop reads within ~1.5 LSB, its
  // jitter ~1.3 ps rms): 11.2 % of a 60 ps step by cycle 10, the locked loop unchanged.
  // A larger fine
  // code adds capacitance and lowers the frequency, so e > 0 lowers fc. While run = 0: I = INTEG and
  // fc = sat(floor(FC_base + INTEG)), at once (combinational), so a preloaded state appears at
  // the outputs and the loop starts from it.
  // step carries the mode switch's fc step (KN) or the band step's preset (BSTEP); in that
  // cycle it takes the place of the integrator's update (one cycle's rho G e, ~0.01 fine codes).
  // Fixed point (fine codes): G to 1/16 and below 64 (NORM[13:4]; regs refuses more); one product
  // p = G e_c in 2^-8 fine codes, then the two gains by shifts and adds:
  //   alpha = 204 / 2^12 = 0.0498 (204/4096 = 1/16 - 1/64 + 1/256 - 1/1024), alpha p in 2^-8
  //   rho   =  41 / 2^16 = 0.000626 (41/256 = 1/8 + 1/32 + 1/256; 0.05^2/4 + 0.1 %), in 2^-16
  //   gear: alpha' p = p/16 more in fc while |e_c| >= 48 (3 LSB), from the registered e_c
  // The shifted terms are floored: at most 3 x 2^-16 fine codes a cycle into the integrator,
  // which the loop takes up as an error of ~0.001 LSB, and 6 x 2^-8 in fc before its floor. fc is floored, not rounded: the
  // integrator takes up the half code, and the held fc = floor(FC_base + INTEG) matches it.
  // The integrator is Q11.16 (-1024..+1024), wider than the fine range so that a mode
  // switch beyond it is kept while cb steps band by band.
  localparam logic signed [26:0] I_MAX = 27'sh3FFFFFF;  // +1024 fine codes - 2^-16
  localparam logic signed [26:0] I_MIN = -27'sh4000000; // -1024 fine codes

  logic signed [20:0] p;           // G e_c, 2^-8 fine codes
  logic        [20:0] pp [10];      // its partial products
  logic        [20:0] m1 [6], m2 [4], m3 [2], m4 [2], m5 [2];   // ... in carry-save
  logic signed [18:0] r;           // rho p = p/8 + p/32 + p/256, each floored, 2^-16
  logic signed [18:0] r_q;         // r of the cycle before, for the integrator
  logic signed [27:0] i_sum;       // I - r_q, or I +- step, 2^-16, before saturation
  logic signed [27:0] i_step;      // I +- step, 2^-16
  logic signed [26:0] i_reg, i_next;
  logic signed [20:0] fc_q8;       // FC_base + I - alpha p (or + INTEG held), 2^-8
  logic signed [20:0] i_fc;        // I as fc takes it, 2^-8
  logic        [ 7:0] fc_next, fc_reg;
  logic        [20:0] x1, x2, x3, x4, x5, x6, x7, s1, c1, s2, c2, s3, c3, s4, c4, s5, c5;   // fc_q8's terms
  logic               geared;        // the gear: |e| >= 3 LSB

  // a + b + c as a sum word and a carry word (3:2 compressors), 21 bits
  function automatic logic [41:0] csa(input logic [20:0] a, input logic [20:0] b, input logic [20:0] c);
    return {a ^ b ^ c, (a[19:0] & b[19:0]) | (a[19:0] & c[19:0]) | (b[19:0] & c[19:0]), 1'b0};
  endfunction

  // a + b + cin, 21 bits, Kogge-Stone carries
  function automatic logic signed [20:0] add_pp(input logic [20:0] a, input logic [20:0] b, input logic cin);
    logic [20:0] gn, t, h;
    gn   = a & b;
    t    = a ^ b;
    h    = t;
    gn[0] = gn[0] | (t[0] & cin);
    for (int d = 1; d < 21; d = d * 2)
      for (int i = 20; i >= d; i--) begin
        gn[i] = gn[i] | (h[i] & gn[i - d]);
        h[i] = h[i] & h[i - d];
      end
    return $signed(t ^ {gn[19:0], cin});
  endfunction

  function automatic logic [7:0] clip8(input logic signed [12:0] x);   // to 0..255
    if (x < 13'sd0)        return 8'd0;
    else if (x > 13'sd255) return 8'd255;
    else                   return x[7:0];
  endfunction

  always_comb begin
    // p = G e: G's ten rows of e in carry-save, then the parallel-prefix adder (timing)
    for (int i = 0; i < 10; i++) pp[i] = g[i] ? 21'(e) << i : 21'd0;
    {m1[0], m1[1]} = csa(pp[0], pp[1], pp[2]);
    {m1[2], m1[3]} = csa(pp[3], pp[4], pp[5]);
    {m1[4], m1[5]} = csa(pp[6], pp[7], pp[8]);
    {m2[0], m2[1]} = csa(m1[0], m1[1], m1[2]);
    {m2[2], m2[3]} = csa(m1[3], m1[4], m1[5]);
    {m3[0], m3[1]} = csa(m2[0], m2[1], m2[2]);
    {m4[0], m4[1]} = csa(m3[0], m3[1], m2[3]);
    {m5[0], m5[1]} = csa(m4[0], m4[1], pp[9]);
    p       = add_pp(m5[0], m5[1], 1'b0);
    // rho's three terms summed in the product's own cycle, at 19 bits (|r| < 0.16 x 2^20),
    // so the integrator's update is one 28-bit subtraction of r_q
    r       = 19'(p >>> 3) + 19'(p >>> 5) + 19'(p >>> 8);
    // the step, I +- step x 2^8, in its own adder; the update, I - r_q, in another: the
    // step's select after both (timing: the select's fan-out stays off the carry chains)
    i_step  = 28'(i_reg) + (add_neg ? ~{4'd0, step, 8'd0} : {4'd0, step, 8'd0}) + 28'(add_neg);
    i_sum   = add ? i_step : 28'(i_reg) - 28'(r_q);
    if (i_sum[27] != i_sum[26]) i_next = i_sum[27] ? I_MIN : I_MAX;   // overflowed
    else                        i_next = i_sum[26:0];
    // running, fc from FC_base + I - alpha p; held, from FC_base + INTEG (below)
    // The integrator takes G e a cycle after the proportional path (r registered), and fc
    // takes I before that update: the product passes through no sum and saturation of the
    // integrator on its way to fc (timing), at one more cycle of latency in rho's path only.
    // With a step, fc takes I +- step, unsaturated.
    i_fc    = add ? 21'(i_step >>> 8) : 21'(i_reg >>> 8);
    // fc_q8 = FC_base + I - alpha p - gear as one sum of its seven terms (alpha's four shifted
    // copies of p and the gear's, each subtracted one as ~x + 1), in carry-save to two words and
    // a parallel-prefix adder: the same integer as the sum term by term (no term or partial sum
    // leaves 21 bits), without ripple carries after the product (timing). The gear's select
    // comes from e, a register, beside the product. Held, FC_base + INTEG in an
    // adder of its own, and run picks one at the end: run's fan-out stays off the sum.
    x1      = {5'b0, fc_base};
    x2      = i_fc;
    x3      = ~21'(p >>> 4);
    x4      = 21'(p >>> 6);
    x5      = ~21'(p >>> 8);
    x6      = 21'(p >>> 10);
    s1      = x1 ^ x2 ^ x3;
    c1      = {(x1[19:0] & x2[19:0]) | (x1[19:0] & x3[19:0]) | (x2[19:0] & x3[19:0]), 1'b1};  // + 1
    s2      = x4 ^ x5 ^ x6;
    c2      = {(x4[19:0] & x5[19:0]) | (x4[19:0] & x6[19:0]) | (x5[19:0] & x6[19:0]), 1'b0};
    s3      = s1 ^ c1 ^ s2;
    c3      = {(s1[19:0] & c1[19:0]) | (s1[19:0] & s2[19:0]) | (c1[19:0] & s2[19:0]), 1'b0};
    s4      = s3 ^ c3 ^ c2;
    c4      = {(s3[19:0] & c3[19:0]) | (s3[19:0] & c2[19:0]) | (c3[19:0] & c2[19:0]), 1'b0};
    geared   = e >= 11'sd48 || e <= -11'sd48;
    x7      = geared ? ~21'(p >>> 4) : 21'd0;
    s5      = s4 ^ c4 ^ x7;
    c5      = {(s4[19:0] & c4[19:0]) | (s4[19:0] & x7[19:0]) | (c4[19:0] & x7[19:0]), geared};  // + 1
    fc_q8   = run ? add_pp(s5, c5, 1'b1)                                           // + 1
                  : $signed({5'b0, fc_base}) + 21'(integ);
    fc_next = clip8(13'(fc_q8 >>> 8));
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      i_reg  <= '0;
      fc_reg <= '0;
      r_q    <= '0;
    end else begin
      r_q <= r;
      if (run) begin
        i_reg  <= i_next;
        fc_reg <= fc_next;
      end else begin
        i_reg  <= {{3{integ[15]}}, integ, 8'd0};     // INTEG in 2^-16
        fc_reg <= fc_next;
      end
    end

  assign fc   = run ? fc_reg : fc_next;
  assign fc_q = fc_reg;           // = fc while running; keeps the held path out of the checks
  assign fc_d = fc_next;          // the accumulator's room: the fc of the next cycle
  assign i_q88 = (i_reg[26:23] == 4'b0000 || i_reg[26:23] == 4'b1111) ? i_reg[23:8]
                 : (i_reg[26] ? 16'sh8000 : 16'sh7FFF);

endmodule
