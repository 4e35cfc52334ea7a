// Behavioural model of the cam16x16 macro at its pins, cycle for cycle.
module cam16x16_model (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        sleep,
  input  logic        se,
  input  logic [15:0] key,
  input  logic        we,
  input  logic [3:0]  addr,
  input  logic [15:0] wdata,
  input  logic [2:0]  trim,   // moves only the sense time, so the model leaves it open
  output logic [15:0] match,
  output logic        ready
);

  logic        gclk;
  logic        clamp;
  logic [15:0] words [16];   // unknown until written, then kept through sleep and reset
  logic [15:0] hits;

  // SEQUENCER
  // The macro's own RTL, so sleep, wake, ready and the clock gate behave exactly as in the netlist.
  cam_seq sequencer (
    .clk(clk), .rst_n(rst_n), .sleep(sleep), .se(se), .we(we),
    .gclk(gclk), .clamp(clamp), .hdr_sleep(), .ready(ready)
  );

  // WRITE
  // Every command decode in the periphery includes clamp, so an edge taken while clamp is high (reset, sleep and
  // the wake edge E0) changes nothing.
  always_ff @(posedge gclk)
    if (!clamp && we) words[addr] <= wdata;

  // SEARCH
  always_comb
    for (int word = 0; word < 16; word++) hits[word] = (words[word] == key);

  // MATCH HOLD
  // The sense amplifiers' hold latches keep the vector until the next search. A write leaves it and a write with a
  // search clears it. clamp holds it low, so a reset clears it at once, a sleep at the falling edge of the entry
  // cycle, and it stays low after wake until the first search.
  always_ff @(posedge gclk or posedge clamp)
    if (clamp)           match <= '0;
    else if (se && we)   match <= '0;
    else if (se)         match <= hits;

endmodule
