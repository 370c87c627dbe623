// ------------------------------------------------------------------
// thrum_seq_reset_tb.sv
// Unknown sequencer outputs after power-up and reset
// ------------------------------------------------------------------

`timescale 1ns / 1ps

module thrum_seq_reset_tb;

  localparam realtime PERIOD = 100.0;
  localparam int      CASES  = 4;
  localparam int      SHOWN  = 8;

  // enable while rst_n is low, and after its release
  localparam logic [CASES-1:0] DURING = 4'bzx10;
  localparam logic [CASES-1:0] AFTER  = 4'b0110;

  logic             clk;
  logic             rst_n;
  logic [CASES-1:0] enable;
  logic [CASES-1:0] en;
  logic [CASES-1:0] run;
  logic [CASES-1:0] ready;

  int checks  = 0;
  int unknown = 0;

  for (genvar i = 0; i < CASES; i++) begin : cases
    thrum_seq dut (
      .clk    (clk),
      .rst_n  (rst_n),
      .enable (enable[i]),
      .en     (en[i]),
      .run    (run[i]),
      .ready  (ready[i])
    );
  end

  task automatic count_unknown(input string when);
    logic [3*CASES-1:0] outputs;
    outputs = {en, run, ready};
    checks  = checks + 1;
    foreach (outputs[bit_index])
      if ($isunknown(outputs[bit_index])) begin
        unknown = unknown + 1;
        if (unknown <= SHOWN)
          $display("unknown at %0.1f ns %s: en %b run %b ready %b (enable %b)",
                   $realtime, when, en, run, ready, enable);
      end
  endtask

  task automatic clock(input int cycles, input string when);
    repeat (cycles) begin
      #(PERIOD / 2) clk = 1'b1;
      #(PERIOD / 2) clk = 1'b0;
      count_unknown(when);
    end
  endtask

  initial begin
    // power-up: clock, reset, enable and every register unknown
    #(2 * PERIOD);
    if ({en, run, ready} !== {3 * CASES{1'bx}}) begin
      $display("error: outputs known before reset, so the test shows nothing");
      $finish;
    end

    // reset with the clock stopped, then running
    clk = 1'b0;
    #(PERIOD / 4) rst_n = 1'b0;
    enable = DURING;
    #1 count_unknown("in reset without a clock edge");
    clock(4, "in reset");
    #(PERIOD / 4) enable = AFTER;
    #1 count_unknown("in reset, enable settled");

    // release away from the clock edges
    #(PERIOD / 4) rst_n = 1'b1;
    #1 count_unknown("at the release");
    clock(24, "after the release");

    $display("%0d checks of %0d outputs", checks, 3 * CASES);
    $display("unknown_outputs = %0d", unknown);
    $display("thrum_seq_reset_tb done");
    $finish;
  end

endmodule
