// Trim search on the model

`timescale 1ns/1ps

module search_top;

  localparam real PERIOD_NS = 20.0;
  localparam int LIMIT_CYCLES = 2000;

  logic clk, rst_n, start;
  logic busy, done, found;
  logic [2:0] code, lo, hi;
  logic mem_ce, mem_we, mem_stress;
  logic [3:0] mem_a;
  logic [15:0] mem_d, mem_q;
  logic [2:0] mem_trim;

  trim_search controller (
    .clk, .rst_n, .start, .busy, .done, .found, .code, .lo, .hi,
    .mem_ce, .mem_we, .mem_a, .mem_d, .mem_q, .mem_trim, .mem_stress);

  sram16x16 macro (
    .CLK(clk), .CE(mem_ce), .WE(mem_we), .A(mem_a), .D(mem_d), .Q(mem_q),
    .TRIM(mem_trim), .STRESS(mem_stress), .VDD(1'b1), .VSS(1'b0));

  initial begin
    clk = 1'b0;
    forever #(PERIOD_NS / 2) clk = ~clk;
  end

  initial begin
    int cycles;

    // reset, then start for one cycle
    rst_n = 1'b0;
    start = 1'b0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    $display("search_top: search started at %0.1f ns", $realtime);

    // wait for the end of the search
    cycles = 0;
    while (!done && cycles < LIMIT_CYCLES) begin
      @(negedge clk);
      cycles++;
    end
    if (!done) begin
      $display("search_top: no result after %0d cycles", LIMIT_CYCLES);
      $finish;
    end

    $display("search_top: search ended after %0d cycles", cycles);
    for (int k = 0; k < 8; k++) $display("pass%0d = %0d", k, controller.passing[k]);
    $display("lo = %0d", lo);
    $display("hi = %0d", hi);
    $display("code = %0d", code);
    $display("found = %0d", found);
    $finish;
  end

endmodule
