`timescale 1s/1fs
module ldo (
  input  logic en,
  output real  vreg,
  output logic ready
);
  real vreg_v, start_s;

  initial begin
    vreg_v = model_params::value("vreg_v");
    start_s = model_params::value("ldo_start_s");
    vreg = 0.0;
    ready = 1'b0;
  end

  // VREG steps to its regulated level once the start-up time has passed
  always begin : start
    wait (en === 1'b1);
    #(start_s);
    vreg = vreg_v;
    ready = 1'b1;
    wait (en !== 1'b1);
  end

  always @(negedge en) begin
    disable start;
    vreg = 0.0;
    ready = 1'b0;
  end

  task automatic preset_on();
    disable start;
    vreg = vreg_v;
    ready = 1'b1;
  endtask

endmodule
