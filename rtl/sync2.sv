module sync2 #(
    parameter int WIDTH = 1
) (
    input  logic             clk,
    input  logic             rst_n,   // async, active low
    input  logic [WIDTH-1:0] d,       // from another clock domain
    output logic [WIDTH-1:0] q        // d two clk rising edges later
);
  // sync2: two-flop synchroniser into the clk domain, one per bit of WIDTH.
  // Also serves as a reset synchroniser (d = 1): reset asserts at once and
  // releases two clk edges after rst_n rises.
  logic [WIDTH-1:0] meta;             // first flop: may go metastable, never used

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {q, meta} <= '0;
    else        {q, meta} <= {meta, d};
endmodule
