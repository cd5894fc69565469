`timescale 1ns / 1ps

module analog_side #(
  // slowest wake of the core from power-down, at the slow-cold crossing
  parameter real WORST_WAKE_NS = 10090.0,
  // five time constants of the 20 kohm, 5.7 pF bias feed (570 ns), rounded up
  parameter real PATH_SETTLE_NS = 600.0
) (
  input  logic core_en,
  input  logic byp_on,
  output logic drain_settled,
  output logic path_settled
);

  settle_after #(.DELAY_NS(WORST_WAKE_NS)) drain (.enable(core_en), .settled(drain_settled));
  settle_after #(.DELAY_NS(PATH_SETTLE_NS)) path (.enable(byp_on), .settled(path_settled));

endmodule

// settled rises DELAY_NS after enable rises, if enable is still high then,
// and falls with enable
module settle_after #(
  parameter real DELAY_NS = 0.0
) (
  input  logic enable,
  output logic settled
);

  initial settled = 1'b0;

  always @(negedge enable) begin
    disable waiting;
    settled = 1'b0;
  end

  always @(posedge enable) begin : waiting
    #(DELAY_NS) settled = (enable === 1'b1);
  end

endmodule
