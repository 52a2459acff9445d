// Real-number model of sram16x16

`timescale 1ns/1ps

module sram16x16 #(
  parameter int SEED = 1,
  parameter PARAMS_PLUSARG = "params"
) (
  input  logic CLK, CE, WE,
  input  logic [3:0] A,
  input  logic [15:0] D,
  output logic [15:0] Q,
  input  logic [2:0] TRIM,
  input  logic STRESS, VDD, VSS
);

  localparam int NAMES = 21;
  localparam real SETTLED_V = 1.0e-3;
  localparam real WEAKEST_Z = 3.0;
  localparam real SENSE_SIGMAS = 6.0;
  localparam real NEVER_NS = 1.0e9;
  localparam byte SPACE = 8'd32, TAB = 8'd9, LINE_FEED = 8'd10, CARRIAGE_RETURN = 8'd13;

  // parameters of one corner
  string corner;
  real vdd_v, tau_ns, sa_sigma_mv, t_clk_ns, t_out_ns;
  real vwl_dc_v[8], vwl_load_v[8];
  real snm_mv[8], snm_sigma_mv[8], wtp_mv[8], wtp_sigma_mv[8];
  real flip_ns[8], flip_weak_ns[8], cliff_mv[8], stress_cliff_mv[8], pulse_ns[8], pulse_stress_ns[8];
  real split_mv[8], t_wl_ns[8], t_sense_ns[8];

  // flip time against trip point, a + c / (trip - cliff), for a normal and a STRESS write
  real flip_a[8], flip_c[8], stress_a[8], stress_c[8];
  bit flip_never[8], stress_never[8];

  // cells, word by word, and the die's offsets in sigmas
  logic [15:0] memory [16];
  real read_z [256], write_z [256], sense_z [16];
  int die;
  bit pinned, stale;

  // the die's failures at each code, cell by cell and column by column
  logic [255:0] write_fail [2][8];
  logic [255:0] read_flip [8];
  logic [15:0] sense_wrong_0 [8], sense_wrong_1 [8];

  // word-line level since the last change of TRIM
  real vwl_from, vwl_since;
  logic [2:0] vwl_code;
  logic vwl_code_known;

  int errors;
  int q_serial;

  // parser state
  string params_path;
  string word [0:9];
  int words;
  int seen [NAMES];

  // names of the parameter file, one value or one for each code
  string names [NAMES] = '{"corner", "vdd_v", "tau_ns", "vwl_dc_v", "vwl_load_v", "snm_mv", "snm_sigma_mv",
                           "wtp_mv", "wtp_sigma_mv", "flip_ns", "flip_weak_ns", "pulse_ns", "pulse_stress_ns",
                           "split_mv", "sa_sigma_mv", "t_clk_ns", "t_wl_ns", "t_sense_ns", "t_out_ns",
                           "cliff_mv", "stress_cliff_mv"};
  int counts [NAMES] = '{1, 1, 1, 8, 8, 8, 8, 8, 8, 8, 8, 8, 8, 8, 1, 1, 8, 8, 1, 8, 8};

  function automatic int name_index(input string name);
    for (int i = 0; i < NAMES; i++) if (names[i] == name) return i;
    return -1;
  endfunction

  function automatic bit is_digit(input byte c);
    return c >= "0" && c <= "9";
  endfunction

  function automatic bit is_number(input string text);
    int i, digits, exponent_digits;
    i = 0;
    digits = 0;
    exponent_digits = 0;
    if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
    while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
    end
    if (digits == 0) return 0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
      while (i < text.len() && is_digit(text[i])) begin i++; exponent_digits++; end
      if (exponent_digits == 0) return 0;
    end
    return i == text.len();
  endfunction

  // split a line into words, up to a '#'
  task automatic split_line(input string line);
    byte c;
    bit comment;
    int first;
    words = 0;
    first = 0;
    for (int i = 0; i <= line.len(); i++) begin
      c = i < line.len() ? line[i] : SPACE;
      comment = c == "#";
      if (comment || c == SPACE || c == TAB || c == LINE_FEED || c == CARRIAGE_RETURN) begin
        if (i > first) begin
          if (words == 10)
            $fatal(1, "sram16x16 model error: %s: more than nine values on a line", params_path);
          word[words] = line.substr(first, i - 1);
          words++;
        end
        first = i + 1;
        if (comment) break;
      end
    end
  endtask

  function automatic real value_of(input int position);
    string text;
    real value;
    text = word[position];
    if (!is_number(text) || $sscanf(text, "%f", value) != 1)
      $fatal(1, "sram16x16 model error: %s: '%s' of %s is not a number", params_path, text, word[0]);
    return value;
  endfunction

  // store one parameter line
  task automatic store_line(input int line_number);
    int index;
    int wanted;
    index = name_index(word[0]);
    if (index < 0)
      $fatal(1, "sram16x16 model error: %s line %0d: unknown name '%s'", params_path, line_number, word[0]);
    if (seen[index] > 0)
      $fatal(1, "sram16x16 model error: %s line %0d: %s given twice", params_path, line_number, word[0]);
    seen[index]++;
    wanted = counts[index];
    if (words - 1 != wanted)
      $fatal(1, "sram16x16 model error: %s line %0d: %s needs %0d value(s), has %0d",
             params_path, line_number, word[0], wanted, words - 1);
    case (index)
      0: corner = word[1];
      1: vdd_v = value_of(1);
      2: tau_ns = value_of(1);
      14: sa_sigma_mv = value_of(1);
      15: t_clk_ns = value_of(1);
      18: t_out_ns = value_of(1);
      default:
        for (int k = 0; k < 8; k++) begin
          case (index)
            3: vwl_dc_v[k] = value_of(k + 1);
            4: vwl_load_v[k] = value_of(k + 1);
            5: snm_mv[k] = value_of(k + 1);
            6: snm_sigma_mv[k] = value_of(k + 1);
            7: wtp_mv[k] = value_of(k + 1);
            8: wtp_sigma_mv[k] = value_of(k + 1);
            9: flip_ns[k] = value_of(k + 1);
            10: flip_weak_ns[k] = value_of(k + 1);
            11: pulse_ns[k] = value_of(k + 1);
            12: pulse_stress_ns[k] = value_of(k + 1);
            13: split_mv[k] = value_of(k + 1);
            16: t_wl_ns[k] = value_of(k + 1);
            17: t_sense_ns[k] = value_of(k + 1);
            19: cliff_mv[k] = value_of(k + 1);
            20: stress_cliff_mv[k] = value_of(k + 1);
            default: ;
          endcase
        end
    endcase
  endtask

  // fit the flip time through the nominal cell and the one three sigma out, for both writes
  // A z = 3 cell at or below the cliff leaves one point, so the curve then has no offset (a = 0).
  // A nominal cell at or below the cliff leaves none, and no cell writes at that code.
  task automatic fit_flips(input int k);
    real cliff, nominal, weakest, a, c;
    bit never;
    for (int stress = 0; stress < 2; stress++) begin
      cliff = stress ? stress_cliff_mv[k] : cliff_mv[k];
      nominal = wtp_mv[k] - cliff;
      weakest = wtp_mv[k] - WEAKEST_Z * wtp_sigma_mv[k] - cliff;
      never = nominal <= 0.0;
      a = 0.0;
      c = 0.0;
      if (!never && weakest <= 0.0) begin
        c = flip_ns[k] * nominal;
      end else if (!never) begin
        if (!(flip_weak_ns[k] > flip_ns[k]))
          $fatal(1, "sram16x16 model error: %s: flip_weak_ns must exceed flip_ns at code %0d", params_path, k);
        c = (flip_weak_ns[k] - flip_ns[k]) / (1.0 / weakest - 1.0 / nominal);
        a = flip_ns[k] - c / nominal;
      end
      if (stress) begin
        stress_a[k] = a;
        stress_c[k] = c;
        stress_never[k] = never;
      end else begin
        flip_a[k] = a;
        flip_c[k] = c;
        flip_never[k] = never;
      end
    end
  endtask

  // read the parameter file of a corner; the stored data and the die are kept
  task automatic load_parameters(input string path);
    int file;
    int line_number;
    string line;
    params_path = path;
    file = $fopen(params_path, "r");
    if (file == 0)
      $fatal(1, "sram16x16 model error: cannot open %s", params_path);
    for (int i = 0; i < NAMES; i++) seen[i] = 0;
    line_number = 0;
    while ($fgets(line, file) != 0) begin
      line_number++;
      split_line(line);
      if (words > 0) store_line(line_number);
    end
    $fclose(file);
    for (int i = 0; i < NAMES; i++)
      if (seen[i] == 0)
        $fatal(1, "sram16x16 model error: %s: %s is missing", params_path, names[i]);
    if (tau_ns <= 0.0)
      $fatal(1, "sram16x16 model error: %s: tau_ns must be positive", params_path);
    if (sa_sigma_mv < 0.0)
      $fatal(1, "sram16x16 model error: %s: sa_sigma_mv must not be negative", params_path);
    for (int k = 0; k < 8; k++) fit_flips(k);
    stale = 1'b1;
    $display("sram16x16 model: corner %s at %0.3f V, parameters from %s", corner, vdd_v, params_path);
  endtask

  // seed of a die
  // Icarus's normal draws follow a linear congruence, so neighbouring seeds give nearly the same
  // first draws. The die number is mixed first (the finaliser of MurmurHash3).
  function automatic int seed_of(input int number);
    logic [31:0] mixed;
    mixed = number;
    mixed = mixed ^ (mixed >> 16);
    mixed = mixed * 32'h85ebca6b;
    mixed = mixed ^ (mixed >> 13);
    mixed = mixed * 32'hc2b2ae35;
    mixed = mixed ^ (mixed >> 16);
    return int'(mixed);
  endfunction

  function automatic real largest_read_z();
    real largest;
    largest = read_z[0];
    for (int i = 1; i < 256; i++) if (read_z[i] > largest) largest = read_z[i];
    return largest;
  endfunction

  function automatic real largest_write_z();
    real largest;
    largest = write_z[0];
    for (int i = 1; i < 256; i++) if (write_z[i] > largest) largest = write_z[i];
    return largest;
  endfunction

  function automatic real largest_sense_z();
    real largest;
    largest = 0.0;
    for (int b = 0; b < 16; b++) begin
      if (sense_z[b] > largest) largest = sense_z[b];
      if (-sense_z[b] > largest) largest = -sense_z[b];
    end
    return largest;
  endfunction

  // draw a die: read and write offsets of every cell, and the offset of every column's amplifier
  // Pinned, the weakest reader and writer sit at exactly three sigma and the largest amplifier
  // offset at six, the closed form's cells.
  task automatic draw_die(input int number, input bit pin);
    int seed;
    real read_scale, write_scale, sense_scale;
    die = number;
    pinned = pin;
    seed = seed_of(number);
    for (int i = 0; i < 256; i++) read_z[i] = $dist_normal(seed, 0, 1000000) / 1.0e6;
    for (int i = 0; i < 256; i++) write_z[i] = $dist_normal(seed, 0, 1000000) / 1.0e6;
    for (int b = 0; b < 16; b++) sense_z[b] = $dist_normal(seed, 0, 1000000) / 1.0e6;
    if (pin) begin
      read_scale = WEAKEST_Z / largest_read_z();
      write_scale = WEAKEST_Z / largest_write_z();
      sense_scale = SENSE_SIGMAS / largest_sense_z();
      for (int i = 0; i < 256; i++) begin
        read_z[i] *= read_scale;
        write_z[i] *= write_scale;
      end
      for (int b = 0; b < 16; b++) sense_z[b] *= sense_scale;
    end
    stale = 1'b1;
  endtask

  // lose the stored data and start VWL from ground, as after a power-up
  task automatic power_up();
    for (int w = 0; w < 16; w++) memory[w] = 'x;
    vwl_from = 0.0;
    vwl_since = $realtime;
    vwl_code_known = !$isunknown(TRIM);
    if (vwl_code_known) vwl_code = TRIM;
    q_serial++;
    Q = 'x;
  endtask

  // equations of the cell and the periphery
  function automatic real vwl_at(input real t);
    if (t <= vwl_since) return vwl_from;
    return vwl_load_v[vwl_code] + (vwl_from - vwl_load_v[vwl_code]) * $exp(-(t - vwl_since) / tau_ns);
  endfunction

  function automatic bit vwl_settled(input real t);
    real distance;
    distance = vwl_at(t) - vwl_load_v[vwl_code];
    return vwl_code_known && distance < SETTLED_V && distance > -SETTLED_V;
  endfunction

  function automatic real flip_time(input real trip, input int k, input bit stress);
    if (stress) begin
      if (stress_never[k] || trip <= stress_cliff_mv[k]) return NEVER_NS;
      return stress_a[k] + stress_c[k] / (trip - stress_cliff_mv[k]);
    end
    if (flip_never[k] || trip <= cliff_mv[k]) return NEVER_NS;
    return flip_a[k] + flip_c[k] / (trip - cliff_mv[k]);
  endfunction

  function automatic bit write_fails(input real offset, input int k, input bit stress);
    real trip;
    trip = wtp_mv[k] - offset * wtp_sigma_mv[k];
    return trip < 0.0 || flip_time(trip, k, stress) > (stress ? pulse_stress_ns[k] : pulse_ns[k]);
  endfunction

  function automatic bit read_flips(input real offset, input int k);
    return snm_mv[k] - offset * snm_sigma_mv[k] < 0.0;
  endfunction

  // a positive offset pulls the latch towards 1
  function automatic bit sense_wrong(input int b, input logic value, input int k);
    real offset;
    offset = sense_z[b] * sa_sigma_mv;
    return value === 1'b1 ? -offset > split_mv[k] : value === 1'b0 && offset > split_mv[k];
  endfunction

  // judge every cell and column of the die at every code, once for each die and corner
  task automatic evaluate();
    stale = 1'b0;
    for (int k = 0; k < 8; k++) begin
      for (int i = 0; i < 256; i++) begin
        write_fail[0][k][i] = write_fails(write_z[i], k, 1'b0);
        write_fail[1][k][i] = write_fails(write_z[i], k, 1'b1);
        read_flip[k][i] = read_flips(read_z[i], k);
      end
      for (int b = 0; b < 16; b++) begin
        sense_wrong_0[k][b] = sense_wrong(b, 1'b0, k);
        sense_wrong_1[k][b] = sense_wrong(b, 1'b1, k);
      end
    end
  endtask

  function automatic real access_time(input int k);
    return t_clk_ns + t_wl_ns[k] + t_sense_ns[k] + t_out_ns;
  endfunction

  // report illegal use and make the result unknown
  task automatic illegal(input string reason);
    errors++;
    $display("sram16x16 model error: %s at %0.3f ns", reason, $realtime);
    q_serial++;
    Q = 'x;
  endtask

  task automatic spoil_written_word();
    if (CE === 1'b0 || WE === 1'b0) return;
    if ($isunknown(A))
      for (int w = 0; w < 16; w++) memory[w] = 'x;
    else
      memory[A] = 'x;
  endtask

  task automatic write_word(input logic [3:0] address, input logic [15:0] data, input int k, input bit stress);
    logic [15:0] fails;
    fails = write_fail[stress][k][address * 16 +: 16];
    memory[address] = (memory[address] & fails) | (data & ~fails);
  endtask

  task automatic read_word(input logic [3:0] address, input int k);
    logic [15:0] data;
    int serial;
    real delay;
    memory[address] = memory[address] ^ read_flip[k][address * 16 +: 16];
    data = memory[address] ^ ((~memory[address] & sense_wrong_0[k]) | (memory[address] & sense_wrong_1[k]));

    // drive Q after the access time, unless a later read or an error comes first
    q_serial++;
    serial = q_serial;
    delay = access_time(k);
    fork
      begin
        #(delay);
        if (serial == q_serial) Q = data;
      end
    join_none
  endtask

  initial begin
    int number;
    string path;
    errors = 0;
    q_serial = 0;
    vwl_from = 0.0;
    vwl_since = 0.0;
    vwl_code = 3'd0;
    vwl_code_known = 1'b0;
    Q = 'x;
    for (int w = 0; w < 16; w++) memory[w] = 'x;
    if (!$value$plusargs("die=%d", number)) number = SEED;
    draw_die(number, $test$plusargs("pinned"));
    if (!$value$plusargs({PARAMS_PLUSARG, "=%s"}, path))
      $fatal(1, "sram16x16 model error: no +%s=PATH given", PARAMS_PLUSARG);
    load_parameters(path);
  end

  // follow TRIM from the level it has reached
  always @(TRIM) begin
    vwl_from = vwl_at($realtime);
    vwl_since = $realtime;
    vwl_code_known = !$isunknown(TRIM);
    if (vwl_code_known) vwl_code = TRIM;
  end

  // check TRIM and STRESS against CE
  // The check waits for #0 because the controller's asynchronous reset lowers CE and changes
  // TRIM in the same time step, and CE must be read after both updates.
  always @(TRIM or STRESS) begin
    #0;
    if (CE === 1'b1) illegal("TRIM or STRESS changed while CE is high");
  end

  // lose the contents when the supply is wrong
  always @(VDD or VSS) begin
    if ($time > 0 && (VDD !== 1'b1 || VSS !== 1'b0)) begin
      for (int w = 0; w < 16; w++) memory[w] = 'x;
      illegal("VDD is not 1 or VSS is not 0");
    end
  end

  // access at the rising edge of CLK
  always @(posedge CLK) begin
    if (VDD !== 1'b1 || VSS !== 1'b0) begin
      for (int w = 0; w < 16; w++) memory[w] = 'x;
      illegal("VDD is not 1 or VSS is not 0 at a rising CLK");
    end else if ($isunknown(CE)) begin
      spoil_written_word();
      illegal("CE is unknown at a rising CLK");
    end else if (CE) begin
      if ($isunknown({WE, A, D, TRIM, STRESS})) begin
        spoil_written_word();
        illegal("WE, A, D, TRIM or STRESS unknown at a rising CLK with CE high");
      end else if (!vwl_settled($realtime)) begin
        spoil_written_word();
        illegal($sformatf("access %0.1f ns after a change of TRIM, before VWL has settled",
                          $realtime - vwl_since));
      end else if (WE) begin
        if (stale) evaluate();
        write_word(A, D, int'(TRIM), STRESS);
      end else begin
        if (stale) evaluate();
        read_word(A, int'(TRIM));
      end
    end
  end

endmodule
