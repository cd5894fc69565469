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

  initial begin
    drain_settled = 1'b0;
    path_settled = 1'b0;
  end

  // core drain
  always @(negedge core_en) begin
    disable drain_wake;
    drain_settled = 1'b0;
  end

  always @(posedge core_en) begin : drain_wake
    #(WORST_WAKE_NS) drain_settled = (core_en === 1'b1);
  end

  // bypass path
  always @(negedge byp_on) begin
    disable path_wake;
    path_settled = 1'b0;
  end

  always @(posedge byp_on) begin : path_wake
    #(PATH_SETTLE_NS) path_settled = (byp_on === 1'b1);
  end

endmodule
