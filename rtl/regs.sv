module regs (
    input  logic        pclk,
    input  logic        rst_n,      // async, active low
    input  logic        pwrite,
    input  logic [ 5:0] paddr,
    input  logic [15:0] pwdata,
    output logic [15:0] prdata,
    // CTRL
    output logic        loop_en,
    output logic        dither_en,
    output logic        dsm_en,
    output logic        cal_zero,
    output logic        bias_en,
    output logic        frac_en,
    output logic        nsel,
    output logic [ 1:0] cfg_fixed,
    output logic        seq_en,
    // the others
    output logic [ 4:0] cb,
    output logic [15:0] fc_base,
    output logic signed [15:0] integ,
    output logic [ 8:0] ds,
    output logic [ 8:0] df,
    output logic [15:0] norm,
    output logic [ 5:0] kfrac,
    output logic        canc_en,
    output logic        canc_lms,
    output logic        band_auto,
    output logic [15:0] kn,
    output logic [15:0] bstep,
    output logic [12:0] cg,
    output logic signed [7:0] offs,
    // from the ref_ck domain, read only
    input  logic [ 6:0] flags,      // ready cal_fail pending band_fail lost lock frac_active, not synchronised yet
    input  logic        busy,       // the sequencer is starting up (ref_ck domain): writes held
    input  logic [12:0] cg_run
);
  // regs: the register block, on the bus clock pclk (map in the register map document).
  //
  // A write happens at a pclk rising edge with pwrite high; prdata is a combinational
  // read of paddr. An illegal write is refused (nothing stored) and sets STATUS.bit0,
  // cleared by writing 1 to it: KFRAC of 0 or >= 64, NORM >= 64.0, a read-only or an
  // unmapped address.
  // Bits outside a register's fields are ignored on write and read as 0.
  // All fields but loop_en and frac_en are quasi-static: written while the loop is held.
  // While the sequencer starts up (busy), a write to any register but CTRL and STATUS is
  // held, one deep (a later one replaces it), and made when busy falls.
  localparam logic [5:0] A_CTRL = 6'h00, A_CB = 6'h01, A_FC_BASE = 6'h02, A_INTEG = 6'h03,
                         A_DS = 6'h04, A_DF = 6'h05, A_NORM = 6'h06, A_KFRAC = 6'h07,
                         A_STATUS = 6'h08, A_KN = 6'h09, A_BSTEP = 6'h0A, A_CG = 6'h0B,
                         A_OFFS = 6'h0C, A_CG_RUN = 6'h0D;
  // reset values (register map)
  localparam logic [15:0] R_FC_BASE = 16'h8000;   // 128.0: mid fine range
  localparam logic [15:0] R_NORM    = 16'h24EC;   // 36.92 = 15 ps x 3.2 GHz x 100 MHz / 130 kHz
  localparam logic [ 4:0] R_CB      = 5'd16;      // mid coarse band
  localparam logic [ 5:0] R_KFRAC   = 6'd32;      // N = 31.5 when fractional
  localparam logic [15:0] R_KN      = 16'h0C05;   // 12.02 = 100 MHz / 64 / 130 kHz
  localparam logic [15:0] R_BSTEP   = 16'h6BB3;   // 107.7 = 14 MHz / 130 kHz
  localparam logic [12:0] R_CG      = 13'h14D5;   // 20.83 = 312.5 ps / 15 ps

  logic [13:0] ctrl;          // CTRL bits 13:0 (bit 7 unused, reads 0)
  logic [ 6:0] flags_s;       // flags in the pclk domain
  logic        busy_s;
  logic        held;          // a held write waits
  logic [ 5:0] h_addr, wa;
  logic [15:0] h_data, wd;
  logic        hold_now, we;
  logic        illegal_seen;  // STATUS.bit0
  logic        illegal;       // this write is refused

  assign {seq_en, band_auto, canc_lms, canc_en, cfg_fixed, nsel, frac_en, bias_en, cal_zero, dsm_en,
          dither_en, loop_en} = {ctrl[13:8], ctrl[6:0]};

  sync2 #(.WIDTH(8)) u_flags (.clk(pclk), .rst_n, .d({busy, flags}), .q({busy_s, flags_s}));

  always_comb begin
    hold_now = pwrite && busy_s && paddr != A_CTRL && paddr != A_STATUS;
    we       = (pwrite && !hold_now) || (held && !busy_s);
    wa       = (pwrite && !hold_now) ? paddr : h_addr;
    wd       = (pwrite && !hold_now) ? pwdata : h_data;
    unique case (wa)
      A_CTRL, A_CB, A_FC_BASE, A_INTEG, A_DS, A_DF, A_STATUS, A_KN, A_BSTEP, A_CG,
      A_OFFS: illegal = 1'b0;
      A_NORM:  illegal = wd[15:14] != 2'd0;                     // G of 64 or more
      A_KFRAC: illegal = (wd[5:0] == 6'd0) || (wd[15:6] != 10'd0);
      default: illegal = 1'b1;
    endcase
  end

  always_ff @(posedge pclk or negedge rst_n)
    if (!rst_n) begin
      ctrl         <= '0;
      cb           <= R_CB;
      fc_base      <= R_FC_BASE;
      integ        <= '0;
      ds           <= '0;
      df           <= '0;
      norm         <= R_NORM;
      kfrac        <= R_KFRAC;
      kn           <= R_KN;
      bstep        <= R_BSTEP;
      cg           <= R_CG;
      offs         <= '0;
      illegal_seen <= 1'b0;
      held         <= 1'b0;
      h_addr       <= '0;
      h_data       <= '0;
    end else begin
      if (hold_now) begin
        held   <= 1'b1;
        h_addr <= paddr;
        h_data <= pwdata;
      end else if (held && !busy_s && !pwrite) held <= 1'b0;
      if (we && illegal) illegal_seen <= 1'b1;
      else if (we)
        unique case (wa)
          A_CTRL:    ctrl    <= {wd[13:8], 1'b0, wd[6:0]};
          A_CB:      cb      <= wd[4:0];
          A_FC_BASE: fc_base <= wd;
          A_INTEG:   integ   <= wd;
          A_DS:      ds      <= wd[8:0];
          A_DF:      df      <= wd[8:0];
          A_NORM:    norm    <= wd;
          A_KFRAC:   kfrac   <= wd[5:0];
          A_STATUS:  if (wd[0]) illegal_seen <= 1'b0;
          A_KN:      kn      <= wd;
          A_BSTEP:   bstep   <= wd;
          A_CG:      cg      <= wd[12:0];
          A_OFFS:    offs    <= wd[7:0];
          default:   ;
        endcase
    end

  always_comb
    unique case (paddr)
      A_CTRL:    prdata = {2'd0, ctrl};
      A_CB:      prdata = {11'd0, cb};
      A_FC_BASE: prdata = fc_base;
      A_INTEG:   prdata = integ;
      A_DS:      prdata = {7'd0, ds};
      A_DF:      prdata = {7'd0, df};
      A_NORM:    prdata = norm;
      A_KFRAC:   prdata = {10'd0, kfrac};
      A_STATUS:  prdata = {8'd0, flags_s, illegal_seen};
      A_KN:      prdata = kn;
      A_BSTEP:   prdata = bstep;
      A_CG:      prdata = {3'd0, cg};
      A_OFFS:    prdata = {{8{offs[7]}}, offs};
      A_CG_RUN:  prdata = {3'd0, cg_run};
      default:   prdata = 16'd0;
    endcase
endmodule
