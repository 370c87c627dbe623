// ------------------------------------------------------------------
// thrum_seq_cosim.sv
// Sequencer on one input and one output bus
// ------------------------------------------------------------------

`timescale 1ns / 1ps

// d_cosim maps the first bit of each XSPICE port list to the most
// significant bit of the bus
module thrum_seq_cosim (
  input  wire [2:0] inputs,
  output wire [2:0] outputs
);

  thrum_seq sequencer (
    .clk    (inputs[2]),
    .rst_n  (inputs[1]),
    .enable (inputs[0]),
    .en     (outputs[2]),
    .run    (outputs[1]),
    .ready  (outputs[0])
  );

endmodule
