`timescale 1ns / 1ps

module jalcar_ctrl_tb;

  localparam realtime PERIOD     = 200ns;
  localparam realtime DONE_LIMIT = 10us;
  localparam realtime TIME_LIMIT = 5ms;

  // search schedule in rising clock edges after pwr_ok rises
  // The reset synchroniser takes two clocks before the fourteen of the bias wait,
  // and the bypass of the DAC's bias filter opens ten clocks into the wait.
  localparam int BYPASS_OPEN  = 12;
  localparam int FIRST_TRIAL  = 16;
  localparam int TRIAL_CLOCKS = 3;
  localparam int TRIALS       = 5;
  localparam int DONE_CLOCK   = FIRST_TRIAL + TRIALS * TRIAL_CLOCKS;

  localparam real NOMINAL_STEP_MV = 2.4;
  localparam real WORST_STEP_MV   = 2.9;

  logic       clk = 1'b0;
  logic       pwr_ok;
  logic       dec;
  logic       row_rst = 1'b1;
  logic       row_sample = 1'b1;
  logic [4:0] trim;
  logic       rst;
  logic       sample;
  logic       cmp_clk;
  logic       cal_done;
  logic       cal_error;
  logic       bias_fast;

  real offset_mv = 0.0;
  real step_mv = NOMINAL_STEP_MV;
  real comparator_offset_mv = 0.0;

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

  analog_model analog (
    .trim                 (trim),
    .cmp_clk              (cmp_clk),
    .offset_mv            (offset_mv),
    .step_mv              (step_mv),
    .comparator_offset_mv (comparator_offset_mv),
    .dec                  (dec)
  );

  always #(PERIOD / 2) clk = !clk;

  // results
  int   failures = 0;
  int   cases = 0;
  int   search = 0;
  int   expected = 16;
  logic expected_error = 1'b0;
  bit   covered [32];

  task automatic fail(input string message);
    failures++;
    $display("FAIL: search %0d, %s at %0.1f ns", search, message, $realtime);
  endtask

  // expected code
  // A correct search ends on the highest code whose comparison is low, or
  // on 0 when every comparison is high. The sum is written as in the model,
  // so both round alike.
  function automatic int expected_code(input real offset, input real step, input real comparator_offset);
    expected_code = 0;
    for (int code = 1; code < 32; code++)
      if (offset + (code - 16) * step + comparator_offset <= 0.0) expected_code = code;
  endfunction

  // column offset that puts the comparison at code half a step below zero
  function automatic real offset_for(input int code, input real step, input real comparator_offset);
    return -(code - 16) * step - comparator_offset - step / 2;
  endfunction

  // clock edges
  int      clocks = 0;
  realtime clock_rise = -1;
  realtime clock_fall = -1;
  logic    rst_at_edge;
  logic    done_at_edge;

  // These read rst and cal_done before the edge's own updates land.
  always @(posedge clk) begin
    clock_rise = $realtime;
    rst_at_edge = rst;
    done_at_edge = cal_done;
    if (pwr_ok === 1'b1) clocks++;
  end

  always @(negedge clk) clock_fall = $realtime;

  // trial table, checked in each half clock
  function automatic bit compare_clock(input int clock);
    return clock >= FIRST_TRIAL && clock < DONE_CLOCK
           && (clock - FIRST_TRIAL) % TRIAL_CLOCKS == TRIAL_CLOCKS - 1;
  endfunction

  task automatic check_reset(input string when);
    if (trim !== 5'd16 || rst !== 1'b1 || sample !== 1'b1 || cmp_clk !== 1'b0
        || cal_done !== 1'b0 || cal_error !== 1'b0 || bias_fast !== 1'b1)
      fail($sformatf("outputs not at reset %s (trim %b, rst %b, sample %b, cmp_clk %b, cal_done %b, cal_error %b, bias_fast %b)",
                     when, trim, rst, sample, cmp_clk, cal_done, cal_error, bias_fast));
  endtask

  task automatic check_half(input bit second_half);
    string half;

    half = second_half ? "second" : "first";
    if (pwr_ok !== 1'b1) begin
      check_reset("with pwr_ok low");
    end else if (clocks < DONE_CLOCK) begin
      if (rst !== 1'b1)
        fail($sformatf("rst %b in clock %0d of the search", rst, clocks));
      if (sample !== !compare_clock(clocks))
        fail($sformatf("sample %b in the %s half of clock %0d", sample, half, clocks));
      if (cmp_clk !== (compare_clock(clocks) && second_half))
        fail($sformatf("cmp_clk %b in the %s half of clock %0d", cmp_clk, half, clocks));
      if (cal_done !== 1'b0 || cal_error !== 1'b0)
        fail($sformatf("cal_done %b, cal_error %b in clock %0d of the search", cal_done, cal_error, clocks));
      if (bias_fast !== (clocks < BYPASS_OPEN))
        fail($sformatf("bias_fast %b in the %s half of clock %0d", bias_fast, half, clocks));
    end else begin
      if (cal_done !== 1'b1)
        fail($sformatf("cal_done %b in clock %0d", cal_done, clocks));
      if (rst !== row_rst || sample !== row_sample)
        fail($sformatf("rst %b, sample %b with row_rst %b, row_sample %b in readout", rst, sample, row_rst, row_sample));
      if (cmp_clk !== 1'b0)
        fail("cmp_clk high in readout");
      if (bias_fast !== 1'b0)
        fail("bias_fast high in readout");
    end
  endtask

  always begin
    @(posedge clk);
    #(PERIOD / 4) check_half(1'b0);
    @(negedge clk);
    #(PERIOD / 4) check_half(1'b1);
  end

  // rst and sample at every change
  // The row holds row_rst and row_sample high across cal_done, so rst must
  // not move at the hand-over and sample only returns high.
  realtime row_time = -1;
  realtime rst_changed = -1;
  realtime sample_changed = -1;

  always @(rst) begin
    if (pwr_ok === 1'b1) begin
      if ($realtime == rst_changed)
        fail("rst glitched");
      else if (!(cal_done === 1'b1 && $realtime == row_time))
        fail($sformatf("rst went to %b with no row_rst change", rst));
    end
    rst_changed = $realtime;
  end

  always @(sample) begin
    if (pwr_ok === 1'b1) begin
      if ($realtime == sample_changed)
        fail("sample glitched");
      else if (!(cal_done === 1'b1 && $realtime == row_time)
               && !($realtime == clock_rise && done_at_edge === 1'b0))
        fail($sformatf("sample went to %b with no search edge or row_sample change", sample));
    end
    sample_changed = $realtime;
  end

  // trim word
  realtime trim_changed = 0;

  always @(trim) begin
    if (pwr_ok === 1'b1) begin
      if ($realtime != clock_rise)
        fail($sformatf("trim went to %b between clock edges", trim));
      else if (rst_at_edge !== 1'b1)
        fail($sformatf("trim went to %b with rst low", trim));
      else if (done_at_edge !== 1'b0)
        fail($sformatf("trim went to %b after cal_done", trim));
    end
    trim_changed = $realtime;
  end

  // comparator clocks
  int comparator_clocks = 0;

  always @(posedge cmp_clk) begin
    logic [4:0] trial_bit;
    logic [4:0] low_bits;

    comparator_clocks++;
    if (rst !== 1'b1)
      fail("comparator clock with rst low");
    if ($realtime != clock_fall)
      fail("cmp_clk rose away from a falling clock edge");
    if ($realtime - trim_changed < 2 * PERIOD)
      fail($sformatf("trim settled for %0.1f ns before the comparison", $realtime - trim_changed));

    if (comparator_clocks > TRIALS) begin
      fail($sformatf("comparator clock %0d in one search", comparator_clocks));
    end else begin
      trial_bit = 5'b10000 >> (comparator_clocks - 1);
      low_bits = 5'b11111 >> (comparator_clocks - 1);
      if ((trim & low_bits) !== trial_bit)
        fail($sformatf("trial %0d compares code %b", comparator_clocks, trim));
    end
  end

  always @(negedge cmp_clk)
    if (pwr_ok === 1'b1 && $realtime != clock_rise)
      fail("cmp_clk fell away from a rising clock edge");

  // cal_done
  int      done_clocks = 0;
  realtime done_time = 0;
  realtime power_up_time = 0;

  always @(posedge cal_done) begin
    done_clocks = clocks;
    done_time = $realtime;
  end

  // stimulus
  task automatic set_row(input logic reset_level, input logic sample_level);
    row_time = $realtime;
    row_rst = reset_level;
    row_sample = sample_level;
    #1;
    if (cal_done === 1'b1 && (rst !== row_rst || sample !== row_sample))
      fail($sformatf("rst %b, sample %b 1 ns after row_rst %b, row_sample %b", rst, sample, row_rst, row_sample));
  endtask

  task automatic set_analog(input real offset, input real step, input real comparator_offset);
    offset_mv = offset;
    step_mv = step;
    comparator_offset_mv = comparator_offset;
    expected = expected_code(offset, step, comparator_offset);
    expected_error = expected == 0 || expected == 31;
  endtask

  task automatic power_up();
    search++;
    clocks = 0;
    comparator_clocks = 0;
    power_up_time = $realtime;
    pwr_ok = 1'b1;
  endtask

  task automatic power_down();
    pwr_ok = 1'b0;
    #1 check_reset("1 ns after pwr_ok fell");
  endtask

  task automatic finish_search();
    for (int clock = 0; clock < DONE_CLOCK + 10 && cal_done !== 1'b1; clock++) @(negedge clk);

    if (cal_done !== 1'b1) begin
      fail("no cal_done");
    end else begin
      if (done_clocks != DONE_CLOCK)
        fail($sformatf("cal_done %0d clocks after pwr_ok, not %0d", done_clocks, DONE_CLOCK));
      if (done_time - power_up_time > DONE_LIMIT)
        fail($sformatf("cal_done %0.1f ns after pwr_ok", done_time - power_up_time));
      if (comparator_clocks != TRIALS)
        fail($sformatf("%0d comparator clocks in the search", comparator_clocks));
      if (trim !== expected)
        fail($sformatf("offset %0.3f mV, step %0.3f mV, comparator %0.3f mV ended on code %0d, not %0d",
                       offset_mv, step_mv, comparator_offset_mv, trim, expected));
      if (cal_error !== expected_error)
        fail($sformatf("cal_error %b on code %0d", cal_error, trim));
      if (trim === expected) covered[expected] = 1'b1;
      cases++;
    end
  endtask

  // row controls during the search, which the logic must ignore
  task automatic search_rows();
    while (clocks < 3) @(posedge clk);
    #(PERIOD / 4) set_row(1'b0, 1'b0);
    while (clocks < FIRST_TRIAL + 1) @(posedge clk);
    #(PERIOD / 4) set_row(1'b0, 1'b1);
    while (clocks < FIRST_TRIAL + 2) @(posedge clk);
    #(PERIOD * 3 / 5) set_row(1'b1, 1'b0);
    while (clocks < FIRST_TRIAL + 3) @(posedge clk);
    set_row(1'b0, 1'b0);
    while (clocks < DONE_CLOCK - 2) @(posedge clk);
    #(PERIOD / 4) set_row(1'b1, 1'b1);
  endtask

  task automatic readout();
    @(negedge clk) #37 set_row(1'b0, 1'b1);
    #(PERIOD) set_row(1'b0, 1'b0);
    @(posedge clk) set_row(1'b1, 1'b0);
    @(negedge clk) set_row(1'b1, 1'b1);
    #53 set_row(1'b0, 1'b0);
    #(PERIOD) set_row(1'b1, 1'b1);
    repeat (2) @(negedge clk);
  endtask

  task automatic calibrate(input real offset, input real step, input real comparator_offset);
    set_analog(offset, step, comparator_offset);
    @(negedge clk) #30;
    power_up();
    search_rows();
    finish_search();
    readout();
    @(negedge clk) #30;
    power_down();
    repeat (3) @(negedge clk);
  endtask

  // pwr_ok dip 130 ns into a chosen clock
  // A dip in readout comes with both row controls low, so rst and sample
  // must return high with the reset.
  task automatic interrupt(input real offset, input int drop_clock);
    set_analog(offset, NOMINAL_STEP_MV, 0.6);
    @(negedge clk) #30;
    power_up();
    while (clocks < drop_clock) @(posedge clk);
    #(PERIOD / 4);
    if (drop_clock >= DONE_CLOCK) set_row(1'b0, 1'b0);
    #(PERIOD * 2 / 5);
    power_down();
    repeat (3) @(negedge clk);
    set_row(1'b1, 1'b1);
  endtask

  int seed = 7;

  initial begin
    #10 power_down();
    repeat (3) @(negedge clk);

    // every code at the nominal and the worst step
    for (int code = 0; code < 32; code++)
      calibrate(offset_for(code, NOMINAL_STEP_MV, 0.6), NOMINAL_STEP_MV, 0.6);
    for (int code = 0; code < 32; code++)
      calibrate(offset_for(code, WORST_STEP_MV, -1.8), WORST_STEP_MV, -1.8);

    // beyond the trim range
    calibrate(60.0, NOMINAL_STEP_MV, 0.6);
    calibrate(-60.0, NOMINAL_STEP_MV, 0.6);
    calibrate(75.0, WORST_STEP_MV, -1.8);
    calibrate(-75.0, WORST_STEP_MV, -1.8);

    // random columns
    repeat (16)
      calibrate($dist_uniform(seed, -50000, 50000) / 1000.0,
                $dist_uniform(seed, 2000, 2900) / 1000.0,
                $dist_uniform(seed, -3000, 3000) / 1000.0);

    // dips in the bias wait with the bypass closed and open, mid-trial, with cmp_clk high and in readout
    interrupt(20.0, 5);
    calibrate(-10.0, NOMINAL_STEP_MV, 0.6);
    interrupt(-15.0, BYPASS_OPEN + 2);
    calibrate(8.0, NOMINAL_STEP_MV, 0.6);
    interrupt(20.0, FIRST_TRIAL + 2 * TRIAL_CLOCKS + 1);
    calibrate(-25.0, NOMINAL_STEP_MV, 0.6);
    interrupt(-20.0, FIRST_TRIAL + 3 * TRIAL_CLOCKS + 2);
    calibrate(12.0, NOMINAL_STEP_MV, 0.6);
    interrupt(5.0, DONE_CLOCK + 5);
    calibrate(-3.0, NOMINAL_STEP_MV, 0.6);

    for (int code = 0; code < 32; code++)
      if (!covered[code]) fail($sformatf("no search ended on code %0d", code));

    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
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
