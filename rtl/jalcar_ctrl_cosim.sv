// The vlnggen shim does not keep the port order, so the logic is seen
// through exactly one input vector and one output vector.
module jalcar_ctrl_cosim (
  input  logic [4:0] inputs,
  output logic [10:0] outputs
);

  // The shim reports nothing before its first input event and XSPICE starts
  // every output at zero. The bits that reset high (bias_fast, sample, rst, trim[4])
  // are therefore sent inverted and inverted back on the d_cosim instance,
  // so the operating point already shows the reset state.
  localparam logic [10:0] RESET_HIGH = 11'b100_0111_0000;

  logic [4:0] trim;
  logic       rst;
  logic       sample;
  logic       cmp_clk;
  logic       cal_done;
  logic       cal_error;
  logic       bias_fast;

  jalcar_ctrl control (
    .clk        (inputs[0]),
    .pwr_ok     (inputs[1]),
    .dec        (inputs[2]),
    .row_rst    (inputs[3]),
    .row_sample (inputs[4]),
    .trim       (trim),
    .rst        (rst),
    .sample     (sample),
    .cmp_clk    (cmp_clk),
    .cal_done   (cal_done),
    .cal_error  (cal_error),
    .bias_fast  (bias_fast)
  );

  assign outputs = {bias_fast, cal_error, cal_done, cmp_clk, sample, rst, trim} ^ RESET_HIGH;

endmodule
