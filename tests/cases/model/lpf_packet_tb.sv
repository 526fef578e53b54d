`timescale 1s/1fs
// the filter alone, preset to +vctrl0, then one pump pulse of +icp amperes for +width seconds at 10 ns
module lpf_packet_tb;
  real icp, current, vctrl0, width;
  logic hold;
  int segment;
  real segment_start, rate_0, rate_1, rate_2, start_0, start_1, start_2, drive_0, drive_1, drive_2;

  lpf filter (.icp(current), .hold(hold), .segment(segment), .segment_start(segment_start),
              .rate_0(rate_0), .rate_1(rate_1), .rate_2(rate_2),
              .start_0(start_0), .start_1(start_1), .start_2(start_2),
              .drive_0(drive_0), .drive_1(drive_1), .drive_2(drive_2));

  initial begin
    if (!$value$plusargs("icp=%f", icp) || !$value$plusargs("vctrl0=%f", vctrl0) ||
        !$value$plusargs("width=%f", width))
      $fatal(1, "lpf_packet_tb: needs +icp +vctrl0 +width");
    current = 0.0;
    hold = 1'b0;
    #(1e-9);
    filter.preset(vctrl0);
    #(9e-9);
    current = icp;
    #(width);
    current = 0.0;
  end

  initial begin
    #(10e-9);
    for (int k = 0; k <= 400; k++) begin
      $display("sample %.6e %.12e %.12e", $realtime - 10e-9, filter.vctrl_at($realtime), filter.vcp_at($realtime));
      #(0.25e-9);
    end
    $display("samples = 401");
    $finish;
  end
endmodule
