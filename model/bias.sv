`timescale 1s/1fs
module bias (
  input  logic en,
  output logic ready
);
  real start_s;

  initial begin
    start_s = model_params::value("bias_start_s");
    ready = 1'b0;
  end

  always begin : start
    wait (en === 1'b1);
    #(start_s);
    ready = 1'b1;
    wait (en !== 1'b1);
  end

  always @(negedge en) begin
    disable start;
    ready = 1'b0;
  end

  task automatic preset_on();
    disable start;
    ready = 1'b1;
  endtask

endmodule
