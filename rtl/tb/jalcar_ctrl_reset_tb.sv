`timescale 1ns / 1ps

module jalcar_ctrl_reset_tb;

  localparam realtime PERIOD     = 200ns;
  localparam realtime TIME_LIMIT = 100us;

  // every input starts unknown
  logic       clk;
  logic       pwr_ok;
  logic       dec;
  logic       row_rst;
  logic       row_sample;
  logic [4:0] trim;
  logic       rst;
  logic       sample;
  logic       cmp_clk;
  logic       cal_done;
  logic       cal_error;
  logic       bias_fast;

  jalcar_ctrl control (
    .clk        (clk),
    .pwr_ok     (pwr_ok),
    .dec        (dec),
    .row_rst    (row_rst),
    .row_sample (row_sample),
    .trim       (trim),
    .rst        (rst),
    .sample     (sample),
    .cmp_clk    (cmp_clk),
    .cal_done   (cal_done),
    .cal_error  (cal_error),
    .bias_fast  (bias_fast)
  );

  int unknown_outputs = 0;

  task automatic count_unknown();
    logic [10:0] outputs;

    outputs = {bias_fast, cal_error, cal_done, cmp_clk, sample, rst, trim};
    foreach (outputs[index])
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) unknown_outputs++;
  endtask

  // dec alternates on every falling edge, so the search sees both decisions
  initial begin
    #(PERIOD);
    clk = 1'b0;
    forever #(PERIOD / 2) clk = !clk;
  end

  always @(negedge clk) dec = (dec === 1'b1) ? 1'b0 : 1'b1;

  initial begin
    #(PERIOD + 30ns);
    row_rst = 1'b1;
    row_sample = 1'b1;
    repeat (3) @(negedge clk);

    // pwr_ok falls from unknown
    #30 pwr_ok = 1'b0;
    #1 count_unknown();
    repeat (3) begin
      @(negedge clk) #30;
      count_unknown();
    end

    // pwr_ok rises, then fifty clocks through the search and readout
    pwr_ok = 1'b1;
    #1 count_unknown();
    repeat (50) begin
      @(negedge clk) #30;
      count_unknown();
      row_rst = !row_rst;
      #50 row_sample = !row_sample;
      #1 count_unknown();
    end

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  // The summary is left out on purpose, so the runner cannot read a figure
  // from a bench that stopped here.
  initial begin
    #(TIME_LIMIT);
    $display("FAIL: time limit of %0.0f ns reached", TIME_LIMIT);
    $finish;
  end

endmodule
