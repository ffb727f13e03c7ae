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
  // (the integral a further two cycles late), by this filter's integers alpha = 1/16 and
  // rho = 1/1024 = alpha^2/4: open-loop crossover 1.00 MHz, 63.2 deg of phase margin, 1.57 MHz
  // (-3 dB) and 1.57 dB of peaking. With three cycles only cycle 10's move follows a step after
  // cycle 5, alpha of it: the plan's alpha = 0.05 removes 4.98 %, under loop_correction's 5 %
  // (failure 104); 1/16 removes 6.25 % for 1.12 ps of linear jitter at tt against 1.00.
  // A larger fine
  // code adds capacitance and lowers the frequency, so e > 0 lowers fc. While run = 0: I = INTEG and
  // fc = sat(floor(FC_base + INTEG)), at once (combinational), so a preloaded state appears at
  // the outputs and the loop starts from it.
  // step carries the mode switch's fc step (KN) or the band step's preset (BSTEP); in that
  // cycle it takes the place of the integrator's update (one cycle's rho G e, ~0.01 fine codes).
  // Fixed point (fine codes): G to 1/16 and below 64 (NORM[13:4]; regs refuses more); one product
  // p = G e_c in 2^-8 fine codes, then the two gains by shifts and adds:
  //   alpha = 1/16: alpha p = p/16, in 2^-8
  //   rho = 1/1024: r = p/4, in 2^-16
  // Each shift is floored: under 2^-16 fine codes a cycle into the integrator and 2^-8 in fc
  // before its floor. fc is floored, not rounded: the
  // integrator takes up the half code, and the held fc = floor(FC_base + INTEG) matches it.
  // The integrator is Q11.16 (-1024..+1024), wider than the fine range so that a mode
  // switch beyond it is kept while cb steps band by band.
  localparam logic signed [26:0] I_MAX = 27'sh3FFFFFF;  // +1024 fine codes - 2^-16
  localparam logic signed [26:0] I_MIN = -27'sh4000000; // -1024 fine codes

  logic signed [20:0] p;           // G e_c, 2^-8 fine codes
  logic        [20:0] pp [10];      // its partial products
  logic        [20:0] m1 [6], m2 [4], m3 [2], m4 [2], m5 [2];   // ... in carry-save
  logic signed [18:0] r;           // rho p = p/4, floored, 2^-16 (|p| < 2^20)
  logic signed [18:0] r_q;         // r of the cycle before, for the integrator
  logic signed [27:0] i_sum;       // I - r_q, or I +- step, 2^-16, before saturation
  logic signed [27:0] i_step;      // I +- step, 2^-16
  logic signed [26:0] i_reg, i_next;
  logic signed [20:0] fc_q8;       // FC_base + I - alpha p (or + INTEG held), 2^-8
  logic signed [20:0] i_fc;        // I as fc takes it, 2^-8
  logic        [ 7:0] fc_next, fc_reg;
  logic        [20:0] x1, x2, x3, s1, c1;   // fc_q8's terms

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
    // rho p by a shift, registered, so the integrator's update is one 28-bit subtraction of r_q
    r       = 19'(p >>> 2);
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
    // fc_q8 = FC_base + I - alpha p as one sum of its three terms (alpha p subtracted as ~x + 1),
    // in carry-save to two words and a parallel-prefix adder (timing). Held, FC_base + INTEG in an
    // adder of its own, and run picks one at the end: run's fan-out stays off the sum.
    x1      = {5'b0, fc_base};
    x2      = i_fc;
    x3      = ~21'(p >>> 4);
    s1      = x1 ^ x2 ^ x3;
    c1      = {(x1[19:0] & x2[19:0]) | (x1[19:0] & x3[19:0]) | (x2[19:0] & x3[19:0]), 1'b1};  // + 1
    fc_q8   = run ? add_pp(s1, c1, 1'b0)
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
