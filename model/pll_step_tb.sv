`timescale 1s/1fs
// The analog loop alone, closed with the band fixed and hold low, started from a measured phase error and
// tank frequency. One line a reference cycle: step CYCLE REF_TIME_S PHASE_ERROR_S.
module pll_step_tb;
  logic       ref_clk, fb_clk;
  logic [3:0] band;
  real        fref, vctrl0, phase0, freq0, first_ref, n;
  int         cycles, code;

  pll_analog dut (.ref_clk(ref_clk), .ldo_en(1'b1), .bias_en(1'b1), .hold(1'b0), .band(band), .icp(2'b01),
                  .fb_clk(fb_clk));

  initial begin
    if (!$value$plusargs("fref=%f", fref) || !$value$plusargs("band=%d", code) ||
        !$value$plusargs("vctrl0=%f", vctrl0) || !$value$plusargs("phase0=%f", phase0) ||
        !$value$plusargs("freq0=%f", freq0) || !$value$plusargs("cycles=%d", cycles))
      $fatal(1, "pll_step_tb: needs +fref +band +vctrl0 +phase0 +freq0 +cycles");
    ref_clk = 1'b0;
    band = code[3:0];
    n = model_params::value("n_div");
    first_ref = 5e-9;
    dut.preset(vctrl0, n * fref + freq0, first_ref + phase0);
  end

  // reference edges at exact multiples of the period; each cycle's error is printed at the next edge
  initial begin
    #(first_ref);
    for (int k = 0; k <= cycles; k++) begin
      ref_clk = 1'b1;
      if (k > 0)
        $display("step %0d %.15e %.6e", k - 1, first_ref + (k - 1) / fref, dut.phase_error_s);
      #(first_ref + (k + 0.5) / fref - $realtime);
      ref_clk = 1'b0;
      #(first_ref + (k + 1) / fref - $realtime);
    end
    $display("cycles = %0d", cycles);
    $finish;
  end

endmodule
