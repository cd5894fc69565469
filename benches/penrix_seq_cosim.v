`timescale 1ns / 1ps

// d_cosim sees one input vector and one output vector, most significant bit first
module penrix_seq_cosim (
  input  wire [8:0] inputs,
  output wire [2:0] outputs
);

  penrix_seq sequencer (
    .clk(inputs[8]),
    .rst_n(inputs[7]),
    .byp_req(inputs[6]),
    .clk_mhz(inputs[5:0]),
    .byp_on(outputs[2]),
    .core_en(outputs[1]),
    .ready(outputs[0])
  );

endmodule
