// ------------------------------------------------------------------
// thrum_seq.sv
// Start-up sequencer of the track-and-hold
// ------------------------------------------------------------------

`timescale 1ns / 1ps

module thrum_seq #(
  parameter int RUN_DELAY   = 4,
  parameter int READY_DELAY = 12
) (
  input  logic clk,
  input  logic rst_n,
  input  logic enable,
  output logic en,
  output logic run,
  output logic ready
);

  localparam int READY_COUNT = RUN_DELAY + READY_DELAY;
  localparam int WIDTH       = $clog2(READY_COUNT + 1);

  logic             clear_n;
  logic             enable_meta;
  logic [WIDTH-1:0] count;

  // enable low clears every register at once, without the clock, and its
  // rising edge is released through the two synchroniser flops
  assign clear_n = rst_n & enable;

  // synchroniser
  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      enable_meta <= 1'b0;
      en          <= 1'b0;
    end else begin
      enable_meta <= 1'b1;
      en          <= enable_meta;
    end
  end

  // cycles since en, held at the ready count
  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n)
      count <= '0;
    else if (en && count != WIDTH'(READY_COUNT))
      count <= count + 1'b1;
  end

  // run and ready
  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      run   <= 1'b0;
      ready <= 1'b0;
    end else begin
      run   <= en && count >= WIDTH'(RUN_DELAY - 1);
      ready <= en && count >= WIDTH'(READY_COUNT - 1);
    end
  end

endmodule
