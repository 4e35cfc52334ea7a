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

All figures are from schematics with estimated wire loads (no layout is drawn yet), in the run of `make check` on a
clean clone of commit 5412517 (`signoff run signoff/cam16x16.toml -j 5`), except the model row and the figures
named below.

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| Search errors, whole macro | 0 | 0 | all five corners | met |
| Search errors at typical | 0 | 0 | tt | met |
| Match to one-mismatch margin at msen, after trim | at least 150 mV | 370 mV | fs (ss 375, tt 402, ff 497; sf timed out) | met where measured |
| Margin at the mid code (datasheet figure) | none | 375 to 503 mV | fs to ff | measured |
| Sense threshold sigma, 30 mismatch samples | at most 20 mV | 12.9 mV | tt | met |
| Search delay, clock edge to a valid vector | at most 3.0 ns | 2.96 ns | ss | met, 40 ps to spare |
| Search delay, stretch | at most 2.0 ns | 1.70 ns | tt | met (stretch) |
| Search energy, every word missing in all 16 bits | at most 8 pJ | 9.29 pJ | tt | missed, open |
| Wake to the first correct vector | at most 30 ns | 22.8 ns | ss (tt 21.4) | met |
| Retention current, all 256 bits held | at most 5 uA | 1.12 uA | ff | met |
| Matched-cell guard (project row) | at least 150 mV | 218 mV | fs, 1.98 V, 85 C | met |
| f - T and T - d at msen (project rows) | at least 75 mV | 214 and 133 mV | fs and ss | met |
| Wake and sleep-entry errors (project rows) | 0 | 0 | all five corners (sleep entry: four, sf timed out) | met where measured |
| Sequencer bench failures, reset unknowns | 0 | 0 and 0 | Icarus | met |
| Routed sequencer: setup slack, hold slack, violations | at least 0 | 0.097 ns, 0.049 ns, 0 | slow and fast Liberty | met |
| Model margin against the transistors | at most 15% | 11.0% | sf (tt 2.5, others 1.4 to 5.8) | met in `signoff sim` runs after the fix below |

That run ended SIGNOFF FAIL on three things. Later commits mend the first two, and the third is open:
- The model bench called a function of the margin bench that had been renamed. The call was restored, with a test,
  and `signoff sim signoff/cam16x16.toml model` then met the row at all five corners on commit 8c6a2a6.
- The margin bench and the sleep-entry bench at sf ran past their 20-minute limits with five whole-macro runs
  sharing the machine, so their rows at sf have no figure from that run. Memory was short, and sign-off now runs
  one simulation per 7 GB, with 60-minute limits on these two benches. Alone, the sleep-entry bench at sf had 0
  errors after 57 s of analysis (`signoff sim`). In an earlier `signoff sim` run of the margin bench at all five
  corners on the same circuits, sf met all its rows (margin 461 mV, f - T 273 mV, T - d 188 mV).
- search_energy_pj is missed and stands in signoff/pending.

The whole of `make check` was not run again after these changes. Open items are listed in signoff/pending, which
CI prints.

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
