// frac_acc: first-order accumulator of k/64 that picks the divide ratio each REF cycle.
//
// Fractional mode:  {carry, acc} <= acc + k          (k = 1..63, N = 31 + k/64 on average)
//                   div_sel     <= carry             (one cycle after the accumulator's carry)
// The counters sample div_sel mid-count (DR-6), so a carry seen at REF edge n sets
// N = 32 for the FB period that starts after edge n + 1: a fixed latency the canceller knows.
// Integer mode (en = 0): acc held at 32 (prediction 0 at a switch, DR-4), div_sel = nsel
// at once, with no REF edge needed: the counters sample div_sel mid-count (DR-6), so the
// ratio is set from the register write on, before the logic's reset synchroniser has seen
// any REF edge, and a loop started in lock keeps its feedback phase.
module frac_acc (
    input  logic       clk,      // ref_ck
    input  logic       rst_n,    // async, active low
    input  logic       en,       // CTRL.frac_en, synchronised
    input  logic [5:0] k,        // KFRAC, 1..63 (regs refuses 0)
    input  logic       nsel,     // integer mode: 0 -> N = 31, 1 -> N = 32
    output logic       div_sel   // 1 -> N = 32
);
  logic       sel_q;    // fractional mode: the carry, one cycle late
  logic [5:0] acc;    // residue, in 1/64 of a DCO period (for the canceller, later)
  logic       carry;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      {carry, acc} <= {1'b0, 6'd32};
      sel_q        <= 1'b0;
    end else if (en) begin
      {carry, acc} <= {1'b0, acc} + {1'b0, k};
      sel_q        <= carry;
    end else begin
      {carry, acc} <= {1'b0, 6'd32};
      sel_q        <= nsel;
    end

  assign div_sel = en ? sel_q : nsel;
endmodule
