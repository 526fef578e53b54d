`timescale 1s/1fs
module error_tb;
  initial begin
    $error("a failed check");
    $display("figure = 1");
    $finish;
  end
endmodule
