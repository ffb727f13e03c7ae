// hatch_cosim: the bench's wrapper that puts hatch_ctrl into ngspice's d_cosim.
// d_cosim through Verilator passes each port bit by bit, most significant bit first,
// and shifts an int to do so, so every port here is at most 31 bits wide; the bench
// reads the port order that Verilator chose from the generated inputs.h and outputs.h.
// Bench only: the product's top is hatch_ctrl.
module hatch_cosim (
    input  [27:0] ctl_i,   // ref_ck rst_n pclk pwrite paddr[5:0] pwdata[15:0] fbcnt[1:0]
    input  [25:0] qlo_i,   // q[25:0]
    input  [25:0] qhi_i,   // q[51:26]
    output [30:0] ana_o,   // cb[4:0] fc[7:0] ds[8:0] df[8:0]
    output [16:0] aux_o,   // dth[1:0] div_sel cal_zero bias_en sat_obs e_obs[9:0] restart
    output [5:0]  flg_o    // lock lock_lost band_fail frac_on cal_fail ready
);
  wire [15:0] prdata;
  wire [4:0] cb;
  wire [7:0] fc;
  wire [8:0] ds, df;
  wire [1:0] dth;
  wire div_sel, cal_zero, bias_en, sat_obs;
  wire [9:0] e_obs;
  wire lock, lock_lost, band_fail, frac_on, restart, cal_fail, ready;

  hatch_ctrl u_ctrl (
      .ref_ck(ctl_i[27]), .rst_n(ctl_i[26]), .pclk(ctl_i[25]), .pwrite(ctl_i[24]),
      .paddr(ctl_i[23:18]), .pwdata(ctl_i[17:2]), .prdata(prdata),
      .q({qhi_i, qlo_i}), .fbcnt(ctl_i[1:0]),
      .cb(cb), .fc(fc), .ds(ds), .df(df), .dth(dth), .div_sel(div_sel),
      .cal_zero(cal_zero), .bias_en(bias_en), .e_obs(e_obs), .sat_obs(sat_obs),
      .lock(lock), .lock_lost(lock_lost), .band_fail(band_fail), .frac_on(frac_on),
      .restart(restart), .cal_fail(cal_fail), .ready(ready));

  assign ana_o = {cb, fc, ds, df};
  assign aux_o = {dth, div_sel, cal_zero, bias_en, sat_obs, e_obs, restart};
  assign flg_o = {lock, lock_lost, band_fail, frac_on, cal_fail, ready};
  wire unused_ok = &{1'b0, prdata};
endmodule
