module tdc_cal (
    input  logic               clk,       // ref_ck
    input  logic               rst_n,     // async, active low
    input  logic               start_d,   // one cycle: delay calibration from the seeds
    input  logic               start_t,   // one cycle: offset trim
    input  logic        [ 8:0] ds_seed,   // DS
    input  logic        [ 8:0] df_seed,   // DF
    input  logic        [ 5:0] res,       // residue of the conversion decoded now
    input  logic signed [ 4:0] code,      // code of the conversion decoded now (configuration 0)
    input  logic signed [ 7:0] e_q,       // its error, LSB/4
    input  logic signed [10:0] e_c,       // cancelled error (gain CG, the target), LSB/16
    output logic        [ 8:0] ds,
    output logic        [ 8:0] df,
    output logic signed [ 7:0] offs,      // LSB/16
    output logic               zero,      // drives cal_zero: the trim runs
    output logic               busy,
    output logic               done,      // one cycle: a step finished
    output logic               fail       // the delays could not be calibrated: the seeds hold
);
  // tdc_cal: delay calibration by code density over the fractional ramp (DR-9), then the
  // offset trim (DR-10). The ramp at k = 63 (or 1) passes every phase of one DCO period, so
  // with the canceller at the target gain CG = Tdco / 15 ps:
  //   G = sum sign(r) e_c            > 0: the LSB is long          (r = residue - 32)
  //   D = hits(fold) - hits(fold - 1)  < 0: fold codes narrow, 4 tauS > 5 tauF
  // over 64 cycles, fold codes 2 mod 5 in -8..7 (configuration 0). The fold code is
  // LSB - eps wide (eps = 4 tauS - 5 tauF), so tauS - 75 ps = 5 dLSB - eps, tauF - 60 ps =
  // 4 dLSB - eps. G reads the mean code width, dLSB - 0.19 eps (4 folds in ~21 codes):
  // G ~ 89 (dLSB - 0.19 eps) / ps with e_c in LSB/4, and D ~ -0.82 eps / ps, so each line's
  // own error is, summed cycle by cycle,
  //   sS = G + D (slow line), sF = G + 6 D (fast line)              > 0: the line is slow
  // but in sF the G terms nearly cancel (89 dLSB against 109), leaving G's noise: the fast
  // line takes sF = D alone, which has the same zero (D = 0 and sS = 0 give G = 0) and keeps
  // the loop stable (sF falls as the fast line speeds up, its cross term from ds is the smaller).
  // A line's code ds = 128 r + f leaves its DAC 431 - j units of current, j = 96 r + f
  // (vdl_line), so its delay rises with j, 0..415, and the top 32 codes of a range repeat
  // the bottom of the next: the search and the LMS step j, and the line gets code(j).
  // These readings hold near the target only: a fold code more than about an LSB off leaves
  // the TDC non-monotonic and both readings wrong. The corners scale the lines' delays above
  // their floors by up to ~17 % (ss: the fast line ~5 % more than the slow), so the search
  // steps each line's current by a share of itself, each line by its own sign, 8 windows of
  // 8 cycles settling and 64 measuring: 1/4, 1/8 .. 1/512 of the current, and a quarter of
  // that when the two signs differ, since opposite steps move eps ~5 times as far as the LSB.
  // Then 12 windows of sign-LMS on sS and sF, steps of 4, 4, 2 (x4), 1 (x6).
  // A search whose slow-line signs are all alike, or a j at 0 or 415, missed: fail, and
  // both lines take the seeds again.
  // Trim: cal_zero for 4 + 256 cycles with the dither running; OFFS = mean e_q x 4, LSB/16.
  typedef enum logic [1:0] {IDLE, SAR, LMS, TRIM} st_t;
  st_t               st;
  logic       [ 3:0] step;       // SAR: windows left 8..1; LMS: 11..0
  logic       [ 8:0] n;          // cycles into the window
  logic       [ 8:0] ds_t, df_t;  // j of each line
  logic       [ 7:0] mu_s, mu_f; // this window's steps of j
  logic       [ 3:0] sh;         // the search's step: the current over 2^sh
  logic              up_s, up_f;   // step up: the line is slow
  logic              first_up, one_way;  // the search's first sign, and every sign the same
  logic signed [15:0] s_s;       // sS; also the trim's sum of e_q
  logic signed [ 8:0] s_f;       // sF = D
  logic signed [ 8:0] ge;        // this cycle's sign(r) e_c, LSB/4
  logic              r_neg, r_mid, fold, nbr, win_end, rail;
  logic              ok;         // the last delay calibration converged

  function automatic logic [8:0] clipj(input logic [9:0] v);   // v = j +- step, wrapped
    if (v[9] && v >= 10'd768) return 9'd0;       // below 0
    else if (v > 10'd415)     return 9'd415;
    else                      return v[8:0];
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
    ge   = r_mid ? 9'sd0 : (r_neg ? -9'(e_c >>> 2) : 9'(e_c >>> 2));
    fold = code == -5'sd8 || code == -5'sd3 || code == 5'sd2 || code == 5'sd7;
    nbr  = code == -5'sd9 || code == -5'sd4 || code == 5'sd1 || code == 5'sd6;
    win_end = n == 9'd71;
    up_s = s_s > 16'sd0;
    up_f = s_f > 9'sd0;
    // search: the line's DAC current 431 - j over 2^sh, as the delay above the line's floor
    // goes as 1/current; LMS: 4, 2, 1 codes of j
    sh   = 4'd10 - step + (up_s != up_f ? 4'd2 : 4'd0);
    if (st == SAR) begin
      mu_s = 8'((9'd431 - ds_t) >> sh);
      mu_f = 8'((9'd431 - df_t) >> sh);
    end else begin
      mu_s = step >= 4'd10 ? 8'd4 : (step >= 4'd6 ? 8'd2 : 8'd1);
      mu_f = mu_s;
    end
    rail = one_way || ds_t == 9'd0 || ds_t == 9'd415 || df_t == 9'd0 || df_t == 9'd415;
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      st     <= IDLE;
      step   <= '0;
      n      <= '0;
      first_up <= 1'b0;
      one_way <= 1'b0;
      ds_t   <= '0;
      df_t   <= '0;
      s_s    <= '0;
      s_f    <= '0;
      r_neg  <= 1'b0;
      r_mid  <= 1'b1;
      offs   <= '0;
      zero   <= 1'b0;
      done   <= 1'b0;
      fail   <= 1'b0;
      ok     <= 1'b0;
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
            st     <= SAR;
            step   <= 4'd8;
            one_way <= 1'b1;
            ds_t   <= j_of(ds_seed);
            df_t   <= j_of(df_seed);
            fail   <= 1'b0;
            ok     <= 1'b0;
          end else if (start_t) begin
            st   <= TRIM;
            zero <= 1'b1;
          end
        end
        SAR, LMS: begin
          n <= n + 9'd1;
          if (n >= 9'd8) begin                 // settled: measure
            s_s <= s_s + 16'(ge) + (fold ? 16'sd1 : (nbr ? -16'sd1 : 16'sd0));
            s_f <= s_f + (fold ? 9'sd1 : (nbr ? -9'sd1 : 9'sd0));
          end
          if (win_end) begin
            n   <= '0;
            s_s <= '0;
            s_f <= '0;
            // a line that is slow (sign > 0) steps to a smaller j (faster)
            ds_t <= clipj(up_s ? 10'(ds_t) - 10'(mu_s) : 10'(ds_t) + 10'(mu_s));
            df_t <= clipj(up_f ? 10'(df_t) - 10'(mu_f) : 10'(df_t) + 10'(mu_f));
            step <= step - 4'd1;
            if (st == SAR) begin
              if (step == 4'd8) first_up <= up_s;
              else if (up_s != first_up) one_way <= 1'b0;
              if (step == 4'd1) begin
                st   <= LMS;
                step <= 4'd11;
              end
            end else begin
              if (step == 4'd0) begin
                st   <= IDLE;
                done <= 1'b1;
                fail <= rail;
                ok   <= !rail;
              end
            end
          end
        end
        TRIM: begin
          n <= n + 9'd1;
          if (n >= 9'd4) s_s <= s_s + 16'(e_q);
          if (n == 9'd259) begin
            // mean e_q (LSB/4) x 4 = sum / 64, rounded, to LSB/16 within +-8 LSB
            offs <= (s_s + 16'sd32) >>> 6 > 16'sd127 ? 8'sd127
                  : ((s_s + 16'sd32) >>> 6 < -16'sd128 ? -8'sd128 : 8'((s_s + 16'sd32) >>> 6));
            zero <= 1'b0;
            st   <= IDLE;
            done <= 1'b1;
          end
        end
        default: st <= IDLE;
      endcase
    end

  assign busy = st != IDLE;
  // the trials while calibrating, the result once converged, else (and after a failure) the seeds
  assign ds   = (st == SAR || st == LMS || ok) ? code_of(ds_t) : ds_seed;
  assign df   = (st == SAR || st == LMS || ok) ? code_of(df_t) : df_seed;
endmodule
