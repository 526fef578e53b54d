`timescale 1s/1fs
module silent_tb;
  initial begin
    $display("the run ends without a figure");
    $finish;
  end
endmodule
