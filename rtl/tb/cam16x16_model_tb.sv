// Testbench of cam16x16_model on the commands and expected vectors of the macro's function and wake benches.
`timescale 1ns / 1ps

module cam16x16_model_tb;

  localparam int MAX_COMMANDS = 256;
  localparam int WORDS = 16;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        sleep = 1'b0;
  logic        se = 1'b0;
  logic [15:0] key = '0;
  logic        we = 1'b0;
  logic [3:0]  addr = '0;
  logic [15:0] wdata = '0;
  logic [2:0]  trim = 3'd2;
  wire  [15:0] match;
  wire         ready;

  cam16x16_model dut (.*);

  // TIMING, from the stimulus file
  real period, first_edge, reset_end, change, setup, sleep_setup, hold, late_read, early_read;
  real origin;   // time 0 of the bench being run

  // COMMANDS OF ONE BENCH
  string       name;
  int          count;
  int          windowed;      // inputs carry their value only inside the setup and hold window
  int          first_command;
  logic [15:0] preload [WORDS];
  logic        cmd_sleep [MAX_COMMANDS];
  real         cmd_sleep_ns [MAX_COMMANDS];   // after the previous edge
  logic        cmd_se [MAX_COMMANDS];
  logic        cmd_we [MAX_COMMANDS];
  logic [15:0] cmd_key [MAX_COMMANDS];
  logic [3:0]  cmd_addr [MAX_COMMANDS];
  logic [15:0] cmd_wdata [MAX_COMMANDS];
  logic        cmd_checked [MAX_COMMANDS];
  logic [15:0] cmd_expect [MAX_COMMANDS];

  int vectors;
  int errors;

  function automatic real edge_at(input int index);
    return origin + first_edge + index * period;
  endfunction

  task automatic wait_until(input real when);
    if (when > $realtime) #(when - $realtime);
  endtask

  task automatic apply(input int index, input logic inverted);
    se    = cmd_se[index] ^ inverted;
    we    = cmd_we[index] ^ inverted;
    key   = cmd_key[index] ^ {16{inverted}};
    addr  = cmd_addr[index] ^ {4{inverted}};
    wdata = cmd_wdata[index] ^ {16{inverted}};
  endtask

  // BENCH PROCESSES
  task automatic run_clock;
    for (int index = 0; index < count; index++) begin
      wait_until(edge_at(index));
      clk = 1'b1;
      wait_until(edge_at(index) + period / 2);
      clk = 1'b0;
    end
  endtask

  task automatic run_reset;
    rst_n = 1'b0;
    wait_until(origin + reset_end);
    rst_n = 1'b1;
  endtask

  // Plain commands move change ns after the previous edge, except sleep, which moves at its own time. Windowed
  // commands carry the complement from the falling edge before and their value only inside the window.
  task automatic run_inputs;
    for (int index = 0; index < count; index++)
      if (windowed != 0 && index >= first_command) begin
        wait_until(index == first_command ? edge_at(index - 1) + hold : edge_at(index) - period / 2);
        sleep = !cmd_sleep[index];
        apply(index, 1'b1);
        wait_until(edge_at(index) - sleep_setup);
        sleep = cmd_sleep[index];
        wait_until(edge_at(index) - setup);
        apply(index, 1'b0);
        wait_until(edge_at(index) + hold);
        sleep = !cmd_sleep[index];
        apply(index, 1'b1);
      end else if (index == 0) begin
        sleep = cmd_sleep[0];
        apply(0, 1'b0);
      end else fork
        begin
          wait_until(edge_at(index - 1) + change);
          apply(index, 1'b0);
        end
        begin
          wait_until(edge_at(index - 1) + cmd_sleep_ns[index]);
          sleep = cmd_sleep[index];
        end
      join
  endtask

  // A vector is wrong when either read differs from the expected one.
  task automatic run_reads;
    logic [15:0] early, late;
    for (int index = 0; index < count; index++)
      if (cmd_checked[index]) begin
        wait_until(edge_at(index) + early_read);
        early = match;
        wait_until(edge_at(index) + late_read);
        late = match;
        vectors++;
        if (early !== cmd_expect[index] || late !== cmd_expect[index]) begin
          errors++;
          $display("WRONG %s command %0d: match %h at %0.1f ns and %h at %0.1f ns, expected %h", name, index,
                   early, early_read, late, late_read, cmd_expect[index]);
        end
      end
  endtask

  // STIMULUS FILE
  task automatic read_bench(input int file);
    int fields;
    fields = $fscanf(file, " %s %d %d %d", name, count, windowed, first_command);
    if (fields != 4 || count < 1 || count > MAX_COMMANDS) $fatal(1, "bad bench header");
    for (int word = 0; word < WORDS; word++)
      if ($fscanf(file, " %h", preload[word]) != 1) $fatal(1, "bench %s: bad preload word %0d", name, word);
    for (int index = 0; index < count; index++) begin
      fields = $fscanf(file, " %b %f %b %b %h %h %h %b %h", cmd_sleep[index], cmd_sleep_ns[index], cmd_se[index],
                       cmd_we[index], cmd_key[index], cmd_addr[index], cmd_wdata[index], cmd_checked[index],
                       cmd_expect[index]);
      if (fields != 9) $fatal(1, "bench %s: bad command %0d", name, index);
    end
  endtask

  // The array is loaded behind the ports, as the decks set the cells' initial conditions.
  task automatic run_bench;
    origin = $realtime;
    for (int word = 0; word < WORDS; word++) dut.words[word] = preload[word];
    vectors = 0;
    errors = 0;
    fork
      run_clock;
      run_reset;
      run_inputs;
      run_reads;
    join
    wait_until(edge_at(count - 1) + period - 1.0);
    $display("result %s vectors %0d errors %0d", name, vectors, errors);
  endtask

  initial begin : benches
    string path, tag;
    int file;

    if (!$value$plusargs("stimulus=%s", path)) $fatal(1, "no +stimulus=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);
    if ($fscanf(file, " %s %f %f %f %f %f %f %f %f %f", tag, period, first_edge, reset_end, change, setup,
                sleep_setup, hold, late_read, early_read) != 10 || tag != "timing")
      $fatal(1, "no timing line in %s", path);

    forever begin
      if ($fscanf(file, " %s", tag) != 1) $fatal(1, "%s ends without an end line", path);
      if (tag == "end") break;
      if (tag != "bench") $fatal(1, "unexpected %s in %s", tag, path);
      read_bench(file);
      run_bench;
    end

    $fclose(file);
    $display("done");
    $finish;
  end

endmodule
