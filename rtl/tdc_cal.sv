module tdc_cal (
    input  logic               clk,       // ref_ck
    input  logic               rst_n,     // async, active low
    input  logic               start_d,   // one cycle: delay calibration from the seeds
    input  logic               start_t,   // one cycle: offset trim
    input  logic        [ 8:0] ds_seed,   // DS
    input  logic        [ 8:0] df_seed,   // DF
    input  logic        [ 5:0] res,       // residue of the conversion decoded now (a rise back)
    input  logic signed [ 4:0] code_q,    // code of the conversion in e_c (configuration 0)
    input  logic signed [ 7:0] e_q_q,     // its error, LSB/4
    input  logic signed [10:0] e_c,       // cancelled error (gain CG, the target), LSB/16
    output logic        [ 8:0] ds,
    output logic        [ 8:0] df,
    output logic signed [ 7:0] offs,      // LSB/16
    output logic        [ 1:0] dth_w,     // the dither while calibrating: a window's own
    output logic               zero,      // drives cal_zero: the trim runs
    output logic               busy,
    output logic               done,      // one cycle: a step finished
    output logic               fail       // the delays could not be calibrated: the seeds hold
);
  // tdc_cal: delay calibration over the fractional ramp (DR-9), then the offset trim (DR-10).
  // The ramp at k = 63 (or 1) passes every phase of one DCO period in 64 cycles, so with the
  // canceller at the target gain CG = Tdco / 15 ps, over a window of 64 conversions:
  //   G = sum sign(r) e_c                   > 0: the LSB is long             (r = residue - 32)
  //   D = hits(fold) - hits(fold - 1)       < 0: fold codes narrow, eps = 4 tauS - 5 tauF > 0
  // fold codes 2 mod 5 in -8..7 (configuration 0). The fold code is LSB - eps wide, so
  // G ~ 89 (dLSB - 0.19 eps) / ps (e_c in LSB/4) and D ~ -0.8 eps / ps.
  // The dither is a window's own while calibrating: dth_w = 0..3 in turn, one value for a whole
  // window, so four windows put the ramp's 64 phases at 4 offsets a quarter LSB apart, a
  // 256-point grid. With the LFSR's dither each conversion lands at random among the four and
  // D's hits spread by 3.5 a window at the target (120 windows), 4.3 ps of eps, which sign
  // steps of one window could not average.
  // A line's code ds = 128 r + f leaves its DAC 431 - j units of current, j = 96 r + f
  // (vdl_line), so its delay rises with j, 0..415, and the top 32 codes of a range repeat the
  // bottom of the next: every step here is a step of j (a slow line steps to a smaller j),
  // and the line gets code(j). These readings hold near the target only: a fold code more
  // than about an LSB off leaves the TDC non-monotonic and both wrong. The corners scale the
  // lines' delays above their floors by up to ~17 % (ss: the fast line ~5 % more than the
  // slow), so first a search steps each line's current by a share of itself, each line by the
  // sign of its own error (e_s, e_f below), 8 windows of 8 cycles settling and 64 measuring:
  // 1/4, 1/8 .. 1/512 of the current, and a quarter of that when the signs differ, since
  // opposite steps move eps ~5 times as far as the LSB. Then 3 blocks of 4 windows, each
  // ending in a step of each line in proportion to its error, scaled by the line's own
  // gain (e I^2 / 2^19 codes of j, to +-63), half that in the last block. A step in
  // proportion to G alone, the same for both lines' j, had a loop gain of 0.8 to 2.2 over
  // the corners (0.12 to 0.31 ps a j) and left 3 of the 12 spreads of the logic bench outside.
  // A search pass reaches 0.58 to 1.59 times its start's current; the lines' currents spread by
  // ~3.6 (slow) and ~4.4 (fast) over the supply and temperature corners, so a pass whose
  // slow-line signs were all alike runs again from where it ended, up to NP passes (0.20 to
  // 4.0 times the seed's current).
  // A line that ends at j = 0 or 415, or a last pass whose slow-line signs were all alike:
  // fail, and both take the seeds again.
  // Trim: cal_zero for 6 + 256 cycles with the LFSR's dither and the loop's configurations
  // (hatch_ctrl); OFFS = mean e_q x 4, LSB/16.
  // Every input is registered (code_q and e_q_q with e_c): no path from q reaches here.
  // e_c, code_q and e_q_q of conversion m are registered at rise m + 2 (three cycles of
  // latency, hatch_ctrl): a window's sums take the conversions made at its cycles 6 to 69
  // (one earlier than the two-cycle logic's, still three or more after its lines' steps at
  // its rises 2 and 3), and the trim counts the conversions made at its cycles 4 to 258, as
  // the two-cycle logic did (its cal_zero a cycle longer).
  localparam int NS = 8;         // search windows
  localparam int NB = 3;         // blocks of four windows
  localparam int NP = 3;         // search passes at most
  typedef enum logic [1:0] {IDLE, SAR, LMS, TRIM} st_t;
  st_t               st;
  logic       [ 3:0] step;       // SAR: windows left 8..1; LMS: 11..0, blocks of 4
  logic       [ 8:0] n;          // cycles into the window
  logic       [ 8:0] ds_t, df_t; // j of each line
  logic       [ 7:0] mu;         // the search's step of j: the current over 2^sh
  logic       [ 3:0] sh;
  logic              first_up, one_way;  // the search's first sign, and every sign the same
  logic       [ 1:0] pass;       // search passes made before this one
  logic signed [16:0] s_s;       // G of a window or block (+-65536); the trim's sum of e_q
  logic signed [ 7:0] s_f;       // D of a block: +-64 at most
  logic signed [ 8:0] ec4;       // e_c, LSB/4
  logic              r_neg, r_mid, fold, fold_b, win_end, rail, neg_s;
  logic              ok;         // the last delay calibration converged
  logic              blk_end;    // LMS: the fourth window of a block ends
  logic              post0, post1, post2; // a window's first cycles: ds's step sized, made
                                          // with df's sized, df's made
  logic              sar_q, blk_q, fin;  // the window that ended: a search step, a block's
                                          // step (half gain in the last), the last
  logic              g_q;         // the last block: half the gain
  logic       [ 3:0] shb_q, sh_q; // the search's shift, without and with the signs' part
  logic              ups_q, upf_q;
  logic       [ 4:0] as_q, af_q;  // |e_s| / 8, |e_f| / 8
  logic              ns_q, nf_q;  // e_s < 0, e_f < 0
  logic signed [10:0] s_sat;      // G to +-1023
  logic signed [11:0] e;          // a line's error: e_s at the window's end, e_f a cycle later
  logic              e_up;        // e > 0: the line is slow
  logic       [ 4:0] a_e;         // |e| / 8, rounded, to 31
  logic       [ 4:0] a_in;
  logic              n_in;
  logic       [ 8:0] i_in;        // the stepped line's current, 431 - j
  logic       [ 8:0] i_nx;        // the current of the line sized next cycle
  logic       [ 5:0] q_in;        // ~ its square / 2^12, registered a cycle ahead
  logic       [10:0] p_in;
  logic       [ 7:0] lms;         // the size of a block's step in j
  logic       [16:0] x_s;        // this cycle's term of s_s, inverted when it is subtracted
  logic       [ 8:0] c_in;       // the line whose step is sized: ds, then df
  logic signed [ 9:0] c_d, d_q;  // the step, and as registered
  logic       [ 8:0] c_j;        // the one code adder: ds, then df
  logic       [ 8:0] c_out;

  // j - d within 0..415: d > 0 is a slow line's step (a smaller j, faster)
  function automatic logic [8:0] clipj(input logic [8:0] c, input logic signed [9:0] d);
    logic signed [10:0] v;
    v = $signed({2'b0, c}) - 11'(d);
    if (v < 11'sd0)        return 9'd0;
    else if (v > 11'sd415) return 9'd415;
    else                   return v[8:0];
  endfunction

  function automatic logic [8:0] j_of(input logic [8:0] c);       // code -> j = 96 r + f
    return {1'b0, c[8:7], 6'd0} + {2'd0, c[8:7], 5'd0} + {2'd0, c[6:0]};
  endfunction

  function automatic logic [8:0] code_of(input logic [8:0] j);    // j -> 128 r + f, f < 128
    logic [1:0] r;
    r = j >= 9'd288 ? 2'd3 : (j >= 9'd192 ? 2'd2 : (j >= 9'd96 ? 2'd1 : 2'd0));
    return {r, 7'(j - ({1'b0, r, 6'd0} + {2'd0, r, 5'd0}))};
  endfunction

  always_comb begin
    ec4     = 9'(e_c >>> 2);
    fold    = code_q == -5'sd8 || code_q == -5'sd3 || code_q == 5'sd2 || code_q == 5'sd7;
    fold_b  = code_q == -5'sd9 || code_q == -5'sd4 || code_q == 5'sd1 || code_q == 5'sd6;
    win_end = n == 9'd71;
    blk_end = st == LMS && step[1:0] == 2'd0;
    // a window's (search) or block's errors of each line's delay, about 71 and 89 a ps in a
    // block (tauS, tauF too long): dLSB ~ G / 356 - 0.06 D, eps ~ -D / 3.2, and
    // dtauS = 5 dLSB - eps, dtauF = 4 dLSB - eps; one adder, the slow line's at the window's
    // end, the fast line's in the next cycle, the sums held till then
    s_sat   = s_s[16:10] == 7'h00 || s_s[16:10] == 7'h7F ? s_s[10:0] : (s_s[16] ? -11'sd1023 : 11'sd1023);
    e       = 12'(s_sat) + (post0 ? (12'(s_f) <<< 3) - 12'(s_f) - 12'(s_f >>> 2)   // G + 6.75 D
                                  : 12'(s_f) + 12'(s_f >>> 3));                    // G + 1.125 D
    e_up    = !e[11] && e != 12'sd0;
    a_e     = e[11] ? (e < -12'sd251 ? 5'd31 : 5'((-e + 12'sd4) >>> 3))
                    : (e > 12'sd251 ? 5'd31 : 5'((e + 12'sd4) >>> 3));
    // a line's delay moves by B KC / I^2 a step of j (I = 431 - j): the search steps it by
    // I / 2^sh, sh from 2, and by a quarter of that when the lines' signs differ (opposite
    // steps move eps ~5 times as far as the LSB); a block by e I^2 / 2^19, a gain of ~0.85
    // (0.6 to 1.2 over the corners and the roundings below), I^2 / 64 as I x round(I / 64);
    // half that in the last block, for the sums' noise. A step is sized in one cycle
    // and made in the next: ds in a window's second cycle, df in its third (timing).
    c_in    = post0 ? ds_t : df_t;
    i_in    = 9'd431 - c_in;
    sh      = post0 ? shb_q + (ups_q != e_up ? 4'd2 : 4'd0) : sh_q;
    mu      = 8'(i_in >> sh);
    a_in    = post0 ? as_q : af_q;
    n_in    = post0 ? ns_q : nf_q;
    i_nx    = 9'd431 - (win_end ? ds_t : df_t);
    p_in    = 11'(a_in) * 11'(q_in);
    lms     = g_q ? 8'((p_in + 11'd16) >> 5) : 8'((p_in + 11'd8) >> 4);    // rounded
    lms     = lms > 8'd63 ? 8'd63 : lms;
    if (sar_q)      c_d = (post0 ? ups_q : upf_q) ? 10'(mu) : -10'(mu);
    else if (blk_q) c_d = n_in ? -10'(lms) : 10'(lms);
    else            c_d = 10'sd0;
    c_j     = post1 ? ds_t : df_t;
    c_out   = clipj(c_j, d_q);
    // sign(r) e_c through the adder's carry: x or ~x + 1
    neg_s = st != TRIM && r_neg && !r_mid;
    x_s   = st == TRIM ? 17'(e_q_q) : (r_mid ? 17'd0 : 17'(ec4));
    x_s   = neg_s ? ~x_s : x_s;
    rail = one_way || ds_t == 9'd0 || ds_t == 9'd415 || df_t == 9'd0 || df_t == 9'd415;
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      st       <= IDLE;
      step     <= '0;
      n        <= '0;
      first_up <= 1'b0;
      one_way  <= 1'b0;
      pass     <= '0;
      ds_t     <= '0;
      df_t     <= '0;
      s_s      <= '0;
      s_f      <= '0;
      sar_q    <= 1'b0;
      blk_q    <= 1'b0;
      g_q      <= 1'b0;
      fin      <= 1'b0;
      shb_q    <= '0;
      sh_q     <= '0;
      d_q      <= '0;
      post0    <= 1'b0;
      post1    <= 1'b0;
      post2    <= 1'b0;
      q_in     <= '0;
      ups_q    <= 1'b0;
      upf_q    <= 1'b0;
      as_q     <= '0;
      ns_q     <= 1'b0;
      af_q     <= '0;
      nf_q     <= 1'b0;
      r_neg    <= 1'b0;
      r_mid    <= 1'b1;
      offs     <= '0;
      zero     <= 1'b0;
      done     <= 1'b0;
      fail     <= 1'b0;
      ok       <= 1'b0;
    end else begin
      done  <= 1'b0;
      post0 <= win_end && (st == SAR || st == LMS);   // registered: n's decode off the steps
      post1 <= post0;
      post2 <= post1;
      r_neg <= !res[5];                       // of the conversion that e_c holds next cycle
      r_mid <= res == 6'd32;
      unique case (st)
        IDLE: begin
          n   <= '0;
          s_s <= '0;
          s_f <= '0;
          if (start_d) begin
            st      <= SAR;
            step    <= 4'(NS);
            one_way <= 1'b1;
            pass    <= '0;
            ds_t    <= j_of(ds_seed);
            df_t    <= j_of(df_seed);
            fail    <= 1'b0;
            ok      <= 1'b0;
            sar_q   <= 1'b0;
            blk_q   <= 1'b0;
            fin     <= 1'b0;
          end else if (start_t) begin
            st   <= TRIM;
            zero <= 1'b1;
            s_s  <= 17'sd32;                  // half of the divisor below: the mean rounded
          end
        end
        SAR, LMS: begin
          n <= n + 9'd1;
          if (n >= 9'd8) begin                // settled: measure
            s_s <= s_s + x_s + 17'(neg_s);
            s_f <= s_f + (fold ? 8'sd1 : (fold_b ? -8'sd1 : 8'sd0));
          end
          d_q  <= c_d;
          q_in <= 6'((12'(i_nx) * 12'(3'((i_nx + 9'd32) >> 6))) >> 6);
          if (post0) begin                    // ds's step sized; the fast line's error
            upf_q <= e_up;
            af_q  <= a_e;
            nf_q  <= e[11];
            sh_q  <= sh;
            if (sar_q || blk_q) begin
              s_s <= '0;
              s_f <= '0;
            end
          end
          if (post1) ds_t <= c_out;           // ds's step; df's sized
          if (post2) begin                    // df's step
            df_t  <= c_out;
            sar_q <= 1'b0;
            blk_q <= 1'b0;
            if (fin) begin
              st <= TRIM;                     // a cycle more, then done
              n  <= 9'd511;
            end
          end
          if (win_end) begin                  // the slow line's error
            n     <= '0;
            sar_q <= st == SAR;
            blk_q <= blk_end;
            g_q   <= step[3:2] == 2'd0;
            fin   <= st == LMS && step == 4'd0;
            shb_q <= 4'(NS + 2) - step;
            ups_q <= e_up;
            as_q  <= a_e;
            ns_q  <= e[11];
            step  <= step - 4'd1;
            if (st == SAR) begin
              if (step == 4'(NS)) first_up <= e_up;
              else if (e_up != first_up) one_way <= 1'b0;
              if (step == 4'd1) begin
                if (one_way && e_up == first_up && pass != 2'(NP - 1)) begin
                  // every slow-line sign alike: the target lies beyond this pass's reach, so
                  // the search runs again from where it ended
                  step    <= 4'(NS);
                  pass    <= pass + 2'd1;
                end else begin
                  st   <= LMS;
                  step <= 4'(4 * NB - 1);
                end
              end
            end
          end
        end
        TRIM: begin
          n <= n + 9'd1;
          if (n == 9'd511) begin              // the end of the delay calibration
            fin  <= 1'b0;
            st   <= IDLE;
            done <= 1'b1;
            fail <= rail;
            ok   <= !rail;
          end else begin
            // e_q_q is two cycles late: conversions 4..258 of the trim, as its n counts them
            if (n >= 9'd6) s_s <= s_s + x_s + 17'(neg_s);
            if (n == 9'd261) begin
              // mean e_q (LSB/4) x 4 = (sum + 32) / 64, floored, to LSB/16 within +-8 LSB
              offs <= s_s[16:13] == 4'b0000 || s_s[16:13] == 4'b1111 ? s_s[13:6]
                    : (s_s[16] ? -8'sd128 : 8'sd127);
              zero <= 1'b0;
              st   <= IDLE;
              done <= 1'b1;
            end
          end
        end
        default: st <= IDLE;
      endcase
    end

  assign busy = st != IDLE;
  assign dth_w = step[1:0];
  // the trials while calibrating, the result once converged, else (and after a failure) the seeds
  assign ds   = (st == SAR || st == LMS || (st == TRIM && n == 9'd511) || ok) ? code_of(ds_t) : ds_seed;
  assign df   = (st == SAR || st == LMS || (st == TRIM && n == 9'd511) || ok) ? code_of(df_t) : df_seed;
endmodule
