module seq (
    input  logic               clk,       // ref_ck
    input  logic               rst_n,     // async, active low
    input  logic               go,        // CTRL.seq_en, synchronised: 0 -> 1 starts
    input  logic        [ 6:0] want,      // wanted ratio above 31, 1/64: 0..64
    input  logic               lock,
    input  logic               pending,   // a ratio change under way
    input  logic signed [15:0] i_fc,      // integrator, Q8.8 fine codes
    input  logic               bs_done,
    input  logic               band_step, // lock_det steps cb: the integrator moves by BSTEP now
    input  logic               cal_done,
    input  logic               cal_fail,
    output logic               own,       // the sequencer drives the loop's settings
    output logic               run,       // the loop runs
    output logic               frac,      // the accumulator's ratio: fractional,
    output logic        [ 5:0] k,         // ... its k,
    output logic               nsel,      // ... its integer side (R0)
    output logic               bs_start,
    output logic               cal_start_d,
    output logic               cal_start_t,
    output logic               calm,      // delay calibration or trim: fixed configuration, dither
    output logic               trim,      // trim: the loop's error is held at 0
    output logic               trimmed,   // OFFS from the trim is in effect
    output logic               kn_ok,     // kn and norm are measured
    output logic        [15:0] kn,        // fine codes per 1/64 of N, Q8.8
    output logic        [15:0] norm,      // G, Q8.8
    output logic               busy,      // start-up under way: register writes are held
    output logic               ready,     // start-up done and locked: CLK_ADC valid
    output logic               fail       // delay calibration failed: seeds, loop running
);
  // seq: cold start (DR-10, DR-16). bias and DCO 1 us; band search at the integer N nearest
  // the wanted ratio (R0 = 0 or 64), loop held; integer lock; one ratio step towards the band
  // (R1 = 1 or 63) and, 2 us later, KN = |integrator difference| between the two locked points,
  // G = KN x 3.072 (N = 32) or x 2.976 (N = 31) (DR-8); ramp to the odd ratio nearest the
  // wanted one (R1 for integer targets) by the mode switch; delay calibration there; offset
  // trim; lock again; then the wanted ratio and lock: ready. Band search runs only here,
  // before ready, so no trial band is run on a valid CLK_ADC (SR-4).
  // The integer lock waits 300 cycles at least, so the integrator has settled before KN's
  // first point. A band step inside STEP (the ratio step's lack of room, or a band-edge fine
  // code as the DCO drifts) puts a band's worth of fine codes into I - I_a: the measurement is
  // void, and the sequencer returns to R0, locks again in the new band and repeats STEP, up to
  // three times. A band step in the fourth window voids it too: its 200 cycles start again for
  // the loop to settle, and KN and NORM stay the registers' (BSTEP, the register's value, is
  // no measure of the DCO's band). A lock wait gives up after 1024 cycles and goes on; a failed delay calibration holds the
  // loop where it is with the seed codes, fail set. go = 0 returns the settings to the registers.
  typedef enum logic [3:0] {IDLE, BIAS, BAND, LOCK1, STEP, RAMP, DCAL, TRIM, LOCK2, FINAL, RUN,
                            HOLD} st_t;
  st_t         st;
  logic        go_q;
  logic [ 2:0] tries;              // STEP's windows voided by a band step; 4: KN not measured
  logic [10:0] n;
  logic signed [15:0] i_a;
  logic        r0_hi;              // R0 = 64 (N = 32)
  logic [ 6:0] r1, rcal, ratio;
  logic [15:0] a_op, b_op, sum;   // KN and G, once a start-up: one adder over five cycles
  logic        b_inv;

  always_comb begin
    r0_hi  = want >= 7'd32;
    r1     = r0_hi ? 7'd63 : 7'd1;
    rcal   = want == 7'd64 ? 7'd63 : (want | 7'd1);
    // norm is the adder's accumulator: at n = 195 the difference I - I_a, 196 its magnitude
    // (KN), 197 KN x 3, 198 + KN / 128, 199 + KN / 16 or - KN / 32 (subtraction: operand
    // inverted, carry in). KN is I four cycles before the end of STEP's 200, settled.
    unique case (n[2:0])
      3'd3:    begin a_op = i_fc;                b_op = i_a;            b_inv = 1'b1;     end
      3'd4:    begin a_op = 16'd0;               b_op = norm;           b_inv = norm[15]; end
      3'd5:    begin a_op = {norm[14:0], 1'b0}; b_op = norm;           b_inv = 1'b0;     end
      3'd6:    begin a_op = norm;                b_op = kn >> 7;        b_inv = 1'b0;     end
      default: begin a_op = norm;                b_op = r0_hi ? kn >> 4 : kn >> 5; b_inv = !r0_hi; end
    endcase
    sum = a_op + (b_inv ? ~b_op : b_op) + 16'(b_inv);
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      st          <= IDLE;
      go_q        <= 1'b0;
      n           <= '0;
      i_a         <= '0;
      kn          <= '0;
      norm        <= '0;
      kn_ok       <= 1'b0;
      tries       <= '0;
      bs_start    <= 1'b0;
      cal_start_d <= 1'b0;
      cal_start_t <= 1'b0;
      fail        <= 1'b0;
    end else begin
      go_q        <= go;
      bs_start    <= 1'b0;
      cal_start_d <= 1'b0;
      cal_start_t <= 1'b0;
      n           <= n + 11'd1;
      if (!go) begin
        st    <= IDLE;
        kn_ok <= 1'b0;
        fail  <= 1'b0;
      end else
        unique case (st)
          IDLE: if (!go_q) begin st <= BIAS; n <= '0; tries <= '0; end
          BIAS: if (n == 11'd99) begin st <= BAND; bs_start <= 1'b1; end
          BAND: if (bs_done) begin st <= LOCK1; n <= '0; end
          LOCK1: if ((lock && n >= 11'd300) || n == 11'd1023) begin st <= STEP; i_a <= i_fc; n <= '0; end
          STEP: if (band_step && tries < 3'd3) begin
                  st    <= LOCK1;                // the integer lock again, at R0 in the new band
                  n     <= '0;
                  tries <= tries + 3'd1;
                end else if (band_step) begin
                  n     <= '0;
                  tries <= 3'd4;
                end else if (pending) n <= '0;
                else begin
                  // norm = kn x (3 + 1/16 + 1/128) or x (3 - 1/32 + 1/128), mod 2^16 as one sum
                  if (n >= 11'd195) norm <= sum;
                  if (n == 11'd196) kn <= sum;
                  if (n == 11'd199) begin
                    kn_ok <= !tries[2];
                    st    <= RAMP;
                  end
                end
          RAMP: if (!pending && n >= 11'd2) begin st <= DCAL; cal_start_d <= 1'b1; end
          DCAL: if (cal_done) begin
                  if (cal_fail) begin st <= HOLD; fail <= 1'b1; end
                  else begin st <= TRIM; cal_start_t <= 1'b1; end
                end
          TRIM: if (cal_done) begin st <= LOCK2; n <= '0; end
          LOCK2: if ((lock && n >= 11'd64) || n == 11'd1023) begin st <= FINAL; n <= '0; end
          FINAL: if (pending) n <= '0;
                 else if (lock && n >= 11'd200) st <= RUN;
          default: ;                          // RUN, HOLD
        endcase
    end

  always_comb begin
    own     = st != IDLE;
    run     = !(st == IDLE || st == BIAS || st == BAND);
    unique case (st)
      STEP:                    ratio = r1;
      RAMP, DCAL, TRIM, LOCK2: ratio = rcal;
      FINAL, RUN, HOLD:        ratio = want;
      default:                 ratio = r0_hi ? 7'd64 : 7'd0;
    endcase
    frac    = ratio != 7'd0 && ratio != 7'd64;
    k       = ratio[5:0];
    nsel    = r0_hi;
    calm    = st == DCAL || st == TRIM;
    trim    = st == TRIM;
    trimmed = st == LOCK2 || st == FINAL || st == RUN;
    busy    = own && st != RUN && st != HOLD;
    ready   = st == RUN;
  end
endmodule
