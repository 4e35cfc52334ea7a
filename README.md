# cam16x16

cam16x16 is a 16-word by 16-bit binary content-addressable memory hard macro for the packet classifier of a network
chip, on SKY130 at 1.8 V (1.62 to 1.98 V, -40 to 85 C). It performs one search or one write per 10 ns clock cycle
and returns a 16-bit match vector. Between bursts it sleeps with its periphery powered down and its array powered,
so the stored words are kept.

Each cell is a 9T cell whose bit-match pulldown on the NOR match line is a high-Vt PMOS. A mismatched line falls
only to about |Vtp| above ground, and that limited swing is where the macro saves energy. An asymmetric, ratioed
sense amplifier reads each line against a reference precharged and floating with it. A replica match line, loaded
as a word with its mismatch at the far end and trimmed by a 3-bit load, fires the sense amplifiers. A
SystemVerilog sequencer gates the clock and the periphery supply in sleep.

## Block diagram

```
  key[15:0]        wdata[15:0]       addr[3:0]
     |                  |                |
  sl_driver x16    write_driver x16   wl_decoder
     | SL/SLB           | BL/BLB         | WL[15:0]
     v                  v                v
  +--------------------------------------------+  ML  +----------+
  | cam_array: 16 x cam_row                    |----->| match_sa |--> match[15:0]
  |   cam_row: 16 cam_cell, ml_precharge       |      |   x16    |
  +--------------------------------------------+      +----------+
  | replica_ml: own lines, far-end mismatch,   |-- msen ---^
  | trim[2:0] load, detector, msen latch       |
  +--------------------------------------------+
  clk --> cam_seq clock gate --> phase_gen --> lclk, pre_n, eval, wr, clr
  sleep, rst_n --> cam_seq --> clamp, ready, power_gate (VDD -> VDDP)
```

## Results

RESULTS_TABLE

## Set-up

On a fresh machine two commands do all the set-up:

```
make          # builds the sequencer netlist and runs the whole macro at typical (the function bench)
make check    # runs the tests and the sign-off of every configuration in signoff/
```

The project needs the SKY130 kit under `$PDK_ROOT`, ngspice, Yosys, Icarus Verilog, the OpenROAD flow under
`$FLOW_HOME`, pytest, and `signoff`, the sign-off command of this machine. `signoff run signoff/cam16x16.toml`
runs every bench at every corner of the locked limits and compares the project with them. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means every failing item is on the list of open items,
signoff/pending, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block; cam_row, cam_array and cam16x16 are generated level netlists |
| rtl/ | the sequencer cam_seq and its testbenches |
| benches/ | ngspice decks and the Python command benches (margin, model); block decks under benches/blocks |
| model/ | the Python model of match margin, droop and sense threshold |
| scripts/ | generators of the level netlists and decks, synthesis, the cell sweep, the logic and flow benches |
| flow/ | the OpenROAD flow configuration of the sequencer |
| signoff/ | the configuration, its locked limits and the list of open items |
| tests/ | pytest tests, planted faults (tests/faults) and small inputs (tests/cases) |
| doc/ | datasheet, design review table and design notes |

Useful targets besides the two above: `make cell-sweep` (pulldown length and compare width), `make blocks` (write
and power-gate block decks at five corners), `make logic-bench`, `make flow-bench`, and `make levels` and
`make benches`, which rewrite the generated netlists and decks.
