module tdc_decode
  import tdc_map_pkg::*;
(
    input  logic        [15:0] n8,    // tdc_count's four counts of this conversion
    input  logic        [ 1:0] dth,   // start-edge dither applied to this conversion
    output logic signed [ 4:0] code,  // -16..+15 LSB
    output logic signed [ 7:0] e_q,   // -62..+65 LSB/4
    output logic               sat
);
  // tdc_decode: the Vernier TDC's 52 comparators to a signed phase error in LSB/4, from the
  // counts that tdc_count takes in the configuration of the conversion.
  //
  // q[i] = 1 when x = t_stop - t_start < T_i, with T_i = 5m - 4n LSB (tdc_map_pkg).
  // Configuration cfg uses 32 of the 52, one for each threshold -16..+15.
  // p    = number of them with q = 1 (thresholds not passed); s = 32 - p passed.
  //        Counting, not a priority search: a bubble moves the count by one at most.
  //        tdc_count counts them in four groups of eight; here p = their sum.
  // code = s - 17 = 15 - p, clipped to -16..+15      (x in [code, code+1) LSB)
  //        in five bits 15 - p = 16 + ~p, so code = {p[4], ~p[3:0]}: no adder; p = 32 clips
  // The start edge was delayed by dth x LSB/4, so x_true = x + dth/4 LSB:
  // e_q  = 4 code + 2 + dth                         (phase error in LSB/4, mid-bin)
  // sat  = (p == 0) or (p == 32)                    (x beyond the range at either end)
  // Combinational, from registers: hatch_ctrl registers the counts and the dither at the
  // rise after the conversion (three cycles of latency).
  logic [5:0] p;             // thresholds not passed, 0..32
  logic [4:0] c4 [2];

  always_comb begin
    for (int i = 0; i < 2; i++) c4[i] = {1'b0, n8[8*i +: 4]} + {1'b0, n8[8*i+4 +: 4]};
    p = {1'b0, c4[0]} + {1'b0, c4[1]};
  end

  assign sat  = (p == 6'd0) || p[5];
  assign code = p[5] ? 5'(TMIN) : {p[4], ~p[3:0]};
  assign e_q  = {{1{code[4]}}, code, 2'b00} + {5'd0, 3'd2 + {1'b0, dth}};
endmodule
