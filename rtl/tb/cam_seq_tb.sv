// Self-checking testbench of cam_seq against a cycle model of its sleep and wake sequences.
`timescale 1ns / 1ps

module cam_seq_tb;

  localparam real PERIOD = 10.0;
  localparam int RANDOM_CYCLES = 4000;
  localparam int SEED = 20261221;

  localparam int M_SLEEP = 0;
  localparam int M_WAKE = 1;
  localparam int M_READY = 2;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic sleep = 1'b1;
  logic se = 1'b0;
  logic we = 1'b0;
  wire  gclk, clamp, hdr_sleep, ready;

  cam_seq dut (.*);

  int failures = 0;
  int seed = SEED;
  int cycle = 0;
  int executed = 0;
  int refused = 0;
  int wakes = 0;
  int sleeps = 0;
  int resets_in[3] = '{0, 0, 0};

  // MODEL
  int   model_state = M_SLEEP;
  logic model_clamp = 1'b1;
  int   model_sync = 0;   // synchroniser stages set since reset release: 1 after a rising edge, 2 after the fall
  logic model_fired = 1'b0;

  // Sampled just before each rising edge
  logic pre_sleep, pre_se, pre_we, pre_rst_n, pre_ready, pre_clamp;
  int   pre_state;
  realtime last_rise = 0.0;
  int   gclk_edges = 0;

  task automatic fail(input string what);
    failures++;
    $display("FAIL %0t cycle %0d: %s (model state %0d clamp %b)", $realtime, cycle, what,
             model_state, model_clamp);
  endtask

  task automatic expect_outputs(input string when, input logic gclk_expected);
    logic ready_expected, hdr_expected;
    ready_expected = (model_state != M_SLEEP);
    hdr_expected = model_clamp && (model_state == M_SLEEP);
    if (gclk !== gclk_expected) fail($sformatf("%s: gclk %b, expected %b", when, gclk, gclk_expected));
    if (ready !== ready_expected) fail($sformatf("%s: ready %b, expected %b", when, ready, ready_expected));
    if (clamp !== model_clamp) fail($sformatf("%s: clamp %b, expected %b", when, clamp, model_clamp));
    if (hdr_sleep !== hdr_expected)
      fail($sformatf("%s: hdr_sleep %b, expected %b", when, hdr_sleep, hdr_expected));
    if (hdr_sleep === 1'b1 && clamp !== 1'b1) fail($sformatf("%s: header off with clamps released", when));
  endtask

  // Asynchronous reset assertion
  always @(negedge rst_n) begin
    resets_in[model_state]++;
    model_state = M_SLEEP;
    model_clamp = 1'b1;
    model_sync = 0;
    #0.1;
    if (clamp !== 1'b1 || hdr_sleep !== 1'b1 || ready !== 1'b0)
      fail($sformatf("reset: clamp %b hdr_sleep %b ready %b", clamp, hdr_sleep, ready));
  end

  // Internal edges only at clk rising edges
  always @(posedge gclk) begin
    gclk_edges++;
    if ($realtime != last_rise) fail($sformatf("gclk rose %0.3f ns after the clk edge", $realtime - last_rise));
  end

  // CLOCK AND CHECKS
  initial begin : clock_and_checks
    #(PERIOD / 2 - 0.1);
    forever begin
      pre_sleep = sleep;
      pre_se = se;
      pre_we = we;
      pre_rst_n = rst_n;
      pre_ready = ready;
      pre_clamp = clamp;
      pre_state = model_state;

      #0.1;
      clk = 1'b1;
      last_rise = $realtime;
      cycle++;
      model_fired = (model_state != M_SLEEP) || !pre_sleep || (model_sync < 2);
      if (model_fired) begin
        if (model_sync == 2)
          case (model_state)
            M_SLEEP: begin
              model_state = M_WAKE;
              wakes++;
            end
            default:
              if (pre_sleep && !pre_se && !pre_we) begin
                model_state = M_SLEEP;
                sleeps++;
              end else model_state = M_READY;
          endcase
        if (pre_rst_n && model_sync == 0) model_sync = 1;
      end

      #1.0;
      expect_outputs("after rise", model_fired);

      // The phase generator refuses a command while clamp is high
      if (pre_se || pre_we) begin
        logic macro_runs;
        macro_runs = (gclk === 1'b1) && (pre_clamp === 1'b0);
        if (macro_runs !== pre_ready)
          fail($sformatf("command se %b we %b ran %b with ready %b before the edge", pre_se, pre_we,
                         macro_runs, pre_ready));
        if (pre_state != M_SLEEP) executed++;
        else refused++;
      end

      #(PERIOD / 2 - 1.0);
      clk = 1'b0;
      if (model_fired) model_clamp = (model_sync == 2) ? (model_state == M_SLEEP) : 1'b1;
      if (model_fired && model_sync == 1 && rst_n) model_sync = 2;

      #1.0;
      expect_outputs("after fall", 1'b0);
      #(PERIOD / 2 - 1.1);
    end
  end

  // Bounded run in case a sequence waits for an edge that never comes
  initial begin : watchdog
    #(PERIOD * (RANDOM_CYCLES + 500));
    fail("sequences did not finish");
    $display("failures = %0d", failures);
    $finish;
  end

  // STIMULUS HELPERS
  task automatic wait_edges(input int count);
    repeat (count) @(posedge clk);
  endtask

  task automatic after_edge(input real delay);
    @(posedge clk);
    #(delay);
  endtask

  task automatic command(input logic search, input logic write, input logic sleep_level);
    after_edge(0.3);
    se = search;
    we = write;
    sleep = sleep_level;
  endtask

  task automatic wake_from_sleep;
    after_edge(0.3);
    sleep = 1'b0;
  endtask

  task automatic require(input logic condition, input string what);
    if (!condition) fail(what);
  endtask

  function automatic int draw(input int limit);
    return $unsigned($random(seed)) % limit;
  endfunction

  // SEQUENCES
  initial begin : sequences
    realtime fall_time, e0_time;
    int edges_before;

    $timeformat(-9, 2, " ns", 10);

    // Reset with sleep high: one edge releases the synchroniser, then the gate closes
    #1.0 rst_n = 1'b0;
    #22.0 rst_n = 1'b1;
    edges_before = gclk_edges;
    wait_edges(4);
    require(gclk_edges == edges_before + 1, "gclk not stopped in sleep one edge after reset");

    // First wake
    wake_from_sleep;
    wait_edges(4);
    require(ready === 1'b1, "not ready four edges after the first wake");

    // Sleep entry and E0 timing
    command(1'b0, 1'b0, 1'b1);
    wait_edges(3);
    require(clamp === 1'b1 && hdr_sleep === 1'b1, "no sleep after an idle edge with sleep");
    after_edge(0.3);
    sleep = 1'b0;
    fall_time = $realtime;
    edges_before = gclk_edges;
    @(posedge gclk);
    e0_time = $realtime;
    require(e0_time - fall_time > 9.69 && e0_time - fall_time < 9.71,
            $sformatf("E0 came %0.3f ns after sleep fell", e0_time - fall_time));
    #1.0;
    require(gclk_edges == edges_before + 1, "gclk edge before E0");
    require(ready === 1'b1 && hdr_sleep === 1'b0 && clamp === 1'b1, "WAKE outputs at E0");
    #5.0;
    require(clamp === 1'b0, "clamps not released at the falling edge of E0");

    // Search at E1 and commands with sleep
    se = 1'b1;
    edges_before = executed;
    after_edge(1.5);
    require(executed == edges_before + 1, "search at E1 not executed");
    we = 1'b1;
    sleep = 1'b1;
    after_edge(0.3);
    se = 1'b0;
    after_edge(0.3);
    require(ready === 1'b1, "sleep taken on a write edge");
    se = 1'b1;
    we = 1'b0;
    after_edge(0.3);
    se = 1'b0;
    @(posedge clk);
    #1.0;
    require(ready === 1'b0 && clamp === 1'b0, "sleep entry edge after the last command");
    #5.0;
    require(clamp === 1'b1 && hdr_sleep === 1'b1, "clamps not engaged at the falling edge");

    // Commands while not ready, then a command on E0
    command(1'b1, 1'b0, 1'b1);
    command(1'b1, 1'b1, 1'b1);
    command(1'b0, 1'b1, 1'b0);
    wait_edges(2);
    command(1'b0, 1'b0, 1'b0);

    // Sleep pin toggling inside a cycle while asleep
    command(1'b0, 1'b0, 1'b1);
    wait_edges(3);
    edges_before = gclk_edges;
    after_edge(0.5);
    sleep = 1'b0;
    #3.0 sleep = 1'b1;
    @(negedge clk);
    #1.0 sleep = 1'b0;
    #2.0 sleep = 1'b1;
    wait_edges(2);
    require(gclk_edges == edges_before, "a low sleep pulse that ended before the edge woke the macro");
    after_edge(6.0);
    sleep = 1'b0;
    #4.5 sleep = 1'b1;
    wait_edges(2);
    require(gclk_edges == edges_before + 2, "a low sleep held over the edge did not wake the macro");

    // Reset in every state
    after_edge(2.0);
    rst_n = 1'b0;
    #4.0 rst_n = 1'b1;
    sleep = 1'b0;
    wait_edges(5);
    after_edge(7.0);
    rst_n = 1'b0;
    #1.0 rst_n = 1'b1;
    wait_edges(3);
    #2.0 rst_n = 1'b0;
    #12.0 rst_n = 1'b1;
    wait_edges(4);

    // Random traffic
    // Inputs only change from 0.3 ns after an edge until 0.85 ns before the next, so the model's
    // samples 0.1 ns ahead of the edge are the values the gate latch and the registers see.
    repeat (RANDOM_CYCLES) begin
      after_edge(0.3 + draw(80) / 10.0);
      case (draw(8))
        0, 1: sleep = ~sleep;
        2: begin
          sleep = 1'b0;
          #(draw(8) / 10.0 + 0.15) sleep = 1'b1;
        end
        default: ;
      endcase
      se = (draw(3) == 0);
      we = (draw(4) == 0);
      if (draw(100) == 0) begin
        rst_n = 1'b0;
        after_edge(0.33 + draw(80) / 10.0);
        rst_n = 1'b1;
      end
    end
    wait_edges(2);

    $display("executed %0d refused %0d wakes %0d sleeps %0d resets in SLEEP %0d WAKE %0d READY %0d",
             executed, refused, wakes, sleeps, resets_in[M_SLEEP], resets_in[M_WAKE], resets_in[M_READY]);
    if (resets_in[M_SLEEP] == 0 || resets_in[M_WAKE] == 0 || resets_in[M_READY] == 0)
      fail("reset not applied in every state");
    if (wakes < 10 || sleeps < 10 || refused == 0) fail("random traffic too thin");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
