`timescale 1ns / 1ps

module penrix_seq #(
  parameter int SETTLE_US = 16,
  parameter int BYPASS_US = 1,
  parameter int BREAK_CYCLES = 4
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       byp_req,
  input  logic [5:0] clk_mhz,
  output logic       byp_on,
  output logic       core_en,
  output logic       ready
);

  localparam int US_BITS = $clog2((SETTLE_US > BYPASS_US ? SETTLE_US : BYPASS_US) + 1);
  localparam int CYCLE_BITS = $clog2(BREAK_CYCLES + 1);

  typedef enum logic [2:0] {
    AMP_SETTLE,
    AMP_READY,
    ENTRY_BREAK,
    BYP_SETTLE,
    BYP_READY,
    RETURN_BREAK
  } state_t;

  state_t state, state_next;

  // reset: asserted at once, released on a clock edge
  logic reset_meta, reset_sync_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reset_meta <= 1'b0;
      reset_sync_n <= 1'b0;
    end else begin
      reset_meta <= 1'b1;
      reset_sync_n <= reset_meta;
    end
  end

  // request synchroniser
  logic req_meta, req;

  always_ff @(posedge clk or negedge reset_sync_n) begin
    if (!reset_sync_n) begin
      req_meta <= 1'b0;
      req <= 1'b0;
    end else begin
      req_meta <= byp_req;
      req <= req_meta;
    end
  end

  // microsecond tick from the clock frequency in MHz; a setting under 20 MHz
  // counts as 63 so that an unset input gives the longest wait, never a short one
  logic [5:0] cycles_per_us;
  logic [5:0] prescale;
  logic       tick;
  logic       restart;

  assign cycles_per_us = (clk_mhz < 6'd20) ? 6'd63 : clk_mhz;
  assign tick = (prescale == cycles_per_us - 6'd1);

  always_ff @(posedge clk or negedge reset_sync_n) begin
    if (!reset_sync_n)
      prescale <= '0;
    else if (restart || tick)
      prescale <= '0;
    else
      prescale <= prescale + 6'd1;
  end

  // wait counters: microseconds for the settle times, cycles for the breaks.
  // each saturates, and is as wide as its longest wait
  logic [US_BITS-1:0] microseconds;
  logic [CYCLE_BITS-1:0] cycles;

  always_ff @(posedge clk or negedge reset_sync_n) begin
    if (!reset_sync_n) begin
      microseconds <= '0;
      cycles <= '0;
    end else if (restart) begin
      microseconds <= '0;
      cycles <= '0;
    end else begin
      if (tick && microseconds != '1)
        microseconds <= microseconds + 1'b1;
      if (cycles != '1)
        cycles <= cycles + 1'b1;
    end
  end

  // sequence
  always_comb begin
    state_next = state;
    case (state)
      AMP_SETTLE:
        if (req)
          state_next = ENTRY_BREAK;
        else if (microseconds == US_BITS'(SETTLE_US))
          state_next = AMP_READY;
      AMP_READY:
        if (req)
          state_next = ENTRY_BREAK;
      ENTRY_BREAK:
        if (cycles == CYCLE_BITS'(BREAK_CYCLES - 1))
          state_next = BYP_SETTLE;
      BYP_SETTLE:
        if (!req)
          state_next = RETURN_BREAK;
        else if (microseconds == US_BITS'(BYPASS_US))
          state_next = BYP_READY;
      BYP_READY:
        if (!req)
          state_next = RETURN_BREAK;
      RETURN_BREAK:
        if (cycles == CYCLE_BITS'(BREAK_CYCLES - 1))
          state_next = AMP_SETTLE;
      default:
        state_next = AMP_SETTLE;
    endcase
  end

  assign restart = (state_next != state);

  // registered outputs, so that no decode glitch reaches the analog side
  always_ff @(posedge clk or negedge reset_sync_n) begin
    if (!reset_sync_n) begin
      state <= AMP_SETTLE;
      core_en <= 1'b1;
      byp_on <= 1'b0;
      ready <= 1'b0;
    end else begin
      state <= state_next;
      core_en <= (state_next == AMP_SETTLE) || (state_next == AMP_READY);
      byp_on <= (state_next == BYP_SETTLE) || (state_next == BYP_READY);
      ready <= (state_next == AMP_READY) || (state_next == BYP_READY);
    end
  end

endmodule
