// Trim-search controller testbench

`timescale 1ns/1ps

// controller and model with a checker of the macro's pins
module search_bench #(parameter PLUSARG = "params", parameter NAME = "case") (
  input logic clk, rst_n, start);

  localparam int SETTLE_CYCLES = 10;
  localparam int MARCH_OPS = 160;

  logic busy, done, found;
  logic [2:0] code, lo, hi;
  logic mem_ce, mem_we, mem_stress;
  logic [3:0] mem_a;
  logic [15:0] mem_d, mem_q;
  logic [2:0] mem_trim;

  trim_search #(.SETTLE_CYCLES(SETTLE_CYCLES)) controller (
    .clk, .rst_n, .start, .busy, .done, .found, .code, .lo, .hi,
    .mem_ce, .mem_we, .mem_a, .mem_d, .mem_q, .mem_trim, .mem_stress);

  sram16x16 #(.PARAMS_PLUSARG(PLUSARG)) macro (
    .CLK(clk), .CE(mem_ce), .WE(mem_we), .A(mem_a), .D(mem_d), .Q(mem_q),
    .TRIM(mem_trim), .STRESS(mem_stress), .VDD(1'b1), .VSS(1'b0));

  int failures = 0;
  int accesses, operation, searched_code;
  int sequence_errors, stress_errors, settle_errors, order_errors;
  int ce_low_edges;
  int done_cycle, cycle;
  logic [2:0] last_trim;
  logic last_stress;

  // expected operation of March C- {w0; up r0 w1; up r1 w0; down r0 w1; down r1 w0; r0}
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

  function automatic string describe(input logic write, input logic [3:0] address, input logic [15:0] data);
    if (write) return $sformatf("write %h to word %0d", data, address);
    return $sformatf("read of word %0d", address);
  endfunction

  // follow the pins as the macro samples them
  always @(posedge clk or negedge rst_n) begin
    logic write, value;
    logic [3:0] address;
    if (!rst_n) begin
      accesses = 0;
      operation = 0;
      searched_code = 0;
      sequence_errors = 0;
      stress_errors = 0;
      settle_errors = 0;
      order_errors = 0;
      ce_low_edges = 0;
      last_trim = 3'd0;
      last_stress = 1'b0;
    end else begin
      cycle++;
      if (done && done_cycle < 0) done_cycle = cycle;

      // count the CE-low edges since the last change of TRIM or STRESS
      if (mem_trim !== last_trim || mem_stress !== last_stress) ce_low_edges = 0;
      last_trim = mem_trim;
      last_stress = mem_stress;
      if (mem_ce === 1'b0) ce_low_edges++;

      if (mem_ce === 1'b1) begin
        if (operation == 0 && ce_low_edges < SETTLE_CYCLES) begin
          settle_errors++;
          $display("%0s: code %0d accessed after %0d CE-low cycles", NAME, mem_trim, ce_low_edges);
        end
        if (mem_stress !== 1'b1) stress_errors++;
        if (mem_trim !== 3'(searched_code) || searched_code > 7) order_errors++;

        // compare with the March operation due
        march_op(operation, write, address, value);
        if (mem_we !== write || mem_a !== address || (write && mem_d !== {16{value}})) begin
          if (sequence_errors == 0)
            $display("%0s: code %0d operation %0d is %0s, expected %0s", NAME, mem_trim, operation,
                     describe(mem_we, mem_a, mem_d), describe(write, address, {16{value}}));
          sequence_errors++;
        end
        accesses++;
        operation++;
        if (operation == MARCH_OPS) begin
          operation = 0;
          searched_code++;
        end
      end
    end
  end

  initial begin
    cycle = 0;
    done_cycle = -1;
  end

  task automatic check(input string what, input bit ok, input string detail);
    if (ok) begin
      $display("%0s %s: ok", NAME, what);
    end else begin
      failures++;
      $display("%0s %s: FAILED (%s)", NAME, what, detail);
    end
  endtask

  // judge a finished search against the expected window and result
  task automatic check_result(input logic [7:0] passing, input logic expected_found,
                              input logic [2:0] expected_code, expected_lo, expected_hi);
    check("done", done === 1'b1 && busy === 1'b0, $sformatf("done %b, busy %b", done, busy));
    check("found", found === expected_found, $sformatf("%b, expected %b", found, expected_found));
    check("code", code === expected_code, $sformatf("%0d, expected %0d", code, expected_code));
    check("lo", lo === expected_lo, $sformatf("%0d, expected %0d", lo, expected_lo));
    check("hi", hi === expected_hi, $sformatf("%0d, expected %0d", hi, expected_hi));
    check("pass flags", controller.passing === passing,
          $sformatf("%b, expected %b", controller.passing, passing));
    check("March sequence", sequence_errors == 0, $sformatf("%0d wrong operations", sequence_errors));
    check("code order", order_errors == 0, $sformatf("%0d accesses at the wrong code", order_errors));
    check("STRESS", stress_errors == 0, $sformatf("%0d accesses without STRESS", stress_errors));
    check("settle", settle_errors == 0, $sformatf("%0d codes accessed early", settle_errors));
    check("accesses", accesses == 8 * MARCH_OPS, $sformatf("%0d, expected %0d", accesses, 8 * MARCH_OPS));
    check("model", macro.errors == 0, $sformatf("%0d model errors", macro.errors));
    check("pins after the search", mem_ce === 1'b0 && mem_stress === 1'b0 && mem_trim === code,
          $sformatf("CE %b, STRESS %b, TRIM %0d", mem_ce, mem_stress, mem_trim));
  endtask

  // every output at its reset value
  task automatic check_reset_state(input string what);
    check(what, {busy, done, found, code, lo, hi, mem_ce, mem_we, mem_a, mem_d, mem_trim, mem_stress} === '0,
          $sformatf("busy %b done %b found %b code %0d lo %0d hi %0d CE %b WE %b A %h D %h TRIM %0d STRESS %b",
                    busy, done, found, code, lo, hi, mem_ce, mem_we, mem_a, mem_d, mem_trim, mem_stress));
  endtask

endmodule


module trim_search_tb;

  localparam real PERIOD_NS = 20.0;
  localparam int LIMIT_CYCLES = 4000;

  logic clk;
  logic rst_n, start, busy_start, reset_rst_n, reset_start;
  int cycle;

  // one bench for each window, and two more for a start while busy and a reset
  search_bench #(.PLUSARG("window_67"), .NAME("window {6,7}")) window_67 (clk, rst_n, start);
  search_bench #(.PLUSARG("window_7"), .NAME("window {7}")) window_7 (clk, rst_n, start);
  search_bench #(.PLUSARG("window_0"), .NAME("window {0}")) window_0 (clk, rst_n, start);
  search_bench #(.PLUSARG("window_012"), .NAME("window {0,1,2}")) window_012 (clk, rst_n, start);
  search_bench #(.PLUSARG("window_hole"), .NAME("window {1,2,4,5,6}")) window_hole (clk, rst_n, start);
  search_bench #(.PLUSARG("window_none"), .NAME("no window")) window_none (clk, rst_n, start);
  search_bench #(.PLUSARG("window_all"), .NAME("window {0..7}")) window_all (clk, rst_n, start);
  search_bench #(.PLUSARG("window_01"), .NAME("window {0,1}")) window_01 (clk, rst_n, start);
  search_bench #(.PLUSARG("window_2345"), .NAME("window {2,3,4,5}")) window_2345 (clk, rst_n, start);
  search_bench #(.PLUSARG("window_tie"), .NAME("windows {0,1} and {5,6}")) window_tie (clk, rst_n, start);
  search_bench #(.PLUSARG("window_hole"), .NAME("start while busy")) busy_bench (clk, rst_n, busy_start);
  search_bench #(.PLUSARG("window_012"), .NAME("reset while busy")) reset_bench (clk, reset_rst_n, reset_start);

  initial begin
    clk = 1'b0;
    forever #(PERIOD_NS / 2) clk = ~clk;
  end

  task automatic wait_cycles(input int count);
    repeat (count) begin
      @(negedge clk);
      cycle++;
    end
  endtask

  // restart the reset bench's search half way through
  initial begin
    reset_rst_n = 1'b1;
    reset_start = 1'b0;
    #1 reset_rst_n = 1'b0;
    @(posedge rst_n);
    reset_rst_n = 1'b1;
    @(negedge clk);
    reset_start = 1'b1;
    @(negedge clk);
    reset_start = 1'b0;
    wait (reset_bench.mem_trim == 3'd3 && reset_bench.operation == 40 && reset_bench.mem_ce === 1'b1);
    @(negedge clk);
    #3;
    $display("reset while busy: reset at %0.1f ns, code %0d, operation %0d", $realtime,
             reset_bench.mem_trim, reset_bench.operation);
    reset_rst_n = 1'b0;
    #1;
    reset_bench.check_reset_state("outputs in reset");
    repeat (2) @(negedge clk);
    reset_rst_n = 1'b1;

    // stay idle without a start
    repeat (20) @(negedge clk);
    reset_bench.check("idle after reset", reset_bench.busy === 1'b0 && reset_bench.accesses == 0,
                      $sformatf("busy %b, %0d accesses", reset_bench.busy, reset_bench.accesses));
    reset_start = 1'b1;
    @(negedge clk);
    reset_start = 1'b0;
  end

  // pulse start while the search runs, and hold it high for a while
  initial begin
    busy_start = 1'b0;
    #2 @(posedge rst_n);
    @(negedge clk);
    busy_start = 1'b1;
    @(negedge clk);
    busy_start = 1'b0;
    repeat (300) @(negedge clk);
    busy_start = 1'b1;
    @(negedge clk);
    busy_start = 1'b0;
    repeat (400) @(negedge clk);
    busy_start = 1'b1;
    repeat (50) @(negedge clk);
    busy_start = 1'b0;
    wait (busy_bench.mem_ce === 1'b0 && busy_bench.controller.state == busy_bench.controller.DRAIN
          && busy_bench.mem_trim == 3'd7);
    @(negedge clk);
    busy_start = 1'b1;
    @(negedge clk);
    busy_start = 1'b0;
  end

  initial begin
    int failures;
    bit all_done;
    cycle = 0;
    rst_n = 1'b1;
    start = 1'b0;
    #1 rst_n = 1'b0;

    // reset every bench, then start the window benches
    wait_cycles(2);
    window_67.check_reset_state("outputs in reset");
    rst_n = 1'b1;
    wait_cycles(1);
    start = 1'b1;
    wait_cycles(1);
    start = 1'b0;

    // wait for every search to end
    all_done = 1'b0;
    while (!all_done && cycle < LIMIT_CYCLES) begin
      wait_cycles(1);
      all_done = window_67.done_cycle >= 0 && window_7.done_cycle >= 0 && window_0.done_cycle >= 0
                 && window_012.done_cycle >= 0 && window_hole.done_cycle >= 0 && window_none.done_cycle >= 0
                 && window_all.done_cycle >= 0 && window_01.done_cycle >= 0 && window_2345.done_cycle >= 0
                 && window_tie.done_cycle >= 0 && busy_bench.done_cycle >= 0 && reset_bench.done_cycle >= 0;
    end
    wait_cycles(2);
    $display("trim_search_tb: searches ended after %0d cycles", cycle);

    // expected results, from the passing codes by the rule of the search
    window_67.check_result(8'b1100_0000, 1'b1, 3'd7, 3'd6, 3'd7);
    window_7.check_result(8'b1000_0000, 1'b1, 3'd7, 3'd7, 3'd7);
    window_0.check_result(8'b0000_0001, 1'b1, 3'd0, 3'd0, 3'd0);
    window_012.check_result(8'b0000_0111, 1'b1, 3'd1, 3'd0, 3'd2);
    window_hole.check_result(8'b0111_0110, 1'b1, 3'd5, 3'd4, 3'd6);
    window_none.check_result(8'b0000_0000, 1'b0, 3'd0, 3'd0, 3'd0);
    window_all.check_result(8'b1111_1111, 1'b1, 3'd4, 3'd0, 3'd7);
    window_01.check_result(8'b0000_0011, 1'b1, 3'd0, 3'd0, 3'd1);
    window_2345.check_result(8'b0011_1100, 1'b1, 3'd3, 3'd2, 3'd5);
    window_tie.check_result(8'b0110_0011, 1'b1, 3'd0, 3'd0, 3'd1);

    // a start while busy changes neither the result nor the end
    busy_bench.check_result(8'b0111_0110, 1'b1, 3'd5, 3'd4, 3'd6);
    busy_bench.check("end unchanged by the start while busy", busy_bench.done_cycle == window_hole.done_cycle,
                     $sformatf("done in cycle %0d, expected %0d", busy_bench.done_cycle, window_hole.done_cycle));

    // the search after the reset starts afresh
    reset_bench.check_result(8'b0000_0111, 1'b1, 3'd1, 3'd0, 3'd2);

    failures = window_67.failures + window_7.failures + window_0.failures + window_012.failures
               + window_hole.failures + window_none.failures + window_all.failures + window_01.failures
               + window_2345.failures + window_tie.failures + busy_bench.failures + reset_bench.failures;
    if (!all_done) begin
      $display("trim_search_tb: a search has not ended after %0d cycles", LIMIT_CYCLES);
      failures++;
    end
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
