`timescale 1s/1fs

// pll_ctrl closed around the analog model, one scenario a run
module logic_tb;
  localparam logic [2:0] ADDR_CTRL = 3'd0, ADDR_BAND = 3'd1, ADDR_STATUS = 3'd2, ADDR_LOLCLR = 3'd3;
  localparam int SEARCH = 2, ACQUIRE = 4, LOCKED = 5, TRACK = 7;
  localparam int RESET_CYCLES = 8;
  localparam int LIMIT_CYCLES = 8000;
  localparam int HELD_CYCLES = 1024;
  localparam int DRIFT_LIMIT_CYCLES = 8000;
  localparam int STEADY_CYCLES = 500;
  localparam int GUARD_LIMIT_CYCLES = 6000;

  logic       ref_clk = 1'b0, rst_n = 1'b1, fb_clk;
  logic       reg_we = 1'b0;
  logic [2:0] reg_addr = ADDR_STATUS;
  logic [7:0] reg_wdata = 8'h00;
  logic [7:0] reg_rdata;
  logic       ldo_en, bias_en, hold, lock, lol, cal_fail;
  logic       vctrl_low, vctrl_high;
  logic [3:0] band;
  logic [1:0] icp;

  pll_ctrl control (.*);

  pll_analog analog (.ref_clk(ref_clk), .ldo_en(ldo_en), .bias_en(bias_en), .hold(hold), .band(band),
                     .icp(icp), .fb_clk(fb_clk), .vctrl_low(vctrl_low), .vctrl_high(vctrl_high));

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

  // tracking steps, watched from the start of the drift until a forced slip
  logic watching = 1'b0, hold_seen = 1'b0;
  int   steps = 0, first_step = 0, band_seen = 0, steps_with_hold = 0, hold_cycles = 0;
  int   first_step_cycle = -1, second_step_cycle = -1;
  int   fb_edges = 0, edge_gap_seen = 0, slips = 0, slips_detected = 0;
  int   lock_low_cycles = 0, lock_low_longest = 0;
  real  vctrl_at_step = -1.0, vctrl_at_release = -1.0, step_phase_error = 0.0, phase_error_before_step = 0.0;

  always @(control.state) if (watching && control.state == TRACK && vctrl_at_step < 0.0)
    vctrl_at_step = analog.filter.vctrl_at($realtime);

  always @(negedge hold) if (watching && vctrl_at_release < 0.0)
    vctrl_at_release = analog.filter.vctrl_at($realtime);

  // Slips are counted from the edges themselves, apart from pll_ctrl's own detector. Half a cycle after the
  // reference edge its fb partner has arrived, so the difference of the two counts moves only at a slip.
  always @(posedge fb_clk) fb_edges++;

  // sampled half a cycle after the rising edge, where the slip flag, lock, hold and band are settled
  always @(negedge ref_clk) if (watching) begin
    real error;
    error = analog.phase_error_s;
    if (error < 0.0) error = -error;
    if (band != band_seen) begin
      steps++;
      if (steps == 1) first_step_cycle = cycle;
      if (steps == 2) second_step_cycle = cycle;
      if (first_step == 0) first_step = band - band_seen;
      if (hold === 1'b1 && !hold_seen) steps_with_hold++;
    end
    if (control.state == TRACK && error > step_phase_error) step_phase_error = error;
    if (steps == 0 && error > phase_error_before_step) phase_error_before_step = error;
    if (hold === 1'b1) hold_cycles++;
    if (cycle - fb_edges != edge_gap_seen) slips++;
    edge_gap_seen = cycle - fb_edges;
    if (control.slip) slips_detected++;
    lock_low_cycles = lock === 1'b1 ? 0 : lock_low_cycles + 1;
    if (lock_low_cycles > lock_low_longest) lock_low_longest = lock_low_cycles;
    band_seen = band;
    hold_seen = hold;
  end

  task automatic start_watching();
    @(negedge ref_clk);
    band_seen = band;
    hold_seen = hold;
    edge_gap_seen = cycle - fb_edges;
    watching = 1'b1;
  endtask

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
      write(ADDR_CTRL, 8'h2f);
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
      write(ADDR_CTRL, 8'h2d);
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

    // a temperature ramp walks vctrl out of the window and the band steps toward the middle with lock held;
    // a forced slip afterwards must still be loss of lock
    else if (scenario == "drift") begin
      real rate;
      if (!$value$plusargs("drift_ppm_per_us=%f", rate)) $fatal(1, "logic_tb: no +drift_ppm_per_us");
      settle();
      cycles(200);
      show("lock_before_drift", lock === 1'b1);
      show("band_before_drift", band);
      show("vctrl_before_drift", analog.filter.vctrl_at($realtime));
      start_watching();
      analog.drift(rate);
      mark = cycle;
      while (control.state != TRACK && cycle - mark < DRIFT_LIMIT_CYCLES) @(posedge ref_clk);
      show("step_cycles", cycle - mark);
      while (control.state != LOCKED && cycle - mark < DRIFT_LIMIT_CYCLES) @(posedge ref_clk);
      cycles(STEADY_CYCLES);
      watching = 1'b0;
      show("steps", steps);
      show("first_step", first_step);
      show("steps_with_hold", steps_with_hold);
      show("hold_cycles", hold_cycles);
      show("vctrl_at_step", vctrl_at_step);
      show("vctrl_at_release", vctrl_at_release);
      show("vctrl_after_step", analog.filter.vctrl_at($realtime));
      show("phase_error_before_step_s", phase_error_before_step);
      show("step_phase_error_s", step_phase_error);
      show("ref_period_s", 1.0 / fref);
      show("slips", slips);
      show("slips_detected", slips_detected);
      show("lock_low_longest", lock_low_longest);
      show("lock_rises", lock_rises);
      show("lock_falls", lock_falls);
      show("lock_before_slip", lock === 1'b1);
      show("lol_before_slip", lol === 1'b1);
      show("state_before_slip", control.state);
      show("band_before_slip", band);
      analog.slip();
      cycles(16);
      show("lock_after_slip", lock === 1'b1);
      show("lol_after_slip", lol === 1'b1);
      show_state();
    end

    // a slip in the middle of a step's hold is loss of lock like any other
    else if (scenario == "step_slip") begin
      real rate;
      int slip_cycle;
      if (!$value$plusargs("drift_ppm_per_us=%f", rate)) $fatal(1, "logic_tb: no +drift_ppm_per_us");
      if (!$value$plusargs("slip_cycle=%d", slip_cycle)) $fatal(1, "logic_tb: no +slip_cycle");
      settle();
      cycles(200);
      show("lock_before_drift", lock === 1'b1);
      analog.drift(rate);
      mark = cycle;
      while (control.state != TRACK && cycle - mark < DRIFT_LIMIT_CYCLES) @(posedge ref_clk);
      cycles(slip_cycle);
      show("state_before_slip", control.state);
      show("hold_before_slip", hold === 1'b1);
      show("lock_before_slip", lock === 1'b1);
      show("lol_before_slip", lol === 1'b1);
      analog.slip();
      cycles(16);
      show("lock_after_slip", lock === 1'b1);
      show("lol_after_slip", lol === 1'b1);
      show("state_after_slip", control.state);
      show_state();
    end

    // vctrl leaves the window where no step is taken and comes back; lock falls meanwhile only at a band end
    else if (scenario == "limit") begin
      real rate;
      int written, manual_band;
      if (!$value$plusargs("drift_ppm_per_us=%f", rate)) $fatal(1, "logic_tb: no +drift_ppm_per_us");
      if ($value$plusargs("ctrl=%h", written)) begin
        cycles(10);
        write(ADDR_CTRL, written[7:0]);
      end
      if ($value$plusargs("manual_band=%d", manual_band)) write(ADDR_BAND, manual_band[7:0]);
      settle();
      cycles(200);
      show("band_before_drift", band);
      show("vctrl_before_drift", analog.filter.vctrl_at($realtime));
      start_watching();
      analog.drift(rate);
      mark = cycle;
      while (vctrl_low !== 1'b1 && vctrl_high !== 1'b1 && cycle - mark < DRIFT_LIMIT_CYCLES) @(posedge ref_clk);
      show("outside_cycles", cycle - mark);
      analog.drift(0.0);
      cycles(HELD_CYCLES);
      read(ADDR_STATUS, data);
      show("status_read", data);
      show("vctrl_after_drift", analog.filter.vctrl_at($realtime));
      show("lock_in_limit", lock === 1'b1);

      // the same ramp backwards brings vctrl inside again
      analog.drift(-rate);
      mark = cycle;
      while ((vctrl_low === 1'b1 || vctrl_high === 1'b1) && cycle - mark < DRIFT_LIMIT_CYCLES) @(posedge ref_clk);
      show("inside_cycles", cycle - mark);
      analog.drift(0.0);
      cycles(HELD_CYCLES);
      watching = 1'b0;
      read(ADDR_STATUS, data);
      show("status_after_return", data);
      show("vctrl_after_return", analog.filter.vctrl_at($realtime));
      show("steps", steps);
      show("slips", slips);
      show("slips_detected", slips_detected);
      show("lock_low_longest", lock_low_longest);
      show("lock_rises", lock_rises);
      show("lock_falls", lock_falls);
      show_state();
    end

    // the search leaves the loop locked outside the window, and a step follows at once with lock held
    else if (scenario == "acquire") begin
      while (control.state != ACQUIRE && cycle < LIMIT_CYCLES) @(posedge ref_clk);
      show("band_after_search", band);
      start_watching();
      settle();
      show("lock_time_s", lock_time);
      show("state_at_lock", control.state);

      // slips and lock low before lock belong to the acquisition
      slips = 0;
      slips_detected = 0;
      lock_low_cycles = 0;
      lock_low_longest = 0;
      mark = cycle;
      while (control.state != LOCKED && cycle - mark < DRIFT_LIMIT_CYCLES) @(posedge ref_clk);
      cycles(STEADY_CYCLES);
      watching = 1'b0;
      show("steps", steps);
      show("first_step", first_step);
      show("steps_with_hold", steps_with_hold);
      show("hold_cycles", hold_cycles);
      show("vctrl_at_step", vctrl_at_step);
      show("vctrl_at_release", vctrl_at_release);
      show("vctrl_after_step", analog.filter.vctrl_at($realtime));
      show("step_phase_error_s", step_phase_error);
      show("ref_period_s", 1.0 / fref);
      show("slips", slips);
      show("slips_detected", slips_detected);
      show("lock_low_longest", lock_low_longest);
      show("lock_rises", lock_rises);
      show("lock_falls", lock_falls);
      read(ADDR_STATUS, data);
      show("status_read", data);
      show_state();
    end

    // one step carries vctrl past the opposite threshold, and the step back waits for the guard
    else if (scenario == "ping_pong") begin
      real rate;
      if (!$value$plusargs("drift_ppm_per_us=%f", rate)) $fatal(1, "logic_tb: no +drift_ppm_per_us");
      settle();
      cycles(200);
      show("lock_before_drift", lock === 1'b1);
      show("band_before_drift", band);
      start_watching();
      analog.drift(rate);
      mark = cycle;
      while (control.state != TRACK && cycle - mark < DRIFT_LIMIT_CYCLES) @(posedge ref_clk);
      analog.drift(0.0);
      show("vctrl_at_step", vctrl_at_step);
      while (control.state == TRACK) @(posedge ref_clk);
      show("vctrl_after_step", analog.filter.vctrl_at($realtime));
      cycles(HELD_CYCLES);
      read(ADDR_STATUS, data);
      show("status_refused", data);
      show("lock_refused", lock === 1'b1);
      show("steps_refused", steps);
      mark = cycle;
      while (steps < 2 && cycle - mark < GUARD_LIMIT_CYCLES) @(posedge ref_clk);
      show("step_gap_cycles", second_step_cycle < 0 ? -1 : second_step_cycle - first_step_cycle);
      cycles(HELD_CYCLES);
      watching = 1'b0;
      show("steps", steps);
      show("first_step", first_step);
      show("slips", slips);
      show("slips_detected", slips_detected);
      show("lock_low_longest", lock_low_longest);
      show("lock_rises", lock_rises);
      show("lock_falls", lock_falls);
      show("vctrl_at_end", analog.filter.vctrl_at($realtime));
      show_state();
    end

    else $fatal(1, "logic_tb: no scenario %s", scenario);

    show("run_cycles", cycle);
    $finish;
  end

endmodule
