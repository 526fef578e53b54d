`timescale 1s/1fs
module window (
  input  real  vctrl,
  output logic low,
  output logic high
);
  real low_v, high_v, hysteresis_v, delay_s;
  logic low_now, high_now;

  initial begin
    low_v = model_params::value("window_low_v");
    high_v = model_params::value("window_high_v");
    hysteresis_v = model_params::value("window_hysteresis_v");
    delay_s = model_params::value("window_delay_s");
    low_now = 1'b0;
    high_now = 1'b0;
    low = 1'b0;
    high = 1'b0;
  end

  // each comparator's hysteresis is centred on its threshold
  always @(vctrl) begin
    if (vctrl < low_v - hysteresis_v / 2.0) low_now = 1'b1;
    else if (vctrl > low_v + hysteresis_v / 2.0) low_now = 1'b0;
    if (vctrl > high_v + hysteresis_v / 2.0) high_now = 1'b1;
    else if (vctrl < high_v - hysteresis_v / 2.0) high_now = 1'b0;
    low <= #(delay_s) low_now;
    high <= #(delay_s) high_now;
  end

endmodule
