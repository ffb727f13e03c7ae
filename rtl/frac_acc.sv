// frac_acc: first-order accumulator of k/64 that picks the divide ratio each REF cycle.
//
// Fractional mode:  {carry, acc} <= acc + k          (k = 1..63, N = 31 + k/64 on average)
//                   div_sel     <= carry             (one cycle after the accumulator's carry)
// The counters sample div_sel mid-count (DR-6), so a carry seen at REF edge n sets
// N = 32 for the FB period that starts after edge n + 1: a fixed latency the canceller knows.
// Integer mode (en = 0): acc held at 32 (prediction 0 at a switch, DR-4), div_sel = nsel.
module frac_acc (
    input  logic       clk,      // ref_ck
    input  logic       rst_n,    // async, active low
    input  logic       en,       // CTRL.frac_en, synchronised
    input  logic [5:0] k,        // KFRAC, 1..63 (regs refuses 0)
    input  logic       nsel,     // integer mode: 0 -> N = 31, 1 -> N = 32
    output logic       div_sel   // 1 -> N = 32
);
  logic [5:0] acc;    // residue, in 1/64 of a DCO period (for the canceller, later)
  logic       carry;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      {carry, acc} <= {1'b0, 6'd32};
      div_sel      <= 1'b0;
    end else if (en) begin
      {carry, acc} <= {1'b0, acc} + {1'b0, k};
      div_sel      <= carry;
    end else begin
      {carry, acc} <= {1'b0, 6'd32};
      div_sel      <= nsel;
    end
endmodule
