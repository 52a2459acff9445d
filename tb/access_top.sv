// Access time of the model

`timescale 1ns/1ps

module access_top;

  localparam real PERIOD_NS = 20.0;
  localparam int SETTLE_CYCLES = 10;
  localparam logic [15:0] PATTERN = 16'hA5C3;

  logic clk, ce, we;
  logic [3:0] a;
  logic [15:0] d, q;
  logic [2:0] trim;
  int code;
  real read_edge, last_change;
  logic [15:0] changed;

  sram16x16 macro (
    .CLK(clk), .CE(ce), .WE(we), .A(a), .D(d), .Q(q),
    .TRIM(trim), .STRESS(1'b0), .VDD(1'b1), .VSS(1'b0));

  initial begin
    clk = 1'b0;
    forever #(PERIOD_NS / 2) clk = ~clk;
  end

  // note the last change of each Q bit
  logic [15:0] q_before;
  always @(q) begin
    for (int b = 0; b < 16; b++)
      if (q[b] !== q_before[b]) begin
        changed[b] = 1'b1;
        last_change = $realtime;
      end
    q_before = q;
  end

  task automatic access(input logic write, input logic [3:0] address, input logic [15:0] data);
    ce = 1'b1;
    we = write;
    a = address;
    d = data;
    @(posedge clk);
    read_edge = $realtime;
    @(negedge clk);
    ce = 1'b0;
  endtask

  initial begin
    if (!$value$plusargs("code=%d", code) || code < 0 || code > 7)
      $fatal(1, "access_top: give +code=K with K from 0 to 7");

    // set the code and wait for VWL to settle with CE low
    trim = code[2:0];
    ce = 1'b0;
    we = 1'b0;
    a = 4'd0;
    d = 16'h0000;
    q_before = q;
    repeat (SETTLE_CYCLES) @(posedge clk);
    @(negedge clk);
    $display("access_top: code %0d settled at %0.1f ns", code, $realtime);

    // write a word and its complement, and read the complement
    access(1'b1, 4'd1, ~PATTERN);
    access(1'b1, 4'd0, PATTERN);
    access(1'b0, 4'd1, 16'h0000);
    @(negedge clk);

    // read the word, so that every bit of Q changes
    changed = 16'h0000;
    access(1'b0, 4'd0, 16'h0000);
    @(negedge clk);
    if (q !== PATTERN)
      $fatal(1, "access_top: read %h from word 0, wrote %h", q, PATTERN);
    if (changed !== 16'hFFFF)
      $fatal(1, "access_top: only bits %b of Q changed", changed);
    $display("access_ns = %0.4f", last_change - read_edge);
    $finish;
  end

endmodule
