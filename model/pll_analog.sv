`timescale 1s/1fs
module pll_analog (
  input  logic       ref_clk,
  input  logic       ldo_en, bias_en, hold,
  input  logic [3:0] band,
  input  logic [1:0] icp,
  output logic       fb_clk,
  output logic       vctrl_low, vctrl_high
);
  real vctrl, phase_error_s;
  real vreg, i_pump, vreg_v;
  logic ldo_ready, bias_ready, running, tank;

  int  segment;
  real segment_start, rate_0, rate_1, rate_2, start_0, start_1, start_2, drive_0, drive_1, drive_2;

  ldo regulator (.en(ldo_en), .vreg(vreg), .ready(ldo_ready));

  bias currents (.en(bias_en), .ready(bias_ready));

  pfd_cp pump (.ref_clk(ref_clk), .fb_clk(fb_clk), .hold(hold), .ready(bias_ready), .icp(icp),
               .i_pump(i_pump), .phase_error_s(phase_error_s));

  lpf filter (.icp(i_pump), .hold(hold), .segment(segment), .segment_start(segment_start),
              .rate_0(rate_0), .rate_1(rate_1), .rate_2(rate_2),
              .start_0(start_0), .start_1(start_1), .start_2(start_2),
              .drive_0(drive_0), .drive_1(drive_1), .drive_2(drive_2));

  assign running = ldo_ready && bias_ready;

  vco oscillator (.run(running), .vreg(vreg), .band(band), .segment(segment), .segment_start(segment_start),
                  .rate_0(rate_0), .rate_1(rate_1), .rate_2(rate_2),
                  .start_0(start_0), .start_1(start_1), .start_2(start_2),
                  .drive_0(drive_0), .drive_1(drive_1), .drive_2(drive_2), .out(tank));

  divider feedback (.clk(tank), .out(fb_clk));

  window comparators (.vctrl(vctrl), .low(vctrl_low), .high(vctrl_high));

  initial begin
    vreg_v = model_params::value("vreg_v");
    vctrl = 0.0;
  end

  always @(posedge ref_clk or posedge fb_clk)
    vctrl = filter.vctrl_at($realtime);

  // assertions
  always @(posedge ref_clk) begin
    if (ldo_en === 1'b1 && $isunknown(band))
      $error("pll_analog: band code unknown at %0t", $realtime);
    if (ldo_en === 1'b1 && $isunknown(icp))
      $error("pll_analog: pump code unknown at %0t", $realtime);
    if (vctrl < 0.0 || vctrl > vreg_v)
      $error("pll_analog: vctrl %.4f V outside 0 to %.3f V at %0t", vctrl, vreg_v, $realtime);
  end

  // Once the detector has seen 512 cycles within 100 ps with the loop closed, a cycle off by more than a
  // quarter period is an error. Hold, a band change or a forced slip starts the count again.
  int  steady;
  real period_s;
  always @(posedge ref_clk) begin
    if (hold !== 1'b0)
      steady = 0;
    else if (steady >= 512) begin
      if (phase_error_s > period_s / 4 || phase_error_s < -period_s / 4)
        $error("pll_analog: lock lost, phase error %.1f ps at %0t", phase_error_s * 1e12, $realtime);
    end else if (phase_error_s < 100e-12 && phase_error_s > -100e-12)
      steady = steady + 1;
    else
      steady = 0;
  end

  real last_ref;
  initial begin
    steady = 0;
    period_s = 12.5e-9;
    last_ref = -1.0;
  end
  always @(posedge ref_clk) begin
    if (last_ref >= 0.0)
      period_s = $realtime - last_ref;
    last_ref = $realtime;
  end

  always @(band)
    steady = 0;

  task automatic slip();
    steady = 0;
    feedback.slip();
  endtask

  task automatic drift(input real ppm_per_us);
    oscillator.drift_from_now(ppm_per_us);
  endtask

  // Start in lock conditions for a step response: supplies up, filter at vctrl0, the tank at frequency_hz,
  // and the next fb edge at the detector at fb_time_s (within n_div tank cycles of now).
  task automatic preset(input real vctrl0, input real frequency_hz, input real fb_time_s);
    real offset, cycles, delay_s;
    int n, edges;
    regulator.preset_on();
    currents.preset_on();
    filter.preset(vctrl0);
    #(1e-15);
    offset = frequency_hz - oscillator.band_f[band] - oscillator.band_kvco[band] * (vctrl0 - 0.85);
    n = feedback.n;
    delay_s = feedback.delay_s;
    cycles = frequency_hz * (fb_time_s - delay_s - $realtime);
    edges = $rtoi($ceil(cycles));
    if (cycles <= 0.0 || edges > n)
      $fatal(1, "pll_analog: fb edge at %g s cannot be reached from %g s", fb_time_s, $realtime);
    oscillator.preset(edges - cycles, offset);
    feedback.preset(n - edges);
    vctrl = vctrl0;
  endtask

endmodule
