module fstep (
    input  logic               clk,     // ref_ck
    input  logic               rst_n,   // async, active low
    input  logic signed [ 7:0] dk,      // change of the ratio, 1/64, -64..+64
    input  logic        [15:0] kn,      // KN, Q8.8 fine codes per 1/64 of N (quasi-static)
    output logic signed [23:0] step,    // -dk x KN, Q16.8 fine codes
    output logic               ready    // step belongs to the present dk
);
  // fstep: the fine-code step of a mode switch, -dk x KN, by shift and add, a bit of |dk|
  // a cycle (DR-4: fc is stepped by the known frequency change). A higher ratio raises the
  // frequency, so fc falls. Recomputed whenever dk moves; ready 8 cycles after. KN is
  // written while no switch is pending.
  logic signed [ 7:0] a;              // dk of the product under way
  logic        [ 6:0] m;              // |dk|, shifted left a bit a cycle (Horner, MSB first)
  logic signed [23:0] acc;            // -dk x kn so far
  logic        [ 2:0] i;
  logic               busy;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      a    <= '0;
      m    <= '0;
      acc  <= '0;
      i    <= '0;
      busy <= 1'b0;
    end else if (a != dk) begin
      a    <= dk;
      m    <= dk[7] ? 7'(-dk) : dk[6:0];
      acc  <= '0;
      i    <= '0;
      busy <= 1'b1;
    end else if (busy) begin
      // one adder: + kn for dk < 0, + ~kn + 1 for dk > 0
      if (m[6]) acc <= (acc <<< 1) + ($signed({8'b0, kn}) ^ {24{!a[7]}}) + 24'(!a[7]);
      else      acc <= acc <<< 1;
      m <= m << 1;
      i <= i + 3'd1;
      if (i == 3'd6) busy <= 1'b0;
    end

  assign step  = acc;
  assign ready = !busy && a == dk;
endmodule
