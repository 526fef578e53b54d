`timescale 1s/1fs
// the oscillator alone at vctrl 0 V and band +band, with a drift of +rate ppm a microsecond from 10 ns on
module vco_drift_tb;
  logic       run = 1'b0, out;
  logic [3:0] band;
  real        vreg, rate;
  int         code, edges = 0;

  vco oscillator (.run(run), .vreg(vreg), .band(band), .segment(0), .segment_start(0.0),
                  .rate_0(0.0), .rate_1(0.0), .rate_2(0.0), .start_0(0.0), .start_1(0.0), .start_2(0.0),
                  .drive_0(0.0), .drive_1(0.0), .drive_2(0.0), .out(out));

  initial begin
    if (!$value$plusargs("band=%d", code) || !$value$plusargs("rate=%f", rate))
      $fatal(1, "vco_drift_tb: needs +band +rate");
    band = code[3:0];
    vreg = model_params::value("vreg_v");
    #(1e-9) run = 1'b1;
    #(9e-9) oscillator.drift_from_now(rate);
  end

  // rising edges in two 10 ns windows, 0.1 and 1.1 us after the drift starts
  always @(posedge out)
    if (($realtime > 110e-9 && $realtime < 120e-9) || ($realtime > 1110e-9 && $realtime < 1120e-9)) begin
      $display("edge %.15e", $realtime);
      edges++;
    end

  initial begin
    #(1.2e-6);
    $display("edges = %0d", edges);
    $finish;
  end
endmodule
