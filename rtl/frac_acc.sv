module frac_acc (
    input  logic        clk,       // ref_ck
    input  logic        rst_n,     // async, active low
    input  logic        en,        // CTRL.frac_en, synchronised: fractional mode wanted
    input  logic [ 5:0] k,         // KFRAC, 1..63 (regs refuses 0)
    input  logic        nsel,      // integer mode: 0 -> N = 31, 1 -> N = 32
    input  logic        ready,     // the fc step for the pending change is computed
    output logic        div_sel,   // 1 -> N = 32
    output logic        active,    // the accumulator runs
    output logic [ 5:0] res,       // residue of the conversion decoded now, 1/64 Tdco
    output logic signed [7:0] dk,  // next ratio minus running ratio, 1/64 (for the fc step)
    output logic        go,        // a change takes effect at the next edge
    output logic        sw         // a change took effect at the last edge: step fc now
);
  // frac_acc: first-order accumulator of k/64 that picks the divide ratio each REF cycle,
  // and the glitch-free switch between integer and fractional mode (DR-4, SR-3).
  //
  // Fractional: {carry, acc} <= acc + k; div_sel = carry one cycle later. The counters
  // sample div_sel mid-count (DR-6), so the FB edge at REF edge m is late by
  // -(acc[m-2] - 32)/64 Tdco plus a constant: res is acc two edges back, for the canceller.
  // A switch (enter, leave, new k) takes effect at an edge where acc = 32, so the prediction
  // is 0 across it (SR-3: leaving or changing k waits up to 64 cycles for that residue).
  // The period after the switch edge still runs at the old ratio; sw is high for the
  // cycle after it, so the PI filter steps fc at the next edge, with the new ratio.
  // Integer mode: acc held at 32, div_sel = nsel at once, with no REF edge needed: the
  // counters sample div_sel mid-count, so the ratio is set from the register write on,
  // before the logic's reset synchroniser has seen any REF edge.
  logic       carry;
  logic [5:0] acc, k_run, r1, k_use;
  logic       sel_q, drain;       // sel_q holds a fractional carry while drain = 1
  logic       change;

  // a change is wanted: mode, or k while running; taken at acc = 32 once the step is ready
  assign change = (en != active) || (active && k != k_run);
  assign go     = change && ready && acc == 6'd32;
  assign k_use  = go ? k : k_run;
  // the step is computed ahead: for entering while in integer mode, for leaving while running
  // with no new k, so a request finds it ready and waits only for the residue
  assign dk     = $signed((active && !(en && k != k_run)) ? {1'b0, nsel, 6'd0} : {2'b0, k}) -
                  $signed(active ? {2'b0, k_run} : {1'b0, nsel, 6'd0});

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      {carry, acc} <= {1'b0, 6'd32};
      k_run        <= 6'd32;
      active       <= 1'b0;
      sel_q        <= 1'b0;
      drain        <= 1'b0;
      r1           <= 6'd32;
      res          <= 6'd32;
      sw           <= 1'b0;
    end else begin
      sel_q <= active ? carry : nsel;
      drain <= active;
      r1    <= acc;
      res   <= r1;
      sw    <= go;
      if (go) begin
        active <= en;
        k_run  <= k;
      end
      if (go ? en : active) {carry, acc} <= {1'b0, acc} + {1'b0, k_use};
      else                  {carry, acc} <= {1'b0, 6'd32};
    end

  assign div_sel = drain ? sel_q : nsel;
endmodule
