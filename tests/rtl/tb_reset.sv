`timescale 1ns / 1ps
module tb_reset;
  // tb_reset: every output of hatch_ctrl is known (no x or z) while reset is held and after
  // its release, with all inputs driven and both clocks running. Run in Icarus by
  // benches/hatch/rtl.py; prints reset_unknown = number of unknown output bits seen.
  logic        ref_ck = 1'b0, pclk = 1'b0, rst_n = 1'b0, pwrite = 1'b0;
  logic [ 5:0] paddr = '0;
  logic [15:0] pwdata = '0, prdata;
  logic [51:0] q = '0;
  logic [ 4:0] cb;
  logic [ 7:0] fc;
  logic [ 8:0] ds, df;
  logic [ 1:0] dth;
  logic        div_sel, cal_zero, bias_en, sat_obs, lock, lock_lost, band_fail, frac_on;
  logic        restart, cal_fail, ready;
  logic [ 9:0] e_obs;
  int          unknown = 0;

  always #5.0 ref_ck = ~ref_ck;
  always #13.7 pclk = ~pclk;

  hatch_ctrl dut (.ref_ck, .rst_n, .pclk, .pwrite, .paddr, .pwdata, .prdata, .q, .fbcnt(2'b00),
                  .cb, .fc, .ds, .df, .dth, .div_sel, .cal_zero, .bias_en, .e_obs, .sat_obs,
                  .lock, .lock_lost, .band_fail, .frac_on, .restart, .cal_fail, .ready);

  function automatic int xbits(input logic [127:0] v, input int n);
    int c = 0;
    for (int i = 0; i < n; i++) if (v[i] !== 1'b0 && v[i] !== 1'b1) c++;
    return c;
  endfunction

  task automatic check(input string when);
    int n;
    n = xbits(128'(prdata), 16) + xbits(128'(cb), 5) + xbits(128'(fc), 8) + xbits(128'(ds), 9)
      + xbits(128'(df), 9) + xbits(128'(dth), 2) + xbits(128'(e_obs), 10)
      + xbits(128'({div_sel, cal_zero, bias_en, sat_obs, lock, lock_lost, band_fail, frac_on}), 8)
      + xbits(128'({restart, cal_fail, ready}), 3);
    if (n != 0) $display("# %0d unknown output bits %s", n, when);
    unknown += n;
  endtask

  initial begin
    #100 check("with reset held");
    for (int a = 0; a < 16; a++) begin
      paddr = 6'(a);
      #1 check($sformatf("reading 0x%02h with reset held", 6'(a)));
    end
    paddr = '0;
    #3.3 rst_n = 1'b1;
    for (int n = 0; n < 20; n++) begin
      @(posedge ref_ck); #1 check($sformatf("%0d REF cycles after release", n));
    end
    $display("reset_unknown = %0d", unknown);
    $finish;
  end
endmodule
