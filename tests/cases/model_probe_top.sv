// Offsets and written words of one die of the model

`timescale 1ns/1ps

module model_probe_top;

  localparam int SETTLE_CYCLES = 12;

  logic clk, ce, we, stress;
  logic [3:0] a;
  logic [15:0] d, q;
  logic [2:0] trim;
  int code;

  sram16x16 macro (
    .CLK(clk), .CE(ce), .WE(we), .A(a), .D(d), .Q(q),
    .TRIM(trim), .STRESS(stress), .VDD(1'b1), .VSS(1'b0));

  task automatic cycle();
    #10 clk = 1'b1;
    #10 clk = 1'b0;
  endtask

  task automatic access(input logic write, input logic [3:0] address, input logic [15:0] data);
    ce = 1'b1;
    we = write;
    a = address;
    d = data;
    cycle();
    ce = 1'b0;
  endtask

  initial begin
    if (!$value$plusargs("code=%d", code) || code < 0 || code > 7) $fatal(1, "model_probe_top: give +code=K");
    clk = 1'b0;
    ce = 1'b0;
    we = 1'b0;
    a = 4'd0;
    d = 16'h0000;
    trim = 3'(code);
    stress = 1'b0;
    #1;

    // print the die
    for (int i = 0; i < 256; i++) $display("read_z %0d = %0.6f", i, macro.read_z[i]);
    for (int i = 0; i < 256; i++) $display("write_z %0d = %0.6f", i, macro.write_z[i]);
    for (int b = 0; b < 16; b++) $display("sense_z %0d = %0.6f", b, macro.sense_z[b]);

    // write and read back both solid words at the code, normal and in STRESS, from power-up
    for (int mode = 0; mode < 2; mode++) begin
      stress = mode[0];
      macro.power_up();
      repeat (SETTLE_CYCLES) cycle();
      for (int value = 0; value < 2; value++)
        for (int w = 0; w < 16; w++) begin
          access(1'b1, 4'(w), {16{value[0]}});
          access(1'b0, 4'(w), 16'h0000);
          cycle();
          $display("stress %0d wrote %0d word %0d q = %b", mode, value, w, q);
        end
    end
    $finish;
  end

endmodule
