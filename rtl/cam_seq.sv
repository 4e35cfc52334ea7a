// Sleep and wake sequencer of cam16x16, with the clock gate of its periphery.
module cam_seq (
  input  logic clk,
  input  logic rst_n,
  input  logic sleep,
  input  logic se,
  input  logic we,
  output logic gclk,
  output logic clamp,
  output logic hdr_sleep,
  output logic ready
);

  // Bit 1 is set in both awake states and bit 0 only in WAKE. No transition moves the two bits in
  // opposite directions, so ready and the SLEEP decode cannot glitch while the state changes.
  typedef enum logic [1:0] {
    SLEEP = 2'b00,
    WAKE  = 2'b11,
    READY = 2'b10
  } state_t;

  (* fsm_encoding = "none" *) state_t state;
  logic       reset_first;  // first synchroniser stage, on the rising edge
  logic       reset_n;      // internal reset, released on the falling edge that follows
  logic       gate_enable;
  logic       go_to_sleep;
  logic       sleep_late;   // sleep for the state register, behind a hold delay

  // CLOCK GATE
  // The sleep pin reaches the gate latch without a register, so a low sleep opens the gate while clk
  // is low and the first internal edge is the next clk edge. No register runs on the raw clk.
  // The gate also stays open until the reset synchroniser has released, so a reset taken in sleep
  // completes and the macro then sits in SLEEP with the clock stopped.
  assign gate_enable = (state != SLEEP) || !sleep || !reset_n;

`ifdef SYNTHESIS
  sky130_fd_sc_hd__dlclkp_1 clock_gate (.CLK(clk), .GATE(gate_enable), .GCLK(gclk));
`else
  logic gate_open;

  always_latch
    if (!clk) gate_open <= gate_enable;

  assign gclk = clk && gate_open;
`endif

  // RESET SYNCHRONISER
  // Two stages, the second on the falling edge: half a cycle settles the first stage, and the
  // sequencer leaves reset in time to wake on the next edge.
  always_ff @(posedge gclk or negedge rst_n)
    if (!rst_n) reset_first <= 1'b0;
    else        reset_first <= 1'b1;

  always_ff @(negedge gclk or negedge rst_n)
    if (!rst_n) reset_n <= 1'b0;
    else        reset_n <= reset_first;

  // STATE
  // The state register is clocked by gclk, which reaches it about 0.6 ns after clk at the slow corner, while the
  // pins hold for only 0.3 ns. sleep has one gate to the register, so it goes through a delay cell there. The clock
  // gate takes sleep directly.
`ifdef SYNTHESIS
  sky130_fd_sc_hd__dlygate4sd3_1 sleep_hold (.A(sleep), .X(sleep_late));
`else
  assign sleep_late = sleep;
`endif

  assign go_to_sleep = sleep_late && !se && !we;

  always_ff @(posedge gclk or negedge reset_n)
    if (!reset_n) state <= SLEEP;
    else
      case (state)
        SLEEP:       state <= WAKE;
        WAKE, READY:
          if (go_to_sleep) state <= SLEEP;
          else             state <= READY;
        default:     state <= SLEEP;
      endcase

  // CLAMP AND HEADER
  // The clamp register runs on the falling edge, after the write phase of the sleep-entry cycle has
  // ended, and the header only turns off once the clamps hold.
  always_ff @(negedge gclk or negedge reset_n)
    if (!reset_n) clamp <= 1'b1;
    else          clamp <= (state == SLEEP);

  assign hdr_sleep = clamp && (state == SLEEP);
  assign ready     = (state != SLEEP);

endmodule
