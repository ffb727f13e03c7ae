module tdc_decode
  import tdc_map_pkg::*;
(
    input  logic [NCMP-1:0]    q,     // retimed comparator outputs (52)
    input  logic        [ 1:0] cfg,   // configuration of this conversion
    input  logic        [ 1:0] dth,   // start-edge dither applied to this conversion
    output logic signed [ 4:0] code,  // -16..+15 LSB
    output logic signed [ 7:0] e_q,   // -62..+65 LSB/4
    output logic               sat
);
  // tdc_decode: the Vernier TDC's 52 comparators to a signed phase error in LSB/4.
  //
  // q[i] = 1 when x = t_stop - t_start < T_i, with T_i = 5m - 4n LSB (tdc_map_pkg).
  // Configuration cfg uses 32 of the 52, one for each threshold -16..+15.
  // p    = number of them with q = 1 (thresholds not passed); s = 32 - p passed.
  //        Counting, not a priority search: a bubble moves the count by one at most.
  // code = s - 17 = 15 - p, clipped to -16..+15      (x in [code, code+1) LSB)
  //        in five bits 15 - p = 16 + ~p, so code = {p[4], ~p[3:0]}: no adder; p = 32 clips
  // The start edge was delayed by dth x LSB/4, so x_true = x + dth/4 LSB:
  // e_q  = 4 code + 2 + dth                         (phase error in LSB/4, mid-bin)
  // sat  = (p == 0) or (p == 32)                    (x beyond the range at either end)
  // Combinational: q is retimed ~2 ns after the REF rise and stable for a cycle.
  logic [NTHR-1:0] thr;      // thr[j]: comparator of threshold TMAX - j, this configuration
  logic [     5:0] p;        // thresholds not passed, 0..32
  logic [     1:0] c1 [16];  // the count as a balanced tree: pairs, ...
  logic [     2:0] c2 [ 8];
  logic [     3:0] c3 [ 4];
  logic [     4:0] c4 [ 2];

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
    for (int i = 0; i < 2; i++)  c4[i] = {1'b0, c3[2*i]} + {1'b0, c3[2*i+1]};
    p = {1'b0, c4[0]} + {1'b0, c4[1]};
  end

  assign sat  = (p == 6'd0) || p[5];
  assign code = p[5] ? 5'(TMIN) : {p[4], ~p[3:0]};
  assign e_q  = {{1{code[4]}}, code, 2'b00} + {5'd0, 3'd2 + {1'b0, dth}};
endmodule
