`timescale 1s/1fs

// pll_ctrl closed around the analog model, one scenario a run
module logic_tb;
  localparam logic [2:0] ADDR_CTRL = 3'd0, ADDR_BAND = 3'd1, ADDR_STATUS = 3'd2, ADDR_LOLCLR = 3'd3;
  localparam int SEARCH = 2;
  localparam int RESET_CYCLES = 8;
  localparam int LIMIT_CYCLES = 8000;
  localparam int HELD_CYCLES = 1024;

  logic       ref_clk = 1'b0, rst_n = 1'b1, fb_clk;
  logic       reg_we = 1'b0;
  logic [2:0] reg_addr = ADDR_STATUS;
  logic [7:0] reg_wdata = 8'h00;
  logic [7:0] reg_rdata;
  logic       ldo_en, bias_en, hold, lock, lol, cal_fail;
  logic [3:0] band;
  logic [1:0] icp;

  pll_ctrl control (.*);

  pll_analog analog (.ref_clk(ref_clk), .ldo_en(ldo_en), .bias_en(bias_en), .hold(hold), .band(band),
                     .icp(icp), .fb_clk(fb_clk));

  real   fref, release_time;
  string scenario;
  int    cycle = 0;

  always @(posedge ref_clk) cycle++;

  // status seen since reset release
  int  lock_rises = 0, lock_falls = 0, search_entries = 0;
  real lock_time = -1.0, fail_time = -1.0;

  always @(posedge lock) begin
    lock_rises++;
    if (lock_time < 0.0) lock_time = $realtime - release_time;
  end
  always @(negedge lock) if (rst_n) lock_falls++;
  always @(posedge cal_fail) if (fail_time < 0.0) fail_time = $realtime - release_time;
  always @(control.state) if (control.state == SEARCH) search_entries++;

  // bus
  task automatic write(input logic [2:0] address, input logic [7:0] data);
    @(negedge ref_clk);
    reg_addr = address;
    reg_wdata = data;
    reg_we = 1'b1;
    @(negedge ref_clk);
    reg_we = 1'b0;
    reg_addr = ADDR_STATUS;
  endtask

  // read data is registered, so it is taken one cycle after the address
  task automatic read(input logic [2:0] address, output logic [7:0] data);
    @(negedge ref_clk);
    reg_addr = address;
    @(negedge ref_clk);
    data = reg_rdata;
    reg_addr = ADDR_STATUS;
  endtask

  task automatic cycles(input int count);
    repeat (count) @(posedge ref_clk);
  endtask

  // waits for lock, FAIL or the cycle limit
  task automatic settle();
    int start = cycle;
    while (lock !== 1'b1 && cal_fail !== 1'b1 && cycle - start < LIMIT_CYCLES) @(posedge ref_clk);
  endtask

  task automatic show(input string name, input real value);
    $display("%s = %g", name, value);
  endtask

  task automatic show_state();
    show("lock", lock === 1'b1);
    show("lol", lol === 1'b1);
    show("cal_fail", cal_fail === 1'b1);
    show("state", control.state);
    show("band", band);
  endtask

  initial begin
    logic [7:0] data;
    int mark;

    if (!$value$plusargs("fref=%f", fref)) $fatal(1, "logic_tb: no +fref");
    fork
      forever #(0.5 / fref) ref_clk = ~ref_clk;
    join_none
    if (!$value$plusargs("scenario=%s", scenario)) $fatal(1, "logic_tb: no +scenario");

    // reset is asserted as an edge, because the fb side has no clock edge to reset on
    #(0.2 / fref) rst_n = 1'b0;
    cycles(RESET_CYCLES);
    #(0.3 / fref);
    rst_n = 1'b1;
    release_time = $realtime;

    // lock from reset, then hold it
    if (scenario == "lock") begin
      settle();
      if (lock === 1'b1) cycles(HELD_CYCLES);
      show("lock_time_s", lock_time);
      show("lock_rises", lock_rises);
      show("lock_falls", lock_falls);
      show_state();
    end

    // manual band, written during power-up
    else if (scenario == "manual") begin
      int manual_band;
      if (!$value$plusargs("manual_band=%d", manual_band)) $fatal(1, "logic_tb: no +manual_band");
      cycles(10);
      write(ADDR_CTRL, 8'h0f);
      write(ADDR_BAND, manual_band[7:0]);
      settle();
      if (lock === 1'b1) cycles(HELD_CYCLES);
      read(ADDR_BAND, data);
      show("band_read", data);
      read(ADDR_STATUS, data);
      show("status_read", data);
      show("search_entries", search_entries);
      show("lock_rises", lock_rises);
      show("lock_falls", lock_falls);
      show_state();
    end

    // calibration that cannot succeed; FAIL must hold until CTRL is written
    else if (scenario == "fail") begin
      while (cal_fail !== 1'b1 && cycle < LIMIT_CYCLES) @(posedge ref_clk);
      cycles(2000);
      show("fail_time_s", fail_time);
      show("lock_rises", lock_rises);
      show_state();
      read(ADDR_STATUS, data);
      show("status_read", data);
      write(ADDR_CTRL, 8'h0d);
      cycles(4);
      show("state_after_write", control.state);
      show("cal_fail_after_write", cal_fail === 1'b1);
    end

    // one forced slip in lock sets lol; it stays set through relock until LOLCLR
    else if (scenario == "slip") begin
      settle();
      cycles(200);
      show("lock_before_slip", lock === 1'b1);
      show("lol_before_slip", lol === 1'b1);
      analog.slip();
      cycles(16);
      show("lock_after_slip", lock === 1'b1);
      show("lol_after_slip", lol === 1'b1);
      settle();
      cycles(200);
      show("lock_after_relock", lock === 1'b1);
      show("lol_after_relock", lol === 1'b1);
      write(ADDR_LOLCLR, 8'h01);
      cycles(200);
      show("lol_after_clear", lol === 1'b1);
      show("lock_after_clear", lock === 1'b1);
      show("search_entries", search_entries);
      show_state();
    end

    // a loss of lock restarts the search; a second one within 4,096 cycles of the relock is FAIL
    else if (scenario == "relock") begin
      settle();
      cycles(200);
      show("lock_before_slip", lock === 1'b1);
      analog.slip();
      cycles(16);
      show("state_after_slip", control.state);
      settle();
      show("relocked", lock === 1'b1);
      show("search_entries", search_entries);
      mark = cycle;
      cycles(1500);
      analog.slip();
      cycles(16);
      show("second_slip_cycles", cycle - mark - 16);
      show("lock_rises", lock_rises);
      show_state();
    end

    else $fatal(1, "logic_tb: no scenario %s", scenario);

    show("run_cycles", cycle);
    $finish;
  end

endmodule
