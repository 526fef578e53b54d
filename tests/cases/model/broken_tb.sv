`timescale 1s/1fs
module broken_tb;
  initial begin
    $display("never = 1")
  end
endmodule
