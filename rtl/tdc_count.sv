module tdc_count
  import tdc_map_pkg::*;
(
    input  logic [NCMP-1:0] q,     // retimed comparator outputs (52)
    input  logic     [ 1:0] cfg,   // configuration of this conversion
    output logic     [15:0] n8     // thresholds not passed in each group of eight, 0..8, four groups
);
  // tdc_count: the first half of the decode, in the half cycle after the REF fall (q leaves
  // the retiming flops ~0.84 ns after it at ss, 125 C): this configuration's 32 comparators,
  // thr[j] of threshold TMAX - j, counted in four groups of eight, thr[8g .. 8g + 7] in
  // n8[4g +: 4]. hatch_ctrl registers the counts at the next rise and tdc_decode ends the sum.
  logic [NTHR-1:0] thr;
  logic [     1:0] c1 [16];  // the count as a balanced tree: pairs, fours, eights
  logic [     2:0] c2 [ 8];
  logic [     3:0] c3 [ 4];

  always_comb begin
    for (int j = 0; j < NTHR; j++)
      unique case (cfg)
        2'd0: thr[j] = q[CFG0[6*j +: 6]];
        2'd1: thr[j] = q[CFG1[6*j +: 6]];
        2'd2: thr[j] = q[CFG2[6*j +: 6]];
        2'd3: thr[j] = q[CFG3[6*j +: 6]];
      endcase
    for (int i = 0; i < 16; i++) c1[i] = {1'b0, thr[2*i]} + {1'b0, thr[2*i+1]};
    for (int i = 0; i < 8; i++)  c2[i] = {1'b0, c1[2*i]} + {1'b0, c1[2*i+1]};
    for (int i = 0; i < 4; i++)  c3[i] = {1'b0, c2[2*i]} + {1'b0, c2[2*i+1]};
  end

  assign n8 = {c3[3], c3[2], c3[1], c3[0]};
endmodule
