`timescale 1ns / 1ps

module reset_tb;
  localparam real REF_PERIOD = 12.5;
  localparam real FB_PERIOD = 12.45;

  logic       ref_clk = 1'b0, fb_clk = 1'b0, rst_n = 1'b1;
  logic       vctrl_low = 1'b0, vctrl_high = 1'b0;
  logic       reg_we = 1'b0;
  logic [2:0] reg_addr = 3'd0;
  logic [7:0] reg_wdata = 8'h00;

  logic [7:0] reg_rdata;
  logic       ldo_en, bias_en, hold;
  logic [3:0] band;
  logic [1:0] icp;
  logic       lock, lol, cal_fail;

  pll_ctrl dut (.*);

  always #(REF_PERIOD / 2) ref_clk = ~ref_clk;

  // fb starts late and runs off frequency, so the search, the detector and FAIL all see edges
  initial begin
    #3.1;
    forever #(FB_PERIOD / 2) fb_clk = ~fb_clk;
  end

  // window comparators, off the reference grid and never both asserted
  initial forever begin
    #(211.3) vctrl_high = 1'b1;
    #(97.1)  vctrl_high = 1'b0;
    #(163.9) vctrl_low = 1'b1;
    #(58.7)  vctrl_low = 1'b0;
  end

  // checks
  localparam int OUTPUTS = 9;
  string names[OUTPUTS] = '{"reg_rdata", "ldo_en", "bias_en", "hold", "band", "icp", "lock", "lol", "cal_fail"};
  logic  seen[OUTPUTS];
  logic  checking = 1'b0;
  int    edges = 0;
  int    unknown_outputs;

  function automatic logic [OUTPUTS-1:0] unknown_now();
    return {$isunknown(reg_rdata), $isunknown(ldo_en), $isunknown(bias_en), $isunknown(hold), $isunknown(band),
            $isunknown(icp), $isunknown(lock), $isunknown(lol), $isunknown(cal_fail)};
  endfunction

  task automatic check();
    logic [OUTPUTS-1:0] unknown = unknown_now();
    edges++;
    for (int i = 0; i < OUTPUTS; i++)
      if (unknown[OUTPUTS-1-i] && !seen[i]) begin
        seen[i] = 1'b1;
        $display("unknown %s at %0.3f ns", names[i], $realtime);
      end
  endtask

  // the edge itself and just before the next one
  always @(ref_clk) if (checking) begin
    check();
    #(REF_PERIOD / 2 - 0.1) check();
  end

  // register traffic
  task automatic write(input logic [2:0] address, input logic [7:0] data);
    @(negedge ref_clk);
    reg_addr = address;
    reg_wdata = data;
    reg_we = 1'b1;
    @(negedge ref_clk);
    reg_we = 1'b0;
    reg_wdata = 8'h00;
  endtask

  always @(negedge ref_clk) if (!reg_we) reg_addr <= reg_addr + 1'b1;

  initial begin
    foreach (seen[i]) seen[i] = 1'b0;

    // first reset, with every input driven
    #5.3 rst_n = 1'b0;
    checking = 1'b1;
    #0.01 check();
    #(REF_PERIOD * 20 + 3.7) rst_n = 1'b1;

    // through power-up, the search and FAIL, with writes along the way
    repeat (1500) @(posedge ref_clk);
    write(3'd3, 8'h01);
    write(3'd1, 8'h05);
    repeat (1900) @(posedge ref_clk);
    write(3'd0, 8'h0f);
    repeat (600) @(posedge ref_clk);

    // second reset, in the middle of the search
    #2.9 rst_n = 1'b0;
    #0.01 check();
    #(REF_PERIOD * 10) rst_n = 1'b1;
    repeat (600) @(posedge ref_clk);

    unknown_outputs = 0;
    foreach (seen[i]) unknown_outputs += seen[i];
    $display("result unknown_outputs %0d edges %0d", unknown_outputs, edges);
    $finish;
  end
endmodule
