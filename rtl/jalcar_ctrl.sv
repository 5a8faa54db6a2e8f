module jalcar_ctrl (
  input  logic       clk,
  input  logic       pwr_ok,
  input  logic       dec,
  input  logic       row_rst,
  input  logic       row_sample,
  output logic [4:0] trim,
  output logic       rst,
  output logic       sample,
  output logic       cmp_clk,
  output logic       cal_done,
  output logic       cal_error,
  output logic       bias_fast
);

  // The DAC's filtered gate bias charges through its bypass while bias_fast
  // is high. The bypass opens BYPASS_CLOCKS into the bias wait, and the rest
  // of the wait lets the output settle from the step that opening leaves,
  // so the search nulls that step.
  localparam int WAIT_CLOCKS   = 14;
  localparam int BYPASS_CLOCKS = 10;
  localparam int TRIAL_CLOCKS  = 3;
  localparam logic [4:0] WAIT_LAST    = 5'(WAIT_CLOCKS - 1);
  localparam logic [4:0] BYPASS_END   = 5'(BYPASS_CLOCKS);
  localparam logic [4:0] COMPARE_STEP = 5'(TRIAL_CLOCKS - 1);
  localparam logic [4:0] TRIM_START   = 5'b10000;

  typedef enum logic [1:0] {
    WAIT  = 2'd0,
    TRIAL = 2'd1,
    DONE  = 2'd2
  } state_t;

  logic [1:0] reset_sync;
  logic       ready;

  state_t     state, state_next;
  logic [4:0] count, count_next;
  logic [4:0] trial_bit, trial_bit_next;
  logic [4:0] trim_next;
  logic       compare;
  logic       compare_late;

  // reset synchroniser
  // The other flops are also cleared by pwr_ok directly but hold until ready
  // is high. Their D input then equals the reset value when pwr_ok is
  // released, and its asynchronous release cannot upset them.
  always_ff @(posedge clk or negedge pwr_ok) begin
    if (!pwr_ok) reset_sync <= 2'b00;
    else         reset_sync <= {reset_sync[0], 1'b1};
  end

  assign ready = reset_sync[1];

  // sequence
  always_comb begin
    state_next     = state;
    count_next     = count + 5'd1;
    trial_bit_next = trial_bit;
    trim_next      = trim;

    case (state)
      WAIT: begin
        if (count == WAIT_LAST) begin
          state_next = TRIAL;
          count_next = 5'd0;
        end
      end

      TRIAL: begin
        if (count == COMPARE_STEP) begin
          count_next     = 5'd0;
          trial_bit_next = trial_bit >> 1;
          // dec high means the held level is above ref_hold, so drop the bit
          trim_next      = (dec ? trim & ~trial_bit : trim) | trial_bit_next;
          if (trial_bit == 5'b00001) state_next = DONE;
        end
      end

      default: begin
        count_next = count;
      end
    endcase
  end

  always_ff @(posedge clk or negedge pwr_ok) begin
    if (!pwr_ok) begin
      state     <= WAIT;
      count     <= 5'd0;
      trial_bit <= TRIM_START;
      trim      <= TRIM_START;
      compare   <= 1'b0;
      cal_done  <= 1'b0;
      cal_error <= 1'b0;
      bias_fast <= 1'b1;
    end else if (ready) begin
      state     <= state_next;
      count     <= count_next;
      trial_bit <= trial_bit_next;
      trim      <= trim_next;
      compare   <= state_next == TRIAL && count_next == COMPARE_STEP;
      cal_done  <= state_next == DONE;
      cal_error <= state_next == DONE && (trim_next == 5'd0 || trim_next == 5'd31);
      bias_fast <= state_next == WAIT && count_next < BYPASS_END;
    end
  end

  // comparator clock
  // cmp_clk is the AND of two flops that never switch on the same edge. It
  // rises on the falling edge inside the compare step and falls clock-to-q
  // after the rising edge that samples dec, which gives dec hold margin.
  always_ff @(negedge clk or negedge pwr_ok) begin
    if (!pwr_ok) compare_late <= 1'b0;
    else         compare_late <= compare;
  end

  assign cmp_clk = compare & compare_late;

  // row controls
  // The switch stays closed through the whole search, so the trim word only
  // changes in reset and no decision sees the noise that a release freezes.
  // Written as OR terms so that handing over to the row controls at cal_done
  // cannot glitch rst or sample while the row holds them high.
  assign rst    = !cal_done | row_rst;
  assign sample = !compare & (!cal_done | row_sample);

endmodule
