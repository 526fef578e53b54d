`timescale 1s/1fs
module fatal_tb;
  initial begin
    $display("figure = 1");
    $fatal(1, "a stopped run");
  end
endmodule
