`timescale 1ns / 1ps

module analog_model (
  input  logic [4:0] trim,
  input  logic       cmp_clk,
  input  real        offset_mv,
  input  real        step_mv,
  input  real        comparator_offset_mv,
  output logic       dec
);

  localparam realtime DECISION_DELAY = 20ns;

  // held level minus ref_hold, as the comparator sees it
  // offset_mv is that difference at code 16. A higher code raises the held
  // level, which is the direction in which the RTL's search converges.
  function automatic real difference_mv(input int code);
    return offset_mv + (code - 16) * step_mv + comparator_offset_mv;
  endfunction

  // strongarm and latch
  // dec is unknown until it is valid, so a decision taken too early shows up
  // as an unknown trim bit.
  initial dec = 1'bx;

  always @(posedge cmp_clk) begin
    logic decision;

    decision = difference_mv(trim) > 0.0;
    dec = 1'bx;
    #(DECISION_DELAY) dec = decision;
  end

endmodule
