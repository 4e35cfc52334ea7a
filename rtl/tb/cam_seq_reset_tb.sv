// Reset test of cam_seq: every output must be known once reset has met settled inputs.
`timescale 1ns / 1ps

module cam_seq_reset_tb;

  localparam int CASES = 8;   // every value of sleep, se and we
  localparam real PERIOD = 10.0;

  logic clk;
  logic rst_n;
  logic [CASES-1:0] sleep, se, we;
  wire  [CASES-1:0] gclk, clamp, hdr_sleep, ready;

  int unknowns = 0;
  int checks = 0;

  for (genvar i = 0; i < CASES; i++) begin : dut
    cam_seq seq (
      .clk(clk), .rst_n(rst_n), .sleep(sleep[i]), .se(se[i]), .we(we[i]),
      .gclk(gclk[i]), .clamp(clamp[i]), .hdr_sleep(hdr_sleep[i]), .ready(ready[i])
    );
  end

  task automatic count_unknowns(input string when);
    logic [3:0] outputs;
    for (int i = 0; i < CASES; i++) begin
      outputs = {gclk[i], clamp[i], hdr_sleep[i], ready[i]};
      checks++;
      for (int bit_index = 0; bit_index < 4; bit_index++)
        if ($isunknown(outputs[bit_index])) begin
          unknowns++;
          $display("UNKNOWN %0t %s: case %0d output %s = %b", $realtime, when, i,
                   bit_index == 3 ? "gclk" : bit_index == 2 ? "clamp" : bit_index == 1 ? "hdr_sleep" : "ready",
                   outputs[bit_index]);
        end
    end
  endtask

  task automatic clock_cycle(input string when);
    clk = 1'b1;
    #1.0 count_unknowns({when, ", clk high"});
    #(PERIOD / 2 - 1.0) clk = 1'b0;
    #1.0 count_unknowns({when, ", clk low"});
    #(PERIOD / 2 - 1.0);
  endtask

  initial begin
    $timeformat(-9, 2, " ns", 10);

    // Unknown inputs, then reset
    // clk starts low because an X to 0 step on clk would count as a falling edge and could hide an
    // unreset register.
    clk = 1'b0;
    rst_n = 1'bx;
    sleep = 'x;
    se = 'x;
    we = 'x;
    #2.0 rst_n = 1'b0;
    #18.0;

    // Inputs settle with reset held
    for (int i = 0; i < CASES; i++) {sleep[i], se[i], we[i]} = 3'(i);
    #(PERIOD / 2);
    count_unknowns("settled, clk low");
    clock_cycle("in reset");

    // Release and run
    rst_n = 1'b1;
    repeat (6) clock_cycle("after release");
    sleep = ~sleep;
    repeat (4) clock_cycle("sleep inverted");

    $display("checks %0d", checks);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
