// Trim-search controller

module trim_search #(parameter int SETTLE_CYCLES = 10) (
  input  logic clk, rst_n, start,
  output logic busy, done, found,
  output logic [2:0] code, lo, hi,
  output logic mem_ce, mem_we, output logic [3:0] mem_a, output logic [15:0] mem_d,
  input  logic [15:0] mem_q, output logic [2:0] mem_trim, output logic mem_stress);

  typedef enum logic [2:0] {IDLE, SETTLE, MARCH, DRAIN, DECIDE} state_t;

  localparam int COUNT_BITS = SETTLE_CYCLES > 1 ? $clog2(SETTLE_CYCLES) : 1;
  localparam int LAST_ELEMENT = 5;

  state_t state;
  logic [COUNT_BITS-1:0] settle_count;
  logic [2:0] element;
  logic [3:0] step;
  logic second, march_end;
  logic [7:0] passing;
  logic failed;

  // read pipeline: launched, sampled by the macro, compared
  logic read_launched, read_sampled;
  logic expect_launched, expect_sampled;

  // next operation of the March test
  logic element_reads, element_writes, element_down, read_value;
  logic op_read, op_value, last_op_of_element;
  logic [3:0] address;

  always_comb begin
    element_reads = element != 3'd0;
    element_writes = element != 3'(LAST_ELEMENT);
    element_down = element == 3'd3 || element == 3'd4;
    read_value = element == 3'd2 || element == 3'd4;
    op_read = element_reads && !second;
    op_value = op_read ? read_value : (element == 3'd0 ? 1'b0 : !read_value);
    last_op_of_element = !(element_reads && element_writes) || second;
    address = element_down ? ~step : step;
  end

  // longest passing run, the lowest on a tie
  logic [2:0] run_start, best_lo, best_hi, middle;
  logic [3:0] best_length;
  logic in_run, any_pass, even_run;

  assign even_run = best_lo[0] != best_hi[0];

  always_comb begin
    run_start = 3'd0;
    best_lo = 3'd0;
    best_hi = 3'd0;
    best_length = 4'd0;
    in_run = 1'b0;
    for (int k = 0; k < 8; k++) begin
      if (passing[k]) begin
        if (!in_run) begin
          run_start = 3'(k);
          in_run = 1'b1;
        end
        if (4'(k) - 4'(run_start) + 4'd1 > best_length) begin
          best_length = 4'(k) - 4'(run_start) + 4'd1;
          best_lo = run_start;
          best_hi = 3'(k);
        end
      end else begin
        in_run = 1'b0;
      end
    end
    any_pass = |passing;

    // break an even run away from its failing side
    if (even_run && best_hi == 3'd7)
      middle = 3'((4'(best_lo) + 4'(best_hi) + 4'd1) >> 1);
    else
      middle = 3'((4'(best_lo) + 4'(best_hi)) >> 1);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      settle_count <= '0;
      element <= 3'd0;
      step <= 4'd0;
      second <= 1'b0;
      march_end <= 1'b0;
      passing <= 8'd0;
      failed <= 1'b0;
      read_launched <= 1'b0;
      read_sampled <= 1'b0;
      expect_launched <= 1'b0;
      expect_sampled <= 1'b0;
      busy <= 1'b0;
      done <= 1'b0;
      found <= 1'b0;
      code <= 3'd0;
      lo <= 3'd0;
      hi <= 3'd0;
      mem_ce <= 1'b0;
      mem_we <= 1'b0;
      mem_a <= 4'd0;
      mem_d <= 16'h0000;
      mem_trim <= 3'd0;
      mem_stress <= 1'b0;
    end else begin
      read_launched <= 1'b0;
      read_sampled <= read_launched;
      expect_sampled <= expect_launched;

      // compare the read sampled at the last edge
      // An unknown Q must fail the code, so the match takes the if branch and X falls to else.
      if (read_sampled) begin
        if (mem_q == {16{expect_sampled}})
          failed <= failed;
        else
          failed <= 1'b1;
      end

      case (state)
        IDLE: begin
          if (start) begin
            state <= SETTLE;
            settle_count <= '0;
            passing <= 8'd0;
            failed <= 1'b0;
            busy <= 1'b1;
            done <= 1'b0;
            found <= 1'b0;
            code <= 3'd0;
            lo <= 3'd0;
            hi <= 3'd0;
            mem_trim <= 3'd0;
            mem_stress <= 1'b1;
          end
        end

        SETTLE: begin
          if (settle_count >= COUNT_BITS'(SETTLE_CYCLES - 1)) begin
            state <= MARCH;
            element <= 3'd0;
            step <= 4'd1;
            second <= 1'b0;
            march_end <= 1'b0;

            // write 0 to word 0, the first operation
            mem_ce <= 1'b1;
            mem_we <= 1'b1;
            mem_a <= 4'd0;
            mem_d <= 16'h0000;
          end else begin
            settle_count <= settle_count + 1'b1;
          end
        end

        MARCH: begin
          if (march_end) begin
            state <= DRAIN;
            mem_ce <= 1'b0;
            mem_we <= 1'b0;
          end else begin
            // launch the next operation
            mem_ce <= 1'b1;
            mem_we <= !op_read;
            mem_a <= address;
            mem_d <= {16{op_value}};
            read_launched <= op_read;
            expect_launched <= op_value;

            // step to the one after it
            if (!last_op_of_element) begin
              second <= 1'b1;
            end else begin
              second <= 1'b0;
              step <= step + 4'd1;
              if (step == 4'd15) begin
                if (element == 3'(LAST_ELEMENT))
                  march_end <= 1'b1;
                else
                  element <= element + 3'd1;
              end
            end
          end
        end

        DRAIN: begin
          if (!read_launched && !read_sampled) begin
            passing[mem_trim] <= !failed;
            failed <= 1'b0;
            if (mem_trim == 3'd7) begin
              state <= DECIDE;
            end else begin
              state <= SETTLE;
              settle_count <= '0;
              mem_trim <= mem_trim + 3'd1;
            end
          end
        end

        DECIDE: begin
          state <= IDLE;
          busy <= 1'b0;
          done <= 1'b1;
          found <= any_pass;
          code <= any_pass ? middle : 3'd0;
          lo <= any_pass ? best_lo : 3'd0;
          hi <= any_pass ? best_hi : 3'd0;
          mem_trim <= any_pass ? middle : 3'd0;
          mem_stress <= 1'b0;
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
