module dth_gen (
    input  logic       ref_ck,
    input  logic       rst_n,     // async, active low (ref_ck domain)
    input  logic       en,        // CTRL.dither_en; dth = 0 when low
    input  logic       fix,       // the delay calibration sets dth: fixv
    input  logic [1:0] fixv,
    output logic [1:0] dth,       // to the TDC, changes on falling edges only
    output logic [1:0] dth_app    // dth as it was at the last rising edge
);
  // dth_gen: the TDC start-edge dither, 0..3 x LSB/4, from a 17-bit LFSR.
  //
  // REF's rising edge is the TDC start, so dth never changes there: the LFSR and
  // the dth register step on the FALLING edge of ref_ck. dth_app keeps the value
  // that was applied at the last rising edge, for tdc_decode to subtract while the
  // next one is already on its way (q is decoded between the falling edge and the
  // next rising edge, after dth has stepped).
  // x^17 + x^14 + 1, maximal length (131071); two steps a cycle give two new bits
  localparam logic [16:0] SEED = 17'h1B2C5;
  logic [16:0] lfsr, lfsr_next;

  always_comb begin
    lfsr_next = lfsr;
    for (int i = 0; i < 2; i++) lfsr_next = {lfsr_next[15:0], lfsr_next[16] ^ lfsr_next[13]};
  end

  always_ff @(negedge ref_ck or negedge rst_n)
    if (!rst_n) begin
      lfsr <= SEED;
      dth  <= 2'd0;
    end else begin
      lfsr <= lfsr_next;
      dth  <= fix ? fixv : (en ? lfsr_next[1:0] : 2'd0);
    end

  always_ff @(posedge ref_ck or negedge rst_n)
    if (!rst_n) dth_app <= 2'd0;
    else        dth_app <= dth;
endmodule
