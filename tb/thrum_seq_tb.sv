// ------------------------------------------------------------------
// thrum_seq_tb.sv
// Sequencer against a cycle-level reference model
// ------------------------------------------------------------------

`timescale 1ns / 1ps

module thrum_seq_tb;

  localparam realtime PERIOD   = 100.0;
  localparam int      SEGMENTS = 1500;
  localparam int      SHOWN    = 8;
  localparam int      FEWEST   = 10;

  // clock edges from the release of the clear to each output
  localparam int EN_EDGES    = 2;
  localparam int RUN_EDGES   = EN_EDGES + 4;
  localparam int READY_EDGES = RUN_EDGES + 12;

  logic clk        = 1'b0;
  logic clock_held = 1'b0;
  logic rst_n;
  logic enable;
  logic en;
  logic run;
  logic ready;

  int seed       = 1;
  int edges      = 0;
  int mismatches = 0;
  int readies    = 0;
  int stops      = 0;
  int resets     = 0;
  int falls [0:5];

  thrum_seq dut (
    .clk    (clk),
    .rst_n  (rst_n),
    .enable (enable),
    .en     (en),
    .run    (run),
    .ready  (ready)
  );

  // ------------------------------------------------------------------
  // Clock
  // ------------------------------------------------------------------
  // Rising edges come only on whole periods, and a held clock keeps its level.
  always begin
    #(PERIOD / 2);
    if (!clock_held) clk = 1'b0;
    #(PERIOD / 2);
    if (!clock_held) clk = 1'b1;
  end

  // ------------------------------------------------------------------
  // Reference model
  // ------------------------------------------------------------------
  always @(posedge clk)
    if (rst_n === 1'b1 && enable === 1'b1 && edges <= READY_EDGES)
      edges = edges + 1;

  always @(rst_n or enable)
    if (!(rst_n === 1'b1 && enable === 1'b1))
      edges = 0;

  function automatic logic [2:0] expected();
    return {edges >= EN_EDGES, edges >= RUN_EDGES, edges >= READY_EDGES};
  endfunction

  // ------------------------------------------------------------------
  // Comparison
  // ------------------------------------------------------------------
  task automatic compare(input string after);
    logic [2:0] model;
    model = expected();
    if ({en, run, ready} !== model) begin
      mismatches = mismatches + 1;
      if (mismatches <= SHOWN)
        $display("mismatch at %0.3f ns after %s: en run ready %b %b %b, model %b %b %b",
                 $realtime, after, en, run, ready, model[2], model[1], model[0]);
    end
  endtask

  // half a nanosecond after every period, whether the clock runs or not
  initial begin
    #(PERIOD + 0.5);
    forever begin
      compare("a period start");
      #(PERIOD);
    end
  end

  always @(rst_n or enable) begin
    #0.5;
    compare("an input change");
  end

  always @(posedge ready) readies = readies + 1;

  // ------------------------------------------------------------------
  // Stimulus helpers
  // ------------------------------------------------------------------
  function automatic int draw(input int low, input int high);
    return low + int'($unsigned($random(seed)) % (high - low + 1));
  endfunction

  // A random point of a period, at least 1 ns from either clock edge.
  function automatic realtime offset();
    int picoseconds;
    picoseconds = draw(1000, 97000);
    if (picoseconds >= 49000) picoseconds = picoseconds + 2000;
    return picoseconds / 1000.0;
  endfunction

  // Move on by whole periods to a random point of the last one, and never
  // less than 1 ns, so that every input change gets its own comparison.
  task automatic move(input int periods);
    realtime target;
    target = ($floor($realtime / PERIOD) + periods) * PERIOD + offset();
    while (target < $realtime + 1.0)
      target = target + PERIOD;
    #(target - $realtime);
  endtask

  function automatic int high_periods();
    if (draw(0, 4) == 0)
      return draw(25, 200);
    return draw(0, 24);
  endfunction

  // Enable falls, binned by where the sequence stands.
  task automatic drop_enable();
    if (enable === 1'b1 && rst_n === 1'b1) begin
      if (edges < EN_EDGES)          falls[0] = falls[0] + 1;
      else if (edges < RUN_EDGES)    falls[1] = falls[1] + 1;
      else if (edges == RUN_EDGES)   falls[2] = falls[2] + 1;
      else if (edges < READY_EDGES)  falls[3] = falls[3] + 1;
      else if (edges == READY_EDGES) falls[4] = falls[4] + 1;
      else                           falls[5] = falls[5] + 1;
    end
    enable = 1'b0;
  endtask

  task automatic pulse_reset();
    resets = resets + 1;
    rst_n  = 1'b0;
    move(draw(0, 3));
    rst_n = 1'b1;
  endtask

  // ------------------------------------------------------------------
  // Stimulus
  // ------------------------------------------------------------------
  initial begin
    int fewest;

    foreach (falls[bin]) falls[bin] = 0;
    void'($value$plusargs("seed=%d", seed));

    #1;
    rst_n  = 1'b0;
    enable = 1'b0;
    move(2);
    rst_n = 1'b1;

    for (int segment = 0; segment < SEGMENTS; segment++) begin
      move(draw(0, 6));
      enable = 1'b1;

      if (draw(0, 15) == 0) begin
        move(draw(0, 24));
        pulse_reset();
      end

      move(high_periods());

      // Stop the clock, toggle enable and sometimes reset, then restart.
      if (draw(0, 7) == 0) begin
        clock_held = 1'b1;
        stops      = stops + 1;
        move(draw(0, 3));
        drop_enable();
        repeat (draw(0, 3)) begin
          move(draw(0, 2));
          enable = 1'b1;
          move(draw(0, 2));
          drop_enable();
        end
        if (draw(0, 3) == 0) begin
          move(draw(0, 2));
          pulse_reset();
        end
        if (draw(0, 1) == 0) begin
          move(draw(0, 2));
          enable = 1'b1;
        end
        move(draw(1, 4));
        clock_held = 1'b0;
      end else begin
        drop_enable();
      end
    end

    move(2);

    // ------------------------------------------------------------------
    // Results
    // ------------------------------------------------------------------
    $display("ready reached %0d times in %0.1f us, with %0d clock stops and %0d resets",
             readies, $realtime / 1000.0, stops, resets);
    $display("enable fell before en %0d, before run %0d, at run %0d, before ready %0d, at ready %0d, after ready %0d",
             falls[0], falls[1], falls[2], falls[3], falls[4], falls[5]);
    $display("mismatches = %0d", mismatches);

    // A short run is no result: leave out the end marker.
    fewest = readies;
    foreach (falls[bin])
      if (falls[bin] < fewest) fewest = falls[bin];
    if (fewest < FEWEST) begin
      $display("error: too few readies or enable falls in one of the bins");
      $finish;
    end
    $display("thrum_seq_tb done");
    $finish;
  end

endmodule
