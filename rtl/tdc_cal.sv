module tdc_cal (
    input  logic               clk,       // ref_ck
    input  logic               rst_n,     // async, active low
    input  logic               start_d,   // one cycle: delay calibration from the seeds
    input  logic               start_t,   // one cycle: offset trim
    input  logic        [ 8:0] ds_seed,   // DS
    input  logic        [ 8:0] df_seed,   // DF
    input  logic        [ 5:0] res,       // residue of the conversion decoded now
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
  // slow), so first a search steps each line's current by a share of itself, each line by its
  // own sign (sS = G + D, sF = D), 8 windows of 8 cycles settling and 64 measuring: 1/4,
  // 1/8 .. 1/512 of the current, and a quarter of that when the signs differ, since opposite
  // steps move eps ~5 times as far as the LSB. Then 3 blocks of 4 windows, each ending in a
  // step in proportion to its sums, to +-31 codes of j:
  //   ds: G / 16       (0.12 to 0.31 ps a j at the corners' codes: 13 to 35 in G a block)
  //   df: D / 2 (D / 4 in the last block) + the step of ds
  // (the fast line follows the slow one, which moves eps by 4 dtauS, and takes the rest of
  // eps at about half its gain, so that the grid's residue does not rattle.)
  // A line that ends at j = 0 or 415, or a search whose slow-line signs were all alike: fail,
  // and both take the seeds again.
  // Trim: cal_zero for 5 + 256 cycles with the LFSR's dither; OFFS = mean e_q x 4, LSB/16.
  // Every input is registered (code_q and e_q_q with e_c): no path from q reaches here.
  typedef enum logic [1:0] {IDLE, SAR, LMS, TRIM} st_t;
  st_t               st;
  logic       [ 3:0] step;       // SAR: windows left 8..1; LMS: 11..0, blocks of 4
  logic       [ 8:0] n;          // cycles into the window
  logic       [ 8:0] ds_t, df_t; // j of each line
  logic       [ 7:0] mu;         // the search's step of j
  logic       [ 3:0] sh;         // ... the lines' currents over 2^sh
  logic              up_s, up_f; // the search: the line is slow
  logic              first_up, one_way;  // the search's first sign, and every sign the same
  logic signed [16:0] s_s;       // G of a window or block (+-65536); the trim's sum of e_q
  logic signed [ 7:0] s_f;       // D of a block: +-64 at most
  logic signed [ 8:0] ec4;       // e_c, LSB/4
  logic              r_neg, r_mid, fold, fold_b, win_end, rail, neg_s;
  logic              ok;         // the last delay calibration converged
  logic signed [ 9:0] f_d;       // df's step, made at the window's second cycle
  logic              blk_end;    // LMS: the fourth window of a block ends
  logic              blk_q;      // ... a cycle later: df's step is sized now
  logic signed [10:0] e_s, e_f;  // a block's errors of the slow and fast line
  logic signed [10:0] e_fq;      // e_f kept for df's step
  logic signed [10:0] e_in;
  logic       [ 8:0] i_in;       // the stepped line's current, 431 - j
  logic       [ 5:0] q_in;       // ~ its square / 2^12
  logic       [ 5:0] a_in;       // |e| / 4, to 63
  logic       [11:0] p_in;
  logic       [12:0] p_rnd;
  logic signed [ 9:0] lms;       // the step in j
  logic              g_sh, g_q;  // the block's gain: 1, or 1/2 after the first block
  logic       [ 3:0] sh_in, sh_q;
  logic              sar_q, upf_q;  // the search's df step is sized next cycle, its sign
  logic       [16:0] x_s;        // this cycle's term of s_s, inverted when it is subtracted
  logic       [ 8:0] c_in;       // the one code adder: ds at the window's end, df a cycle later
  logic signed [ 9:0] c_d;
  logic       [ 8:0] c_out;

  function automatic logic signed [10:0] sat10(input logic signed [16:0] v);  // to +-1023
    if (v > 17'sd1023)       return 11'sd1023;
    else if (v < -17'sd1023) return -11'sd1023;
    else                     return 11'(v);
  endfunction

  function automatic logic [3:0] lead(input logic [9:0] v);       // its leading one, 0 for 0
    lead = 4'd0;
    for (int i = 1; i < 10; i++) if (v[i]) lead = 4'(i);
  endfunction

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
    // a block's (or window's) errors of each line's delay, about 71 and 89 a ps in a block
    // (tauS, tauF too long): dLSB ~ G / 356 - 0.06 D, eps ~ -D / 3.2, and
    // dtauS = 5 dLSB - eps, dtauF = 4 dLSB - eps
    e_s     = sat10(s_s + 17'(s_f) + 17'(s_f >>> 3));                          // G + 1.125 D
    e_f     = sat10(s_s + (17'(s_f) <<< 3) - 17'(s_f) - 17'(s_f >>> 2));       // G + 6.75 D
    up_s    = !e_s[10] && e_s != 11'sd0;
    up_f    = !e_f[10] && e_f != 11'sd0;
    sh      = 4'd10 - step + (up_s != up_f ? 4'd2 : 4'd0);
    // sign(r) e_c through the adder's carry: x or ~x + 1
    neg_s = st != TRIM && r_neg && !r_mid;
    x_s   = st == TRIM ? 17'(e_q_q) : (r_mid ? 17'd0 : 17'(ec4));
    x_s   = neg_s ? ~x_s : x_s;
    // one adder steps ds (at the window's end) and df (the cycle after); a slow line (sum > 0)
    // steps to a smaller j (faster); the search steps each line by its own sign, the blocks
    // by G, and by D and ds's step
    blk_end = st == LMS && step[1:0] == 2'd0;
    c_in   = win_end ? ds_t : df_t;
    // a line's delay moves by B KC / I^2 a step of j (I = 431 - j): the search steps it by
    // I / 2^sh, and a block by e I^2 / 2^19, a gain of ~0.85 (0.6 to 1.2 over the corners
    // and the roundings below), I^2 / 64 as I x round(I / 64); half that after the first
    // block, for the sums' noise
    i_in   = 9'd431 - c_in;
    sh_in  = win_end ? sh : sh_q;
    mu     = 8'(i_in >> sh_in);
    e_in   = win_end ? e_s : e_fq;
    g_sh   = win_end ? step[3:2] != 2'd2 : g_q;
    q_in   = 6'((12'(i_in) * 12'(3'((i_in + 9'd32) >> 6))) >> 6);
    a_in   = e_in[10] ? (-e_in > 11'sd252 ? 6'd63 : 6'(-e_in >>> 2)) : (e_in > 11'sd252 ? 6'd63 : 6'(e_in >>> 2));
    p_in   = 12'(a_in) * 12'(q_in);
    p_rnd  = 13'(p_in) + (g_sh ? 13'd32 : 13'd16);                        // rounded
    p_rnd  = g_sh ? p_rnd >> 6 : p_rnd >> 5;
    lms    = p_rnd > 13'd63 ? 10'sd63 : 10'(p_rnd);
    lms    = e_in[10] ? -lms : lms;
    if (!win_end)       c_d = f_d;
    else if (st == SAR) c_d = up_s ? 10'(mu) : -10'(mu);
    else                c_d = blk_end ? lms : 10'sd0;
    c_out  = clipj(c_in, c_d);
    rail = one_way || ds_t == 9'd0 || ds_t == 9'd415 || df_t == 9'd0 || df_t == 9'd415;
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      st       <= IDLE;
      step     <= '0;
      n        <= '0;
      first_up <= 1'b0;
      one_way  <= 1'b0;
      ds_t     <= '0;
      df_t     <= '0;
      s_s      <= '0;
      s_f      <= '0;
      f_d      <= '0;
      e_fq     <= '0;
      blk_q    <= 1'b0;
      g_q      <= '0;
      sar_q    <= 1'b0;
      upf_q    <= 1'b0;
      sh_q     <= '0;
      r_neg    <= 1'b0;
      r_mid    <= 1'b1;
      offs     <= '0;
      zero     <= 1'b0;
      done     <= 1'b0;
      fail     <= 1'b0;
      ok       <= 1'b0;
    end else begin
      done  <= 1'b0;
      r_neg <= !res[5];                       // of the conversion that e_c holds next cycle
      r_mid <= res == 6'd32;
      unique case (st)
        IDLE: begin
          n   <= '0;
          s_s <= '0;
          s_f <= '0;
          if (start_d) begin
            st      <= SAR;
            step    <= 4'd8;
            one_way <= 1'b1;
            ds_t    <= j_of(ds_seed);
            df_t    <= j_of(df_seed);
            fail    <= 1'b0;
            ok      <= 1'b0;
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
          blk_q <= 1'b0;
          sar_q <= 1'b0;
          if (blk_q) f_d <= lms;                          // sized on df's current
          if (sar_q) f_d <= upf_q ? 10'(mu) : -10'(mu);
          if (n == 9'd1 && step != 4'd8) df_t <= c_out;   // the last window's df step
          if (win_end) begin
            n      <= '0;
            if (st == SAR || blk_end) begin
              s_s <= '0;
              s_f <= '0;
            end
            ds_t   <= c_out;
            // the search steps df by its own sign; LMS at a block's end, sized next cycle
            f_d    <= 10'sd0;
            sar_q  <= st == SAR;
            upf_q  <= up_f;
            sh_q   <= sh;
            e_fq   <= e_f;
            blk_q  <= blk_end;
            g_q    <= g_sh;
            step   <= step - 4'd1;
            if (st == SAR) begin
              if (step == 4'd8) first_up <= up_s;
              else if (up_s != first_up) one_way <= 1'b0;
              if (step == 4'd1) begin
                st   <= LMS;
                step <= 4'd11;
              end
            end else if (step == 4'd0) begin
              st <= TRIM;                     // two cycles for df's last step, then done
              n  <= 9'd510;
            end
          end
        end
        TRIM: begin
          n <= n + 9'd1;
          blk_q <= 1'b0;
          sar_q <= 1'b0;
          if (blk_q) f_d <= lms;
          if (n == 9'd510) begin
          end else if (n == 9'd511) begin     // the end of the delay calibration
            df_t <= c_out;
            st   <= IDLE;
            done <= 1'b1;
            fail <= rail;
            ok   <= !rail;
          end else begin
            // e_q_q is a cycle late: conversions 4..259 of the trim, as its n counts them
            if (n >= 9'd5) s_s <= s_s + x_s + 17'(neg_s);
            if (n == 9'd260) begin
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
  assign ds   = (st == SAR || st == LMS || (st == TRIM && n >= 9'd510) || ok) ? code_of(ds_t) : ds_seed;
  assign df   = (st == SAR || st == LMS || (st == TRIM && n >= 9'd510) || ok) ? code_of(df_t) : df_seed;
endmodule
