`timescale 1s/1fs
// f = band_f[band] (1 + drift) + kvco[band] (vctrl - 0.85 V) + pushing (vreg - vreg_v), where the temperature
// drift grows linearly at drift_rate. The phase is the exact integral of f over the control voltage segments of
// the filter, and each half cycle's edge is placed where the phase reaches it.
module vco (
  input  logic       run,
  input  real        vreg,
  input  logic [3:0] band,
  input  int         segment,
  input  real        segment_start,
  input  real        rate_0, rate_1, rate_2,
  input  real        start_0, start_1, start_2,
  input  real        drive_0, drive_1, drive_2,
  output logic       out
);
  localparam real VCTRL_BAND_V = 0.85;

  real band_f [0:15];
  real band_kvco [0:15];
  real pushing, vreg_v, offset_hz;
  real drift, drift_rate;

  // own copy of the control voltage since t0: vctrl(t0 + tau) = sum of start e^(-rate tau) + drive grow(rate, tau)
  real t0, phase0, next_level;
  real rate [0:2];
  real start [0:2];
  real drive [0:2];
  int  seen;
  logic running;
  real f_band, slope, gain;

  function automatic real grow(input real r, input real tau);
    real a;
    a = r * tau;
    if (a < 1e-4 && a > -1e-4)
      return tau * (1.0 - a / 2.0 + a * a / 6.0);
    return (1.0 - $exp(-a)) / r;
  endfunction

  // integral of grow over 0..tau, given grow(r, tau)
  function automatic real grow_area(input real r, input real tau, input real grown);
    real a;
    a = r * tau;
    if (a < 1e-4 && a > -1e-4)
      return tau * tau * (0.5 - a / 6.0 + a * a / 24.0);
    return (tau - grown) / r;
  endfunction

  // frequency and phase at tau together, so each mode's exponential is taken once
  real level_at, f_at, phase_at;
  function automatic void evaluate(input real tau);
    real e, g, x, area;
    level_at = 0.0;
    area = 0.0;
    for (int k = 0; k < 3; k++) begin
      x = rate[k] * tau;
      e = $exp(-x);
      g = (x < 1e-4 && x > -1e-4) ? tau * (1.0 - x / 2.0 + x * x / 6.0) : (1.0 - e) / rate[k];
      level_at += start[k] * e + drive[k] * g;
      area += start[k] * g + drive[k] * grow_area(rate[k], tau, g);
    end
    f_at = f_band + slope * tau + gain * (level_at - VCTRL_BAND_V);
    phase_at = phase0 + (f_band - gain * VCTRL_BAND_V) * tau + slope * tau * tau / 2.0 + gain * area;
  endfunction

  // Newton on the exact phase, from the present time; 0.01 fs is far below the time precision
  function automatic real edge_time(input real level);
    real tau, step;
    tau = $realtime - t0;
    for (int i = 0; i < 40; i++) begin
      evaluate(tau);
      if (f_at <= 0.0)
        $fatal(1, "vco: frequency %g Hz at vctrl %g V", f_at, level_at);
      step = (phase_at - level) / f_at;
      tau = tau - step;
      if (step < 1e-17 && step > -1e-17)
        break;
    end
    return t0 + tau;
  endfunction

  initial begin
    for (int code = 0; code < 16; code++) begin
      band_f[code] = model_params::indexed("band_f_hz", code);
      band_kvco[code] = model_params::indexed("band_kvco_hz_per_v", code);
    end
    pushing = model_params::value("kvco_vreg_hz_per_v");
    vreg_v = model_params::value("vreg_v");
    offset_hz = 0.0;
    drift = 0.0;
    drift_rate = 0.0;
    slope = 0.0;
    t0 = 0.0;
    phase0 = 0.0;
    next_level = 0.5;
    seen = -1;
    running = 1'b0;
    out = 1'b0;
    for (int k = 0; k < 3; k++) begin
      rate[k] = 0.0; start[k] = 0.0; drive[k] = 0.0;
    end
  end

  // bring phase and control voltage to now, then take whatever changed
  task automatic restart();
    real now, tau;
    int whole;
    now = $realtime;
    tau = now - t0;
    if (running) begin
      evaluate(tau);
      phase0 = phase_at;
    end
    drift = drift + drift_rate * tau;
    for (int k = 0; k < 3; k++)
      start[k] = start[k] * $exp(-rate[k] * tau) + drive[k] * grow(rate[k], tau);
    t0 = now;

    if (segment != seen) begin
      seen = segment;
      rate[0] = rate_0;   rate[1] = rate_1;   rate[2] = rate_2;
      start[0] = start_0; start[1] = start_1; start[2] = start_2;
      drive[0] = drive_0; drive[1] = drive_1; drive[2] = drive_2;
      if (segment_start != now)
        for (int k = 0; k < 3; k++)
          start[k] = start[k] * $exp(-rate[k] * (now - segment_start)) + drive[k] * grow(rate[k], now - segment_start);
    end

    whole = $floor(phase0);
    phase0 = phase0 - whole;
    next_level = next_level - whole;

    if (!$isunknown(band)) begin
      f_band = band_f[band] * (1.0 + drift) + offset_hz + pushing * (vreg - vreg_v);
      slope = band_f[band] * drift_rate;
      gain = band_kvco[band];
    end
    if (!running && run === 1'b1 && !$isunknown(band)) begin
      next_level = $floor(2.0 * phase0 + 1.0) / 2.0;
      out = (phase0 < 0.5);
    end
    running = (run === 1'b1) && !$isunknown(band);
    disable timer;
  endtask

  always @(segment or band or vreg or run)
    restart();

  always begin : timer
    real wake;
    wait (running);
    wake = edge_time(next_level);
    if (wake > $realtime)
      #(wake - $realtime);
    out = (next_level == $floor(next_level));
    next_level = next_level + 0.5;
  end

  // Start from a given phase (cycles since the last rising edge) and frequency offset, for a step response.
  // The output is left low, because a rising edge here would be counted by the divider.
  task automatic preset(input real phase_cycles, input real offset);
    restart();
    offset_hz = offset;
    phase0 = phase_cycles;
    next_level = $floor(2.0 * phase0 + 1.0) / 2.0;
    out = 1'b0;
    restart();
  endtask

  // Temperature drift of every band from now on. A rate in ppm a microsecond is the same number as a relative
  // rate a second.
  task automatic drift_from_now(input real ppm_per_us);
    restart();
    drift_rate = ppm_per_us;
    restart();
  endtask

  function automatic real frequency_now();
    evaluate($realtime - t0);
    return f_at;
  endfunction

endmodule
