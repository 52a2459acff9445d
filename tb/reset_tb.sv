// Controller reset test

`timescale 1ns/1ps

module reset_tb;

  localparam real HALF_PERIOD_NS = 10.0;
  localparam int RANDOM_CYCLES = 6000;
  localparam int RESETS = 8;
  localparam int OUTPUT_BITS = 38;

  logic clk, rst_n, start;
  logic busy, done, found;
  logic [2:0] code, lo, hi;
  logic mem_ce, mem_we, mem_stress;
  logic [3:0] mem_a;
  logic [15:0] mem_d, mem_q;
  logic [2:0] mem_trim;
  logic clock_running;

  trim_search controller (
    .clk, .rst_n, .start, .busy, .done, .found, .code, .lo, .hi,
    .mem_ce, .mem_we, .mem_a, .mem_d, .mem_q, .mem_trim, .mem_stress);

  logic [OUTPUT_BITS-1:0] outputs, unknown;
  int checks, seed, reset_cycle [RESETS];
  bit checking;

  assign outputs = {busy, done, found, code, lo, hi, mem_ce, mem_we, mem_a, mem_d, mem_trim, mem_stress};

  initial begin
    clk = 1'b0;
    forever begin
      #(HALF_PERIOD_NS);
      if (clock_running) clk = ~clk;
    end
  end

  // note every output bit that is not 0 or 1
  task automatic look(input string when);
    logic [OUTPUT_BITS-1:0] found_now;
    for (int b = 0; b < OUTPUT_BITS; b++) found_now[b] = outputs[b] !== 1'b0 && outputs[b] !== 1'b1;
    if ((found_now & ~unknown) != '0)
      $display("reset_tb: outputs %b unknown %s at %0.1f ns", outputs, when, $realtime);
    unknown |= found_now;
    checks++;
  endtask

  always @(negedge clk) if (checking) look("mid-cycle");

  // assert reset between edges with unknown inputs, and release it with known ones
  task automatic reset_with_unknown_inputs(input int cycles, input real offset_ns);
    #(offset_ns);
    rst_n = 1'b0;
    start = 1'bx;
    mem_q = 'x;
    #1;
    checking = 1'b1;
    look("just after reset");
    repeat (cycles) @(negedge clk);
    rst_n = 1'b1;
    start = 1'b0;
    mem_q = $random(seed);
  endtask

  initial begin
    seed = 1;
    unknown = '0;
    checks = 0;
    checking = 1'b0;
    clock_running = 1'b1;

    // start with every input unknown
    rst_n = 1'bx;
    start = 1'bx;
    mem_q = 'x;
    repeat (3) @(negedge clk);
    reset_with_unknown_inputs(3, 3.0);

    // random starts and read data, with resets at random cycles
    for (int r = 0; r < RESETS; r++) reset_cycle[r] = 200 + r * 700 + ($random(seed) & 255);
    for (int cycle = 0; cycle < RANDOM_CYCLES; cycle++) begin
      @(posedge clk);
      #2;
      start = ($random(seed) & 63) == 0;
      mem_q = $random(seed);
      for (int r = 0; r < RESETS; r++)
        if (cycle == reset_cycle[r]) reset_with_unknown_inputs(1 + r % 3, 1.0 + r);
    end

    // unknown read data through a whole search
    @(negedge clk);
    start = 1'b1;
    mem_q = 'x;
    @(negedge clk);
    start = 1'b0;
    repeat (1500) @(negedge clk);
    $display("reset_tb: search with unknown read data ended, done %b, found %b", done, found);

    // reset and release with the clock stopped
    clock_running = 1'b0;
    #50;
    reset_with_unknown_inputs(0, 5.0);
    #50;
    look("with the clock stopped");
    clock_running = 1'b1;
    repeat (20) @(negedge clk);

    $display("reset_tb: %0d checks", checks);
    if (checks < RANDOM_CYCLES) begin
      $display("reset_tb: too few checks");
      $finish;
    end
    $display("x_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
