module lock_det (
    input  logic               clk,       // ref_ck
    input  logic               rst_n,     // async, active low
    input  logic               run,       // CTRL.loop_en, synchronised
    input  logic signed [10:0] e_c,       // cancelled error, LSB/16
    input  logic               sat,       // the same conversion gave a raw end code
    input  logic        [ 7:0] fc,        // fine code now
    input  logic               blank,     // a planned switch took effect
    input  logic               quiet,     // a planned switch takes effect now: no band step
    input  logic               room_up,   // a ratio step waits for cb + 1 (fc near its top)
    input  logic               room_dn,   // a ratio step waits for cb - 1 (fc near its bottom)
    output logic               busy,      // a band step is under way
    output logic               busy_d,    // ... from the next rise (busy's next value)
    input  logic               band_auto, // CTRL.band_auto: step cb at a band-edge fine code
    input  logic        [ 4:0] cb_reg,    // CB
    output logic        [ 4:0] cb,        // coarse band to the DCO
    output logic               up_q,      // a band step up: the integrator moves by -BSTEP now
    output logic               dn_q,      // ... down: by +BSTEP
    output logic               lock,
    output logic               lost,      // a loss since the loop was started
    output logic               band_fail  // a band step was needed past cb = 0 or 31
);
  // lock_det: lock and loss of lock on the cancelled error (DR-11, SR-5).
  // Lock after 64 cycles in a row within +-2 LSB. Loss after 8 cycles in a row beyond
  // +-12 LSB; a raw end code counts as beyond whatever the prediction (SR-5). A fine code
  // within 5 % of its end (<= 12 or >= 243) for 8 cycles steps cb by one band and moves the
  // integrator by BSTEP the other way, without a restart (a larger cb and a larger fc both
  // lower the frequency); with band_auto = 0, or at the end of cb, it is a loss.
  // A ratio step of the mode switch that lacks room gets its band step at once (SR-4).
  // Both counts are blanked for 64 cycles after a planned switch or a band step; a band
  // step clears lock (not lost): the loop is recovering, not lost.
  // While run = 0, cb = CB at once, and the flags clear.
  localparam logic signed [10:0] E_LOCK = 11'sd32;    // 2 LSB
  localparam logic signed [10:0] E_LOSS = 11'sd192;   // 12 LSB

  logic [6:0] n_good, n_blank;
  logic [3:0] n_bad;
  logic [4:0] cb_run;
  logic       good, beyond, hi, lo, bad, step_up, step_dn;

  always_comb begin
    good    = !sat && e_c <= E_LOCK && e_c >= -E_LOCK;
    beyond  = sat || e_c > E_LOSS || e_c < -E_LOSS;
    hi      = fc >= 8'd243;
    lo      = fc <= 8'd12;
    bad     = beyond || hi || lo;
    busy    = up_q || dn_q;
    step_up = band_auto && !quiet && !busy && cb_run != 5'd31
              && ((n_blank == 7'd0 && n_bad == 4'd7 && bad && hi) || room_up);
    step_dn = band_auto && !quiet && !busy && cb_run != 5'd0
              && ((n_blank == 7'd0 && n_bad == 4'd7 && bad && lo) || room_dn);
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      cb_run    <= '0;
      n_good    <= '0;
      n_bad     <= '0;
      n_blank   <= '0;
      lock      <= 1'b0;
      lost      <= 1'b0;
      band_fail <= 1'b0;
      up_q      <= 1'b0;
      dn_q      <= 1'b0;
    end else if (!run) begin
      cb_run    <= cb_reg;
      n_good    <= '0;
      n_bad     <= '0;
      n_blank   <= '0;
      lock      <= 1'b0;
      lost      <= 1'b0;
      band_fail <= 1'b0;
      up_q      <= 1'b0;
      dn_q      <= 1'b0;
    end else begin
      // cb moves at the edge where the preset reaches fc, so the two change together; the
      // preset itself is +-BSTEP while up_q or dn_q is high (the filter's adder takes it)
      up_q  <= step_up;
      dn_q  <= step_dn;
      if (up_q) cb_run <= cb_run + 5'd1;
      if (dn_q) cb_run <= cb_run - 5'd1;
      if (blank || step_up || step_dn) begin
        n_blank <= 7'd64;
        n_good  <= '0;
        n_bad   <= '0;
        if (step_up || step_dn) lock <= 1'b0;
      end else if (n_blank != 7'd0) begin
        n_blank <= n_blank - 7'd1;
      end else begin
        n_good <= good ? n_good + 7'd1 : 7'd0;        // wraps in lock: harmless
        if (good && n_good == 7'd63) lock <= 1'b1;
        n_bad <= bad ? n_bad + 4'd1 : 4'd0;
        if (bad && n_bad == 4'd7) begin              // eighth cycle: a loss, or a band step above
          n_bad <= '0;
          lock  <= 1'b0;
          lost  <= 1'b1;
          if (band_auto && (hi || lo)) band_fail <= 1'b1;
        end
        // a ratio step that needs a band past the end of cb
        if ((room_up && cb_run == 5'd31) || (room_dn && cb_run == 5'd0)) band_fail <= 1'b1;
      end
    end

  assign cb = run ? cb_run : cb_reg;
  assign busy_d = run && (step_up || step_dn);
endmodule
