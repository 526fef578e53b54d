module pll_ctrl (
  input  logic       ref_clk, rst_n, fb_clk,
  input  logic       vctrl_low, vctrl_high,
  input  logic       reg_we,
  input  logic [2:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,
  output logic       ldo_en, bias_en, hold,
  output logic [3:0] band,
  output logic [1:0] icp,
  output logic       lock, lol, cal_fail
);

  localparam logic [2:0] RESET = 3'd0, POWER_UP = 3'd1, SEARCH = 3'd2, CLOSE = 3'd3,
                         ACQUIRE = 3'd4, LOCKED = 3'd5, FAIL = 3'd6, TRACK = 3'd7;

  localparam logic [2:0] ADDR_CTRL = 3'd0, ADDR_BAND = 3'd1, ADDR_STATUS = 3'd2, ADDR_LOLCLR = 3'd3;

  localparam int POWER_UP_CYCLES = 400;
  localparam int SETTLE_CYCLES = 32;
  localparam int WINDOW_CYCLES = 256;
  localparam int STEP_CYCLES = SETTLE_CYCLES + WINDOW_CYCLES;
  localparam int TARGET_COUNT = 256;
  localparam int COUNT_TOLERANCE = 4;
  localparam int LOCK_CYCLES = 512;
  localparam int ACQUIRE_CYCLES = 1024;
  localparam int RELOCK_GUARD_CYCLES = 4096;
  localparam int STEP_GUARD_CYCLES = 4096;
  // A step holds the loop only while vctrl's fast modes settle toward the hold value (10 ns at the slow
  // corner), because C1 would take 140 to 270 cycles a time constant and the phase runs off meanwhile. The
  // closed loop then takes out the rest, which lasts about three R C1 at the slow corner.
  localparam int TRACK_HOLD_CYCLES = 16;
  localparam int TRACK_SETTLE_CYCLES = 512;
  localparam int TRACK_CYCLES = TRACK_HOLD_CYCLES + TRACK_SETTLE_CYCLES;

  localparam int COUNT_BITS = 10;
  localparam int TIMER_BITS = 11;
  localparam int GUARD_BITS = 13;

  localparam logic [3:0] RESET_BAND = 4'd8;
  localparam logic [5:0] RESET_CTRL = 6'b101101;

  // reset synchronisers
  logic [1:0] ref_reset_pipe;
  logic       ref_rst_n;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) ref_reset_pipe <= '0;
    else        ref_reset_pipe <= {ref_reset_pipe[0], 1'b1};

  assign ref_rst_n = ref_reset_pipe[1];

  logic [1:0] fb_reset_pipe;
  logic       fb_rst_n;

  always_ff @(posedge fb_clk or negedge rst_n)
    if (!rst_n) fb_reset_pipe <= '0;
    else        fb_reset_pipe <= {fb_reset_pipe[0], 1'b1};

  assign fb_rst_n = fb_reset_pipe[1];

  // gray count of fb edges
  logic [COUNT_BITS-1:0] fb_binary, fb_binary_next, fb_gray;

  assign fb_binary_next = fb_binary + 1'b1;

  always_ff @(posedge fb_clk or negedge fb_rst_n)
    if (!fb_rst_n) begin
      fb_binary <= '0;
      fb_gray   <= '0;
    end else begin
      fb_binary <= fb_binary_next;
      fb_gray   <= fb_binary_next ^ (fb_binary_next >> 1);
    end

  // Clock domain crossing from fb to ref_clk. Only one bit of the gray count moves at an fb edge, and the
  // count is sampled on the falling edge of ref_clk, half a period away from the fb edges that sit on the
  // rising edge in lock, so a locked sample is exact. Two rising-edge flops then resolve any metastability.
  logic [COUNT_BITS-1:0] gray_sample, gray_meta, gray_sync;

  always_ff @(negedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) gray_sample <= '0;
    else            gray_sample <= fb_gray;

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= gray_sample;
      gray_sync <= gray_meta;
    end

  function automatic logic [COUNT_BITS-1:0] gray_to_binary(input logic [COUNT_BITS-1:0] gray);
    logic [COUNT_BITS-1:0] binary;
    binary[COUNT_BITS-1] = gray[COUNT_BITS-1];
    for (int i = COUNT_BITS - 2; i >= 0; i--) binary[i] = binary[i+1] ^ gray[i];
    return binary;
  endfunction

  // fb edges per reference cycle
  logic [COUNT_BITS-1:0] fb_count, fb_count_last, fb_step;
  logic                  slip;

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      fb_count      <= '0;
      fb_count_last <= '0;
    end else begin
      fb_count      <= gray_to_binary(gray_sync);
      fb_count_last <= fb_count;
    end

  assign fb_step = fb_count - fb_count_last;
  assign slip = fb_step != 1;

  // window comparator synchronisers
  logic [1:0] low_pipe, high_pipe;
  logic       below_window, above_window, outside_window;

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      low_pipe  <= '0;
      high_pipe <= '0;
    end else begin
      low_pipe  <= {low_pipe[0], vctrl_low};
      high_pipe <= {high_pipe[0], vctrl_high};
    end

  assign below_window = low_pipe[1];
  assign above_window = high_pipe[1];
  assign outside_window = below_window || above_window;

  // registers
  logic [5:0] ctrl;
  logic [3:0] manual_band;
  logic       enable, manual, relock, track;
  logic       ctrl_write, enable_written, lol_clear;

  assign enable = ctrl[0];
  assign manual = ctrl[1];
  assign relock = ctrl[2];
  assign icp = ctrl[4:3];
  assign track = ctrl[5];

  assign ctrl_write = reg_we && reg_addr == ADDR_CTRL;
  assign enable_written = reg_wdata[0];
  assign lol_clear = reg_we && reg_addr == ADDR_LOLCLR && reg_wdata[0];

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      ctrl        <= RESET_CTRL;
      manual_band <= RESET_BAND;
    end else if (reg_we) begin
      if (reg_addr == ADDR_CTRL) ctrl <= reg_wdata[5:0];
      if (reg_addr == ADDR_BAND) manual_band <= reg_wdata[3:0];
    end

  // sequencer
  logic [2:0]            state, state_next;
  logic [3:0]            band_next;
  logic [TIMER_BITS-1:0] timer;
  logic [2:0]            search_step;
  logic [3:0]            search_code, trial_bit, kept_code, fifth_code, counted_code, chosen_code;
  logic [COUNT_BITS-1:0] window_start, window_count, counted_count, chosen_count;
  logic                  window_open, window_done, search_done, fifth_nearer;
  logic [9:0]            quiet_cycles;
  logic [GUARD_BITS-1:0] since_lock;
  logic                  lost_before, acquired, lost_now;
  logic [GUARD_BITS-1:0] since_step;
  logic                  last_step_down, reversal;
  logic                  step_down, step_up, step_wanted, step_blocked;

  function automatic logic [COUNT_BITS-1:0] distance(input logic [COUNT_BITS-1:0] count);
    return count > TARGET_COUNT ? count - TARGET_COUNT : TARGET_COUNT - count;
  endfunction

  assign window_open = state == SEARCH && timer == SETTLE_CYCLES - 1;
  assign window_done = state == SEARCH && timer == STEP_CYCLES - 1;
  assign search_done = window_done && search_step == 3'd4;
  assign window_count = fb_count - window_start;

  // a bit is kept while fb counts fast, because a higher code lowers the frequency
  assign trial_bit = 4'b1000 >> search_step;
  assign kept_code = window_count > TARGET_COUNT ? search_code | trial_bit : search_code;

  // the fifth window counts whichever of the result and the code above it was not counted; code 15 is
  // counted again because there is no code above it
  assign fifth_code = kept_code != band ? kept_code
                    : band == 4'd15      ? band
                    : band + 1'b1;

  assign fifth_nearer = distance(window_count) < distance(counted_count);
  assign chosen_code  = fifth_nearer ? band : counted_code;
  assign chosen_count = fifth_nearer ? window_count : counted_count;

  // vctrl near the top of the window means the band is too slow, so the code steps down
  assign step_down = above_window && !below_window && band != 4'd0;
  assign step_up = below_window && !above_window && band != 4'd15;

  // A step back against the last one is refused for 4,096 cycles, because at low oscillator gain one band step
  // can carry vctrl past the opposite threshold, and the bank would otherwise swap codes every 528 cycles.
  assign reversal = since_step < STEP_GUARD_CYCLES && (last_step_down ? step_up : step_down);
  assign step_wanted = track && !manual && (step_down || step_up) && !reversal;

  // Tracking that wants a step and cannot take one drops lock. The loop has not slipped, so lol stays clear.
  assign step_blocked = track && !manual && outside_window && !step_wanted;

  assign acquired = state == ACQUIRE && !slip && quiet_cycles == LOCK_CYCLES - 1;

  // a step keeps the detector armed, so a slip there is loss of lock too
  assign lost_now = (state == LOCKED || state == TRACK) && slip;

  always_comb begin
    state_next = state;
    case (state)
      RESET:    if (enable) state_next = POWER_UP;
      POWER_UP: if (timer == POWER_UP_CYCLES - 1) state_next = manual ? CLOSE : SEARCH;
      SEARCH:   if (search_done) state_next = distance(chosen_count) > COUNT_TOLERANCE ? FAIL : CLOSE;
      CLOSE:    state_next = ACQUIRE;
      ACQUIRE:  if (acquired) state_next = step_wanted ? TRACK : LOCKED;
                else if (timer == ACQUIRE_CYCLES - 1) state_next = FAIL;
      LOCKED,
      TRACK:    if (lost_now) begin
                  if (!relock) state_next = ACQUIRE;
                  else if (lost_before && since_lock < RELOCK_GUARD_CYCLES) state_next = FAIL;
                  else state_next = manual ? CLOSE : SEARCH;
                end else if (state == LOCKED && step_wanted) state_next = TRACK;
                else if (state == TRACK && timer == TRACK_CYCLES - 1) state_next = LOCKED;
      FAIL:     if (ctrl_write) state_next = POWER_UP;
      default:  state_next = RESET;
    endcase

    if (ctrl_write ? !enable_written : !enable) state_next = RESET;
  end

  always_comb begin
    band_next = band;
    case (state_next)
      RESET, POWER_UP: band_next = RESET_BAND;
      SEARCH:          if (state != SEARCH) band_next = 4'b1000;
                       else if (window_done) band_next = search_step == 3'd3 ? fifth_code : kept_code | trial_bit >> 1;
      FAIL:            if (state == SEARCH) band_next = chosen_code;
      // The band moves on the edge that asserts hold. The hold pulls vctrl toward its hold value within a few
      // nanoseconds and cancels most of the band's frequency step from the first cycle, which gave a smaller
      // phase excursion in the model than a band change part-way through the hold.
      TRACK:           if (state != TRACK) band_next = step_down ? band - 1'b1 : band + 1'b1;
      default:         if (manual) band_next = manual_band;
                       else if (state == SEARCH) band_next = chosen_code;
    endcase
  end

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      state         <= RESET;
      timer         <= '0;
      search_step   <= '0;
      search_code   <= '0;
      counted_code  <= '0;
      counted_count <= '0;
      window_start  <= '0;
    end else begin
      state <= state_next;
      timer <= state_next != state || window_done ? '0 : timer + 1'b1;

      if (state_next == SEARCH && state != SEARCH) begin
        search_step <= '0;
        search_code <= '0;
      end else if (window_done && !search_done) begin
        search_step   <= search_step + 1'b1;
        search_code   <= kept_code;
        counted_code  <= band;
        counted_count <= window_count;
      end

      if (window_open) window_start <= fb_count;
    end

  // step guard
  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      since_step     <= STEP_GUARD_CYCLES;
      last_step_down <= 1'b0;
    end else if (state_next == TRACK && state != TRACK) begin
      since_step     <= '0;
      last_step_down <= step_down;
    end else if (state_next != LOCKED && state_next != TRACK) since_step <= STEP_GUARD_CYCLES;
    else if (since_step < STEP_GUARD_CYCLES) since_step <= since_step + 1'b1;

  // lock detector
  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      quiet_cycles <= '0;
      since_lock   <= '0;
      lost_before  <= 1'b0;
      lol          <= 1'b0;
    end else begin
      quiet_cycles <= state != ACQUIRE || slip ? '0 : quiet_cycles + 1'b1;

      if (acquired) since_lock <= '0;
      else if (since_lock < RELOCK_GUARD_CYCLES) since_lock <= since_lock + 1'b1;

      if (state_next == POWER_UP || state_next == RESET) lost_before <= 1'b0;
      else if (lost_now) lost_before <= 1'b1;

      if (lost_now) lol <= 1'b1;
      else if (lol_clear) lol <= 1'b0;
    end

  // outputs
  logic limit, track_hold;

  assign track_hold = state_next == TRACK && (state != TRACK || timer < TRACK_HOLD_CYCLES - 1);

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      ldo_en   <= 1'b0;
      bias_en  <= 1'b0;
      hold     <= 1'b0;
      band     <= RESET_BAND;
      lock     <= 1'b0;
      limit    <= 1'b0;
      cal_fail <= 1'b0;
    end else begin
      ldo_en   <= state_next != RESET;
      bias_en  <= state_next != RESET;
      hold     <= state_next == POWER_UP || state_next == SEARCH || state_next == FAIL || track_hold;
      band     <= band_next;
      lock     <= state_next == TRACK || state_next == LOCKED && !step_blocked;
      limit    <= state_next == LOCKED && step_blocked;
      cal_fail <= state_next == FAIL;
    end

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) reg_rdata <= '0;
    else case (reg_addr)
      ADDR_CTRL:   reg_rdata <= {2'b00, ctrl};
      ADDR_BAND:   reg_rdata <= {4'b0000, band};
      ADDR_STATUS: reg_rdata <= {outside_window, limit, state, cal_fail, lol, lock};
      default:     reg_rdata <= '0;
    endcase

endmodule
