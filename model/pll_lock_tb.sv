`timescale 1s/1fs
// pll_ctrl from reset around the analog model, at the reference frequency +fref
module pll_lock_tb;
  localparam int RESET_CYCLES = 8;
  localparam int LIMIT_CYCLES = 8000;
  localparam int HELD_CYCLES = 1024;

  logic       ref_clk, rst_n, fb_clk;
  logic       ldo_en, bias_en, hold, lock, lol, cal_fail;
  logic       vctrl_low, vctrl_high;
  logic [3:0] band;
  logic [1:0] icp;
  logic [7:0] reg_rdata;
  real        fref, release_time, lock_time;
  int         locked_cycles;

  pll_ctrl control (.ref_clk(ref_clk), .rst_n(rst_n), .fb_clk(fb_clk), .vctrl_low(vctrl_low),
                    .vctrl_high(vctrl_high), .reg_we(1'b0), .reg_addr(3'd0), .reg_wdata(8'd0),
                    .reg_rdata(reg_rdata), .ldo_en(ldo_en), .bias_en(bias_en), .hold(hold), .band(band),
                    .icp(icp), .lock(lock), .lol(lol), .cal_fail(cal_fail));

  pll_analog analog (.ref_clk(ref_clk), .ldo_en(ldo_en), .bias_en(bias_en), .hold(hold), .band(band),
                     .icp(icp), .fb_clk(fb_clk), .vctrl_low(vctrl_low), .vctrl_high(vctrl_high));

  initial begin
    if (!$value$plusargs("fref=%f", fref))
      $fatal(1, "pll_lock_tb: needs +fref");
    ref_clk = 1'b0;
    rst_n = 1'b0;
    lock_time = -1.0;
    locked_cycles = 0;
  end

  // reset released between reference edges, then run until lock has held or the limit is reached
  initial begin
    for (int k = 0; k < LIMIT_CYCLES; k++) begin
      #(k / fref - $realtime);
      ref_clk = 1'b1;
      #((k + 0.5) / fref - $realtime);
      ref_clk = 1'b0;
      if (k == RESET_CYCLES) begin
        #(0.25 / fref);
        rst_n = 1'b1;
        release_time = $realtime;
      end
      if (lock_time >= 0.0) begin
        if (lock !== 1'b1)
          $error("pll_lock_tb: lock fell %0d cycles after it was set", locked_cycles);
        locked_cycles++;
        if (locked_cycles >= HELD_CYCLES)
          break;
      end
      if (cal_fail === 1'b1)
        break;
    end
    if (lock_time >= 0.0)
      $display("lock_time_s = %.6e", lock_time - release_time);
    $display("locked = %0d", lock_time >= 0.0);
    $display("band = %0d", band);
    $display("cal_fail = %0d", cal_fail === 1'b1);
    $display("vctrl_v = %.4f", analog.vctrl);
    $finish;
  end

  always @(posedge lock)
    if (lock_time < 0.0)
      lock_time = $realtime;

endmodule
