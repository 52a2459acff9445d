// Trim search and March C- over many dies of the model

`timescale 1ns/1ps

module die_top;

  localparam real PERIOD_NS = 20.0;
  localparam int LIMIT_CYCLES = 2000;
  localparam int SETTLE_CYCLES = 12;
  localparam int MARCH_OPS = 160;

  logic clk, rst_n, start;
  logic busy, done, found;
  logic [2:0] code, lo, hi;
  logic mem_ce, mem_we, mem_stress;
  logic [3:0] mem_a;
  logic [15:0] mem_d, mem_q;
  logic [2:0] mem_trim;

  // pins of the macro, from the controller or from the March test of this testbench
  logic own, ce, we;
  logic [3:0] a;
  logic [15:0] d;
  logic [2:0] trim;

  trim_search controller (
    .clk, .rst_n, .start, .busy, .done, .found, .code, .lo, .hi,
    .mem_ce, .mem_we, .mem_a, .mem_d, .mem_q, .mem_trim, .mem_stress);

  sram16x16 macro (
    .CLK(clk), .CE(own ? ce : mem_ce), .WE(own ? we : mem_we), .A(own ? a : mem_a), .D(own ? d : mem_d),
    .Q(mem_q), .TRIM(own ? trim : mem_trim), .STRESS(own ? 1'b0 : mem_stress), .VDD(1'b1), .VSS(1'b0));

  initial begin
    clk = 1'b0;
    forever #(PERIOD_NS / 2) clk = ~clk;
  end

  // operation of March C- {w0; up r0 w1; up r1 w0; down r0 w1; down r1 w0; r0}
  task automatic march_op(input int index, output logic write, output logic [3:0] address,
                          output logic value);
    int element, position, step;
    logic read_value;
    if (index < 16) begin
      write = 1'b1;
      address = 4'(index);
      value = 1'b0;
    end else if (index < 144) begin
      element = (index - 16) / 32 + 1;
      position = (index - 16) % 32;
      step = position / 2;
      read_value = element == 2 || element == 4;
      write = position % 2 == 1;
      address = element >= 3 ? 4'(15 - step) : 4'(step);
      value = write ? !read_value : read_value;
    end else begin
      write = 1'b0;
      address = 4'(index - 144);
      value = 1'b0;
    end
  endtask

  // March C- in normal mode at one code, from power-up, until the first wrong read
  task automatic march(input int k, output bit failed);
    logic write, value;
    logic [3:0] address;
    failed = 1'b0;
    own = 1'b1;
    ce = 1'b0;
    we = 1'b0;
    trim = 3'(k);
    macro.power_up();
    repeat (SETTLE_CYCLES) @(negedge clk);
    for (int index = 0; index < MARCH_OPS && !failed; index++) begin
      march_op(index, write, address, value);
      ce = 1'b1;
      we = write;
      a = address;
      d = {16{value}};
      @(negedge clk);
      if (!write && mem_q !== {16{value}}) failed = 1'b1;
    end
    ce = 1'b0;
  endtask

  // the controller's search in STRESS, from power-up
  task automatic search(output bit timed_out);
    int cycles;
    own = 1'b0;
    macro.power_up();
    rst_n = 1'b0;
    start = 1'b0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    cycles = 0;
    while (!done && cycles < LIMIT_CYCLES) begin
      @(negedge clk);
      cycles++;
    end
    timed_out = !done;
  endtask

  function automatic string flags(input logic [7:0] bits);
    string text;
    text = "";
    for (int k = 0; k < 8; k++) text = {text, bits[k] ? "1" : "0"};
    return text;
  endfunction

  initial begin
    string sort_path, corner_path, line;
    int dies, first;
    bit pin, at_corner, timed_out, fused_failed, failed;
    logic [7:0] fixed_failed;

    if (!$value$plusargs("sort=%s", sort_path)) $fatal(1, "die_top: give +sort=PATH");
    at_corner = $value$plusargs("corner=%s", corner_path);
    if (!$value$plusargs("dies=%d", dies) || dies < 1) $fatal(1, "die_top: give +dies=N with N at least 1");
    if (!$value$plusargs("first=%d", first)) first = 1;
    pin = $test$plusargs("pinned");
    own = 1'b1;
    ce = 1'b0;
    we = 1'b0;
    a = 4'd0;
    d = 16'h0000;
    trim = 3'd0;
    rst_n = 1'b0;
    start = 1'b0;
    $display("die_top: %0d dies from die %0d, pinned %0d, sort %s", dies, first, pin, sort_path);
    if (at_corner) $display("die_top: March C- at corner %s", corner_path);

    for (int number = first; number < first + dies; number++) begin
      // draw the die and search at sort
      macro.draw_die(number, pin);
      macro.load_parameters(sort_path);
      search(timed_out);
      if (timed_out) $fatal(1, "die_top: die %0d: no result after %0d cycles", number, LIMIT_CYCLES);

      // March C- at the corner, at the fused code and at every fixed code
      fused_failed = 1'b0;
      fixed_failed = 8'h00;
      if (at_corner) begin
        macro.load_parameters(corner_path);
        if (found) march(int'(code), fused_failed);
        for (int k = 0; k < 8; k++) begin
          march(k, failed);
          fixed_failed[k] = failed;
        end
      end

      line = $sformatf("die %0d: found %0d code %0d lo %0d hi %0d pass %s read_z %0.3f write_z %0.3f sense_z %0.3f",
                       number, found, code, lo, hi, flags(controller.passing), macro.largest_read_z(),
                       macro.largest_write_z(), macro.largest_sense_z());
      if (at_corner) line = {line, $sformatf(" fused_fails %0d fixed_fails %s", fused_failed, flags(fixed_failed))};
      $display("%s", line);
    end
    $display("die_top: done");
    $finish;
  end

endmodule
