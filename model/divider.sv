`timescale 1s/1fs
module divider (
  input  logic clk,
  output logic out
);
  int  n, count, period;
  real delay_s;

  initial begin
    n = $rtoi(model_params::value("n_div"));
    delay_s = model_params::value("div_delay_s");
    count = 0;
    period = n;
    out = 1'b0;
  end

  // fb rises after n tank cycles and falls half way, each delay_s after its tank edge
  always @(posedge clk) begin
    count = count + 1;
    if (count == n / 2)
      out <= #(delay_s) 1'b0;
    if (count >= period) begin
      count = 0;
      period = n;
      out <= #(delay_s) 1'b1;
    end
  end

  // the period in progress lasts 2 n tank cycles, so fb slips by one reference cycle
  task automatic slip();
    period = 2 * n;
  endtask

  task automatic preset(input int counted);
    count = counted;
    period = n;
  endtask

endmodule
