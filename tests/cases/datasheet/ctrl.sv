module ctrl (
  input  logic       clk, rst_n,
  input  logic [2:0] addr,
  output logic [7:0] data  // registered
);
  localparam logic [1:0] RESET = 2'd0, RUN = 2'd1, STOP = 2'd3;
  localparam int WAIT = 32;
  localparam int WINDOW = 256;
  localparam int STEP = WAIT + WINDOW;
  localparam logic [5:0] RESET_CTRL = 6'b101101;
  localparam int TWICE = 2 * (STEP - WAIT);
endmodule
