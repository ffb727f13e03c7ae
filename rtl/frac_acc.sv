module frac_acc (
    input  logic        clk,       // ref_ck
    input  logic        rst_n,     // async, active low
    input  logic        run,       // CTRL.loop_en, synchronised
    input  logic        en,        // CTRL.frac_en, synchronised: fractional mode wanted
    input  logic [ 5:0] k,         // KFRAC, 1..63 (regs refuses 0)
    input  logic        nsel,      // integer mode: 0 -> N = 31, 1 -> N = 32
    input  logic        follow,    // nsel is taken at once (the registers'): else it ramps while running
    input  logic [ 7:0] fc,        // the fine code registered at the next rise, for the room a ratio step needs
    input  logic        hold,      // a band step is under way from the next rise
    output logic        div_sel,   // 1 -> N = 32
    output logic        active,    // the accumulator runs
    output logic [ 5:0] res,       // residue of this cycle's conversion, 1/64 Tdco
    output logic        go,        // a ratio step takes effect at the next edge
    output logic        sw,        // a ratio step took effect at the last edge: step fc now
    output logic        sw_up,     // ... and it raised the ratio (fc steps down by KN)
    output logic        room_up,   // a step is wanted but fc lacks room: cb + 1 first
    output logic        room_dn,   // ... cb - 1 first
    output logic        pending    // the running ratio is not the wanted one yet
);
  // frac_acc: first-order accumulator of k/64 that picks the divide ratio each REF cycle,
  // and the glitch-free switch between integer and fractional mode (DR-4, SR-3, SR-4).
  //
  // Fractional: {carry, acc} <= acc + k; div_sel = carry one cycle later. The counters
  // sample div_sel mid-count (DR-6), so the FB edge at REF edge m is late by
  // -(acc[m-2] - 32)/64 Tdco plus a constant: res is acc two edges back, for the canceller
  // (hatch_ctrl registers it once more, for the decode in the cycle after the conversion).
  // The running ratio moves towards the wanted one (KFRAC, or 64 nsel in integer mode) by
  // 1/64 a step, each at an edge where acc = 32, so the prediction is 0 across it (SR-3:
  // leaving or changing k waits up to 64 cycles for that residue) and fc steps by KN, well
  // inside the fine range; a step that would take fc within 13 codes of an end first asks
  // for a band step (cb by one, fc preset), so the clock moves monotonically and no trial
  // band is run (SR-4). The period after the step edge still runs at the old ratio; sw is
  // high in the cycle after it, so the PI filter steps fc at the next edge, with the new one.
  // While the loop is held (run = 0) the ratio takes the wanted value at the next acc = 32.
  // Integer mode: acc held at 32. With the loop held, div_sel = nsel at once, with no REF
  // edge needed: the counters sample div_sel mid-count, so the ratio is set from the register
  // write on, before the logic's reset synchroniser has seen any REF edge; the registers'
  // nsel is written with the loop held (follow = 1) and is not ramped. The sequencer's nsel
  // follows its wanted ratio (follow = 0): with the loop running the integer side is n_run,
  // the one the ramp last reached, so a wanted ratio across 31.5 ramps from there.
  logic       carry;
  logic [5:0] acc, k_run, r1;
  logic [6:0] want, cur, next, nxt;  // ratios in 1/64 above 31: 0..64
  logic       nxt_frac;
  logic       sel_q, drain;     // sel_q holds a fractional carry while drain = 1
  logic       n_run, n_int;     // integer side while running; in effect
  logic       change, up, room;

  always_comb begin
    n_int   = (run && !follow) ? n_run : nsel;
    want    = en ? {1'b0, k} : {nsel, 6'd0};
    cur     = active ? {1'b0, k_run} : {n_int, 6'd0};
    change  = want != cur;
    up      = want > cur;
    next    = up ? cur + 7'd1 : cur - 7'd1;
    nxt     = run ? next : want;                // held loop: the wanted ratio at once
    nxt_frac = nxt != 7'd0 && nxt != 7'd64;
    room    = up ? fc >= 8'd26 : fc <= 8'd229;  // fc moves by KN (~12) and stays off the ends
    go      = change && (!run || (room && !hold)) && acc == 6'd32;
    room_up = run && change && !room && !up;    // fc rises: more capacitance first
    room_dn = run && change && !room && up;
    pending = change;
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      {carry, acc} <= {1'b0, 6'd32};
      k_run        <= 6'd32;
      active       <= 1'b0;
      sel_q        <= 1'b0;
      drain        <= 1'b0;
      n_run        <= 1'b0;
      r1           <= 6'd32;
      res          <= 6'd32;
      sw           <= 1'b0;
      sw_up        <= 1'b0;
    end else begin
      sel_q <= active ? carry : n_int;
      if (!run || follow) n_run <= nsel;
      else if (go && !nxt_frac) n_run <= nxt[6];
      drain <= active;
      r1    <= acc;
      res   <= r1;
      sw    <= go;
      sw_up <= up;
      if (go) begin
        active <= nxt_frac;
        k_run  <= nxt[5:0];
      end
      if (go ? nxt_frac : active)
        {carry, acc} <= {1'b0, acc} + {1'b0, go ? nxt[5:0] : k_run};
      else
        {carry, acc} <= {1'b0, 6'd32};
    end

  assign div_sel = drain ? sel_q : n_int;
endmodule
