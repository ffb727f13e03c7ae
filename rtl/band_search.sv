module band_search (
    input  logic              clk,      // ref_ck
    input  logic              rst_n,    // async, active low
    input  logic              start,    // one cycle: search from cb = 0
    input  logic       [ 1:0] fbcnt,    // Gray count of FB
    input  logic signed [4:0] code,     // TDC code decoded now: of the conversion a rise back
    input  logic              sat,      // ... an end code
    output logic       [ 4:0] cb,       // trial band, then the band found
    output logic              restart,  // holds the prescaler and counters in their load state
    output logic              done      // one cycle: cb is the band found
);
  // band_search: successive approximation of cb with the loop held, fc at mid range
  // (DR-8, DR-16, SR-2, DR-25). A bit of cb = 1 lowers the frequency: a trial bit is kept
  // while the DCO is still fast.
  // Each trial: restart for 2 REF cycles (the DCO settles on its new band, the counters sit
  // in their load state), then a window from the release, so FB starts within the TDC's range.
  // The window's cycle n decodes the conversion made at its rise n - 1 (q is registered raw at
  // the rise after its conversion, hatch_ctrl): the first FB after the release is decoded at
  // n = 2, the drift's last conversion at n = 17, and the drift window ends at n = 18.
  //   cb[4:3]: FB edges in 32 cycles from fbcnt (100 MHz of DCO a count): 34 or more is fast,
  //            30 or less slow; between, the first FB may fall either side of a REF edge, so
  //            the drift below decides.
  //   cb[2:0]: drift over 16 cycles: the first end code decides by its end (+ end: FB late,
  //            DCO slow), else the sign of the last code less the first.
  // Then the +-1-band check: cb and cb + 1 (the bracket of the target) each get a window, and
  // the one with the smaller drift rate is taken: codes moved over the cycles in range, where
  // FB that leaves the range has moved at least from its first code to that end.
  typedef enum logic [2:0] {IDLE, HOLD, WIN, CHK, CMP} st_t;
  st_t        st;
  logic [4:0] acc, trial;
  logic [2:0] bit_n;              // 4..0 the bits, 7: checking cb + 1 (after cb)
  logic       chk2;               // the check's second window (cb + 1)
  logic [5:0] n;                  // cycles into the window
  logic [5:0] cnt;                // FB edges in the window
  logic [1:0] fb_s;               // fbcnt through a two-flop synchroniser (FB domain)
  logic [1:0] fb_b, fb_last, fb_d; // fbcnt in binary, its step this cycle (mod 4)
  logic signed [4:0] c_first, c_last;
  logic       out_seen, out_hi;   // FB left the range, and at which end
  logic [4:0] n_in;               // cycles in range before it left
  logic [5:0] drift_mag;
  logic signed [5:0] drift;
  logic       slow;               // this window says the DCO is slow
  logic       win_end, top, by_cnt, keep;
  logic [5:0] mv, mv_a;           // codes moved (at least), this window and cb's
  logic [4:0] cyc, cyc_a;         // over this many cycles
  logic signed [11:0] cmp;        // mv cyc_a - mv_a cyc (< 31 x 63), MSB first over five cycles
  logic [2:0] bit_k;              // the bit of cyc and cyc_a that cmp takes now

  always_comb begin
    fb_b      = {fb_s[1], ^fb_s};
    fb_d      = fb_b - fb_last;
    drift     = 6'(c_last) - 6'(c_first);
    drift_mag = drift[5] ? 6'(-drift) : drift;
    top       = bit_n == 3'd4 || bit_n == 3'd3;
    win_end   = (st == WIN && top) ? n == 6'd36 : n == 6'd18;
    if (out_seen) slow = out_hi;
    else          slow = drift > 6'sd0;
    by_cnt    = top && (cnt >= 6'd34 || cnt <= 6'd30);
    bit_k     = 3'd4 - n[2:0];
    keep      = by_cnt ? cnt >= 6'd34 : !slow;      // the DCO is fast with the trial bit
    if (!out_seen)       begin mv = drift_mag; cyc = 5'd15; end
    else if (n_in == '0) begin mv = 6'd31;     cyc = 5'd1;  end
    else begin
      mv = out_hi ? 6'(6'sd15 - 6'(c_first)) : 6'(6'(c_first) + 6'sd16);
      cyc  = n_in;
    end
  end

  sync2 #(.WIDTH(2)) u_fb (.clk, .rst_n, .d(fbcnt), .q(fb_s));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      st       <= IDLE;
      acc      <= '0;
      trial    <= '0;
      bit_n    <= '0;
      chk2     <= 1'b0;
      n        <= '0;
      cnt      <= '0;
      fb_last  <= '0;
      c_first  <= '0;
      c_last   <= '0;
      out_seen <= 1'b0;
      out_hi   <= 1'b0;
      n_in     <= '0;
      mv_a     <= '0;
      cyc_a    <= '0;
      cmp      <= '0;
      restart  <= 1'b0;
      done     <= 1'b0;
    end else begin
      done    <= 1'b0;
      fb_last <= fb_b;
      unique case (st)
        IDLE: if (start) begin
          acc     <= '0;
          trial   <= 5'b10000;
          bit_n   <= 3'd4;
          chk2    <= 1'b0;
          restart <= 1'b1;
          n       <= '0;
          st      <= HOLD;
        end
        HOLD: begin                             // restart high for 2 cycles
          n <= n + 6'd1;
          if (n == 6'd1) begin
            restart  <= 1'b0;
            n        <= '0;
            cnt      <= '0;
            out_seen <= 1'b0;
            if (bit_n == 3'd7) st <= CHK;
            else               st <= WIN;
          end
        end
        WIN, CHK: begin
          // the conversion decoded at n = 2 is the first FB after the release (made at n = 1)
          n   <= n + 6'd1;
          if (n >= 6'd4) cnt <= cnt + {4'd0, fb_d};   // 32 FB periods from the release
          if (n == 6'd2) begin
            c_first <= code;
            c_last  <= code;
            n_in    <= '0;
            if (sat) begin out_seen <= 1'b1; out_hi <= !code[4]; end
          end else if (n >= 6'd3 && n <= 6'd17 && !out_seen) begin
            if (sat) begin
              out_seen <= 1'b1;
              out_hi   <= !code[4];
              n_in     <= 5'(n - 6'd2);
            end else c_last <= code;
          end
          if (win_end) begin
            n       <= '0;
            restart <= 1'b1;
            st      <= HOLD;
            if (st == WIN) begin
              // keep the trial bit while the DCO is fast
              acc <= keep ? trial : acc;
              if (bit_n == 3'd0) begin
                bit_n <= 3'd7;                  // check: cb, then cb + 1
                trial <= keep ? trial : acc;
              end else begin
                bit_n <= bit_n - 3'd1;
                trial <= (keep ? trial : acc) | (5'b00001 << (bit_n - 3'd1));
              end
              if (bit_n == 3'd0 && keep && trial == 5'd31) begin
                restart <= 1'b0;                // no cb + 1 to compare with
                st      <= IDLE;
                done    <= 1'b1;
              end
            end else if (!chk2) begin
              mv_a  <= mv;
              cyc_a   <= cyc;
              chk2    <= 1'b1;
              trial   <= acc + 5'd1;
            end else begin
              // the rates compared as mv cyc_a >= mv_a cyc: shifts and adds over five cycles
              // (a result wanted once a start-up, in place of two multipliers)
              // mv and cyc hold: the window's registers stay until the next HOLD
              restart <= 1'b0;
              cmp     <= '0;
              n       <= '0;
              st      <= CMP;
            end
          end
        end
        CMP: begin
          n     <= n + 6'd1;
          if (n <= 6'd4)
            cmp <= (cmp <<< 1) + (cyc_a[bit_k] ? 12'(mv) : 12'sd0) - (cyc[bit_k] ? 12'(mv_a) : 12'sd0);
          if (n == 6'd5) begin
            st   <= IDLE;
            done <= 1'b1;
            if (cmp >= 12'sd0) trial <= acc;
          end
        end
        default: st <= IDLE;
      endcase
    end

  assign cb = trial;
endmodule
