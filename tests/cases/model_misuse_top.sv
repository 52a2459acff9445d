// Illegal use of the model

`timescale 1ns/1ps

module model_misuse_top;

  logic clk, ce, we, stress, vdd;
  logic [3:0] a;
  logic [15:0] d, q;
  logic [2:0] trim;
  string misuse;

  sram16x16 macro (
    .CLK(clk), .CE(ce), .WE(we), .A(a), .D(d), .Q(q),
    .TRIM(trim), .STRESS(stress), .VDD(vdd), .VSS(1'b0));

  task automatic cycle();
    #10 clk = 1'b1;
    #10 clk = 1'b0;
  endtask

  initial begin
    if (!$value$plusargs("misuse=%s", misuse)) $fatal(1, "model_misuse_top: give +misuse=NAME");
    clk = 1'b0;
    ce = 1'b0;
    we = 1'b0;
    a = 4'd0;
    d = 16'h1234;
    trim = 3'd4;
    stress = 1'b0;
    vdd = 1'b1;

    // access before the settle when asked, else write and read word 0 after it
    #1;
    if (misuse != "early") repeat (10) cycle();
    ce = 1'b1;
    we = 1'b1;
    cycle();
    we = 1'b0;
    cycle();
    #5;
    $display("model_misuse_top: first read %h", q);

    // break one rule, then read again
    if (misuse == "trim") trim = 3'd5;
    else if (misuse == "stress") stress = 1'b1;
    else if (misuse == "address") a = 4'bx01x;
    else if (misuse == "supply") vdd = 1'b0;
    else if (misuse != "none" && misuse != "early") $fatal(1, "model_misuse_top: unknown misuse %s", misuse);
    #1;
    $display("q_at_misuse = %b", q);
    cycle();
    #5;
    $display("q_after = %b", q);
    $finish;
  end

endmodule
