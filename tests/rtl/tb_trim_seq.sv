`timescale 1ns/1ps
module tb_trim_seq;
  // dth_gen's dither and cfg_dsm's configuration, each enabled, from reset: one a REF cycle
  logic ref_ck = 1'b0, rst_n = 1'b1;
  logic [1:0] dth, dth_app, cfg;
  dth_gen u_dth (.ref_ck, .rst_n, .en(1'b1), .fix(1'b0), .fixv(2'd0), .dth, .dth_app);
  cfg_dsm u_dsm (.clk(ref_ck), .rst_n, .en(1'b1), .cfg_fixed(2'd0), .cfg);
  always #5 ref_ck = ~ref_ck;
  initial begin
    #1 rst_n = 1'b0;        // an edge: the flops' asynchronous reset
    #1 rst_n = 1'b1;
    for (int k = 0; k < 200; k++) begin
      @(posedge ref_ck) #1 $display("cfg %0d %0d", k, cfg);
      @(negedge ref_ck) #1 $display("dth %0d %0d", k, dth);
    end
    $finish;
  end
endmodule
