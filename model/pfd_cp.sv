`timescale 1s/1fs
module pfd_cp (
  input  logic       ref_clk,
  input  logic       fb_clk,
  input  logic       hold,
  input  logic       ready,
  input  logic [1:0] icp,
  output real        i_pump,
  output real        phase_error_s
);
  real icp_a, mismatch, reset_delay_s;
  real t_ref, t_fb;
  logic up, down;

  initial begin
    icp_a = model_params::value("icp_a");
    mismatch = model_params::value("icp_mismatch");
    reset_delay_s = model_params::value("reset_delay_s");
    up = 1'b0;
    down = 1'b0;
    i_pump = 0.0;
    phase_error_s = 0.0;
  end

  // tri-state detector
  always @(posedge ref_clk)
    if (!up) begin
      t_ref = $realtime;
      up = 1'b1;
    end

  always @(posedge fb_clk)
    if (!down) begin
      t_fb = $realtime;
      down = 1'b1;
    end

  always @(posedge (up && down)) begin
    phase_error_s = t_fb - t_ref;
    #(reset_delay_s);
    up = 1'b0;
    down = 1'b0;
  end

  // pump: code 0..3 gives 1/2, 1, 3/2 and 2 times the default current
  always @(up or down or hold or ready or icp) begin
    real scale;
    if (hold !== 1'b0 || ready !== 1'b1 || $isunknown(icp))
      i_pump = 0.0;
    else begin
      scale = (icp + 1) / 2.0;
      i_pump = scale * icp_a * ((up ? 1.0 + mismatch / 2.0 : 0.0) - (down ? 1.0 - mismatch / 2.0 : 0.0));
    end
  end

endmodule
