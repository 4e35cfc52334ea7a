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
  clk --> phase_gen --> lclk, wclk, pre_n, eval, wr, clr (gated by clamp)
  clk --> cam_seq clock gate --> gclk --> phase_gen's late edge, cam_seq's registers
  sleep, rst_n --> cam_seq --> clamp, ready, power_gate (VDD -> VDDP)
```

## Results

All figures are from schematics with estimated wire loads (no layout is drawn yet), in the run of `make check` on a
clean clone of commit 1de1682 (`signoff run signoff/cam16x16.toml -j 4` on eight cores, about 110 minutes in all).

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| Search errors, whole macro | 0 | 0 | all five corners | met |
| Search errors at typical | 0 | 0 | tt | met |
| Match to one-mismatch margin at msen, after trim | at least 150 mV | 370 mV | fs (ss 374, tt 397, sf 461, ff 488) | met |
| Margin at the mid code (datasheet figure) | none | 375 to 497 mV | fs to ff | measured |
| Trim code that the rule picks, held by the decks (project row) | exactly 2 | 2 | all five corners | met |
| Sense threshold sigma, 30 mismatch samples | at most 20 mV | 13.4 mV | tt | met |
| Search delay, clock edge to a valid vector | at most 3.0 ns | 2.955 ns | ss | met, 45 ps to spare |
| Search delay, stretch | at most 2.0 ns | 1.70 ns | tt | met (stretch) |
| Search energy, every word missing in all 16 bits | at most 8 pJ | 9.29 pJ | tt | missed, open |
| Wake to the first correct vector | at most 30 ns | 22.8 ns | ss (tt 21.4, ff 21.0, fs 21.8; sf timed out) | met where measured |
| Retention current, all 256 bits held | at most 5 uA | 1.12 uA | ff (VDDP from 0.9 V; 0.93 uA from 0 V) | met |
| Matched-cell guard (project row) | at least 150 mV | 218 mV | fs, 1.98 V, 85 C | met |
| f - T and T - d at msen (project rows) | at least 75 mV | 215 and 133 mV | fs and ss | met |
| Wake and sleep-entry errors (project rows) | 0 | 0 | tt, ss, ff, fs (sf timed out) | met where measured |
| Sequencer bench failures, reset unknowns | 0 | 0 and 0 | Icarus | met |
| Routed sequencer: setup slack, hold slack, violations | at least 0 | 0.097 ns, 0.049 ns, 0 | slow and fast Liberty | met |
| Model margin against the transistors | at most 15% | 11.2% | sf (tt 3.3, ss 1.6, ff 6.5, fs 7.0) | met |

The wake bench at sf ran past its 45-minute limit in that run, so wake_ns, wake_errors and sleep_entry_errors
have no figure at sf from it. Its operating point alone took about 30 minutes at sf, where the whole wake run at tt took 19. The
bench now has 90 minutes, and sign-off runs five simulations at a time on this machine instead of four. The wake deck at sf had not been run to its end with the operating point when this was
written. search_energy_pj is missed and stands in signoff/pending with the other open items, which CI prints.

Sign-off holds 12 whole-macro runs of about 3.8 GB each, 10 runs of the array and many small decks. Each
whole-macro run spends about 200 s reading the macro in before its first time point, and the two decks that start
asleep also solve an operating point. The note on sign-off run time gives the costs and what was done about them;
on a machine with two cores the check would not finish in two hours.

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
