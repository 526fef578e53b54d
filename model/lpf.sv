`timescale 1s/1fs
// State x = {v(C1), v(vcp), v(vctrl)}: C dx/dt = -G x + b, with the pump current and any Norton source at vcp
// in b. Between input changes the solution is exact, in the modes of the symmetric form
// S = C^-1/2 G C^-1/2 = V diag(rate) V^T.
module lpf (
  input  real  icp,
  input  logic hold,
  output int   segment,
  output real  segment_start,
  output real  rate_0, rate_1, rate_2,
  output real  start_0, start_1, start_2,
  output real  drive_0, drive_1, drive_2
);
  localparam int OPEN = 0, HOLD = 1, CLAMP = 2;

  // a switch at the pump output while it is out of compliance
  localparam real CLAMP_OHM = 100.0;
  // compliance look-ahead: each window is checked exactly at its end, then bisected
  localparam real LOOKAHEAD_S = 100e-12;

  real r_ohm, c1_f, c2_f, r3_ohm, c3_f, hold_r_ohm, hold_v, pump_low_v, pump_high_v;
  real cap [0:2];

  // modes of each connection at vcp: rates, x = shape q, q = project x, input column
  real rate [0:2][0:2];
  real shape [0:2][0:2][0:2];
  real project [0:2][0:2][0:2];
  real feed [0:2][0:2];

  // segment in progress
  real t0, u;
  real x0 [0:2];
  int  connection;
  int  clamped;
  real mode0 [0:2];
  real forced [0:2];

  // Jacobi rotations on the symmetric 3 x 3 form
  real s [0:2][0:2];
  real v [0:2][0:2];

  function automatic real grow(input real r, input real tau);
    real a;
    a = r * tau;
    if (a < 1e-4 && a > -1e-4)
      return tau * (1.0 - a / 2.0 + a * a / 6.0);
    return (1.0 - $exp(-a)) / r;
  endfunction

  task automatic diagonalise(input int which, input real g_shunt);
    real g [0:2][0:2];
    real theta, t, c, sn, a, b, off, scale;
    int sweep, p, q, k;
    g[0][0] = 1.0 / r_ohm;  g[0][1] = -1.0 / r_ohm;                          g[0][2] = 0.0;
    g[1][0] = -1.0 / r_ohm; g[1][1] = 1.0 / r_ohm + 1.0 / r3_ohm + g_shunt;  g[1][2] = -1.0 / r3_ohm;
    g[2][0] = 0.0;          g[2][1] = -1.0 / r3_ohm;                         g[2][2] = 1.0 / r3_ohm;
    for (p = 0; p < 3; p++)
      for (q = 0; q < 3; q++) begin
        s[p][q] = g[p][q] / $sqrt(cap[p] * cap[q]);
        v[p][q] = (p == q) ? 1.0 : 0.0;
      end

    scale = s[0][0] + s[1][1] + s[2][2];
    for (sweep = 0; sweep < 60; sweep++) begin
      off = 0.0;
      for (p = 0; p < 2; p++)
        for (q = p + 1; q < 3; q++)
          off += (s[p][q] < 0.0) ? -s[p][q] : s[p][q];
      if (off < 1e-15 * scale)
        break;
      for (p = 0; p < 2; p++)
        for (q = p + 1; q < 3; q++)
          if (s[p][q] != 0.0) begin
            theta = (s[q][q] - s[p][p]) / (2.0 * s[p][q]);
            t = ((theta < 0.0) ? -1.0 : 1.0) / (((theta < 0.0) ? -theta : theta) + $sqrt(theta * theta + 1.0));
            c = 1.0 / $sqrt(t * t + 1.0);
            sn = t * c;
            for (k = 0; k < 3; k++) begin
              a = s[k][p]; b = s[k][q];
              s[k][p] = c * a - sn * b;
              s[k][q] = sn * a + c * b;
              a = v[k][p]; b = v[k][q];
              v[k][p] = c * a - sn * b;
              v[k][q] = sn * a + c * b;
            end
            for (k = 0; k < 3; k++) begin
              a = s[p][k]; b = s[q][k];
              s[p][k] = c * a - sn * b;
              s[q][k] = sn * a + c * b;
            end
          end
    end

    for (k = 0; k < 3; k++) begin
      rate[which][k] = s[k][k];
      feed[which][k] = v[1][k] / $sqrt(cap[1]);
      for (p = 0; p < 3; p++) begin
        shape[which][p][k] = v[p][k] / $sqrt(cap[p]);
        project[which][k][p] = v[p][k] * $sqrt(cap[p]);
      end
    end
  endtask

  initial begin
    r_ohm = model_params::value("r_ohm");
    c1_f = model_params::value("c1_f");
    c2_f = model_params::value("c2_f");
    r3_ohm = model_params::value("r3_ohm");
    c3_f = model_params::value("c3_f");
    hold_r_ohm = model_params::value("hold_r_ohm");
    hold_v = model_params::value("vctrl_hold_v");
    pump_low_v = model_params::value("pump_low_v");
    pump_high_v = model_params::value("pump_high_v");
    cap[0] = c1_f;
    cap[1] = c2_f;
    cap[2] = c3_f;
    diagonalise(OPEN, 0.0);
    diagonalise(HOLD, 1.0 / hold_r_ohm);
    diagonalise(CLAMP, 1.0 / CLAMP_OHM);

    t0 = 0.0;
    u = 0.0;
    clamped = 0;
    connection = OPEN;
    for (int i = 0; i < 3; i++) x0[i] = 0.0;
    segment = 0;
    begin_segment();
  end

  // state at time t within the segment in progress
  function automatic real state_at(input int node, input real t);
    real tau, sum;
    tau = t - t0;
    sum = 0.0;
    for (int k = 0; k < 3; k++)
      sum += shape[connection][node][k]
             * (mode0[k] * $exp(-rate[connection][k] * tau) + forced[k] * grow(rate[connection][k], tau));
    return sum;
  endfunction

  function automatic real vctrl_at(input real t);
    return state_at(2, t);
  endfunction

  function automatic real vcp_at(input real t);
    return state_at(1, t);
  endfunction

  // advance to now with the old input, then start a segment with the new one
  task automatic advance();
    real now;
    real x [0:2];
    now = $realtime;
    for (int i = 0; i < 3; i++) x[i] = state_at(i, now);
    for (int i = 0; i < 3; i++) x0[i] = x[i];
    t0 = now;
  endtask

  task automatic begin_segment();
    real source;
    if (clamped > 0) begin
      connection = CLAMP;
      source = pump_high_v / CLAMP_OHM;
    end else if (clamped < 0) begin
      connection = CLAMP;
      source = pump_low_v / CLAMP_OHM;
    end else if (hold) begin
      connection = HOLD;
      source = hold_v / hold_r_ohm;
    end else begin
      connection = OPEN;
      source = icp;
    end
    u = source;
    for (int k = 0; k < 3; k++) begin
      mode0[k] = 0.0;
      for (int i = 0; i < 3; i++) mode0[k] += project[connection][k][i] * x0[i];
      forced[k] = feed[connection][k] * u;
    end
    segment_start = t0;
    rate_0 = rate[connection][0];
    rate_1 = rate[connection][1];
    rate_2 = rate[connection][2];
    start_0 = shape[connection][2][0] * mode0[0];
    start_1 = shape[connection][2][1] * mode0[1];
    start_2 = shape[connection][2][2] * mode0[2];
    drive_0 = shape[connection][2][0] * forced[0];
    drive_1 = shape[connection][2][1] * forced[1];
    drive_2 = shape[connection][2][2] * forced[2];
    segment <= segment + 1;
    disable compliance;
  endtask

  always @(icp or hold) begin
    advance();
    clamped = 0;
    begin_segment();
  end

  // The pump leaves compliance at pump_high_v and pump_low_v: from the crossing on, vcp is held there by a
  // switch until the pump input changes. The crossing is found exactly, one window ahead.
  function automatic int outside(input real t);
    real vcp;
    vcp = vcp_at(t);
    if (u > 0.0 && vcp > pump_high_v) return 1;
    if (u < 0.0 && vcp < pump_low_v) return -1;
    return 0;
  endfunction

  always begin : compliance
    real now, low, high, middle;
    int side;
    wait (segment > 0);
    if (connection != OPEN || u == 0.0)
      @(segment);
    else begin
      now = $realtime;
      side = outside(now + LOOKAHEAD_S);
      if (side == 0)
        #(LOOKAHEAD_S);
      else begin
        low = now;
        high = now + LOOKAHEAD_S;
        for (int i = 0; i < 60 && high - low > 1e-16; i++) begin
          middle = 0.5 * (low + high);
          if (outside(middle) != 0) high = middle; else low = middle;
        end
        #(high - now);
        advance();
        clamped = side;
        begin_segment();
      end
    end
  end

  task automatic preset(input real volts);
    advance();
    for (int i = 0; i < 3; i++) x0[i] = volts;
    clamped = 0;
    begin_segment();
  endtask

endmodule
