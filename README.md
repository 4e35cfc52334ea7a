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

The unit row (16 cells, the match-line precharge and the sense amplifier) is drawn and extracted; every other block
is still a schematic with estimated wire loads, and the sequencer's kit cells come from the kit's schematic netlists,
which carry no junction or wiring capacitance. In every whole-macro run each of the 16 words is the extracted row.
All figures are from the run of `make check` on a clean clone of commit 57eb2bf with an empty HOME (`.ci/run` held
to two cores, two simulations at a time, 86.2 minutes, 171 minutes of CPU). `signoff run signoff/cam16x16.toml` ended
SIGNOFF OPEN, with only the search energy failing, which is on the list of open items, and
`signoff run signoff/cam_row.toml` ended SIGNOFF PASS.

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| Drawn row: DRC (KLayout and Magic), LVS, extraction | clean, match | clean, match, 544 um2 | cam_row | met |
| Search errors, whole macro | 0 | 0 | all five corners | met |
| Search errors at typical | 0 | 0 | tt | met |
| Search errors read 3.0 ns after the clk pin (project row) | 0 | 0 | all five corners | met |
| Match to one-mismatch margin at msen, after trim | at least 150 mV | 258.4 mV | ss (tt 393.1, fs 381.0, sf 419.7, ff 532.0) | met |
| The same margin on the drawn row alone, cam_row | at least 150 mV | 258.5 mV | ss (tt 393.2, fs 380.7, sf 419.8, ff 532.1) | met |
| Margin at the mid code (datasheet figure) | none | 260.5 to 534.4 mV | ss to ff | measured |
| Trim code that the rule picks, held by the decks (project row) | exactly 2 | 2 | all five corners | met |
| Sense threshold sigma, 30 mismatch samples | at most 20 mV | 11.3 mV | tt, pre_n and msen from 0.1 ns edges through 200 ohm, faster than the macro's own, whose edges give a larger sigma | met |
| f - T and T - d at msen (project rows) | at least 75 mV | 148.3 and 110.1 mV | ss | met |
| f - T with every block's mismatch, mean less 3 sigma of 30 samples (project row) | at least 75 mV | 101.7 mV | ss (tt 156.2, fs 198.6, ff 231.7) | met |
| T - d with every block's mismatch, mean less 3 sigma of 30 samples (project row) | at least 75 mV | 85.8 mV | ss (fs 113.2, tt 164.2, ff 221.8) | met |
| Search delay, clock edge to a valid vector | at most 3.0 ns | 2.698 ns | ss | met |
| Search delay, stretch | at most 2.0 ns | 1.678 ns | tt | met (stretch) |
| Search energy, every word missing in all 16 bits | at most 8 pJ | 8.34 pJ | tt | open |
| Setup and hold bench errors and msen errors (project rows) | 0 | 0 and 0 | all five corners | met |
| Setup and hold that the pins had in that bench (project rows) | at most 0.5 and 0.3 ns | 0.495 and 0.286 ns | ss and sf | met |
| Wake to the first correct vector | at most 30 ns | 22.61 ns | ss (tt 21.52, ff 21.12, fs 21.94, sf 21.33) | met |
| Wake and sleep-entry errors (project rows) | 0 | 0 | all five corners | met |
| Retention current, all 256 bits held | at most 5 uA | 0.953 uA | ff (VDDP from 0.9 V), without the kit cells' junction and wiring capacitance, which raises it | met |
| Matched-cell guard (project row) | at least 150 mV | 165.8 mV | fs, 1.98 V, 85 C | met |
| Sequencer bench failures, reset unknowns | 0 | 0 and 0 | Icarus | met |
| Routed sequencer: setup slack, hold slack, violations | at least 0 | 0.097 ns, 0.049 ns, 0 | slow and fast Liberty | met |
| Model margin against the transistors, model timing from block runs | at most 15% | 6.65% | ss (tt 4.59, ff 1.51, fs 6.04, sf 5.84) | met |
| Model's trim unit on the replica line (project row) | 3 to 5 fF | 3.886 fF | tt | met |
| Behavioural model against the function and wake vectors, Icarus (project row) | 0 | 0 | 32 vectors | met |

The drawn row's own margin comes from a bench of two drawn rows whose inputs replay what the macro's schematic
periphery hands a row at each corner (the note on the drawn row). Since the first drawing, the bit cell's wires were
moved off their neighbours (match line 14.2 fF, search lines 0.84 fF a row), the search-line drivers were sized for
the lighter lines, the sense amplifier's latch outputs got a shield and a longer latch NMOS (the threshold's sigma
fell from 21.4 to 11.3 mV on the sense bench), msen is held back by two slow inverters after the replica (0.47 ns at
ss, read first in the design review's section on the sense enable delay), and the sense amplifier's width ratio is
0.70. The search energy fell from 9.48 to 9.17 pJ on the drawn row (three attempts, in the note on the drawn row),
and then to 8.34 pJ with three sizing attempts on the whole macro: compare devices 0.42 um wide, which take the
matched-cell guard from 205.5 to 165.8 mV, search-line drivers of 1.5 and 2.0 um, and smaller select gates on eval.
It is still over its 8 pJ row; the note on search energy by block gives the split after each attempt and what is
left.

The planted faults (standard-Vt compare devices, caught by the guard bench; the replica's trim unit drawn at twice
its width, caught by the model's trim unit row; ready held low in WAKE, caught by the logic bench; the match-line
pulldown drawn without its high-Vt marker, caught by LVS) were caught in the same run, and
`signoff run signoff/cam_row.toml` ended SIGNOFF PASS. The other rows of the table were read from the same run. To
fit two cores, the wake bench matches every word with two searches, the retention bench averages the last 10 of 20
cycles, and the function deck limits its step to 0.2 ns (the notes on sign-off run time and solver accuracy). The
model now takes its timing from block runs of the periphery and the replica (the note on the match-line model). The
open items, which CI prints from signoff/pending, are the search energy and its room, the trim's small range, a wake
current budget at one crossing, the threshold's read time, the 200-sample T - d record, the sequencer's kit cells
without junction or wiring capacitance, the 30-minute aim for CI and the release run.

## Release

`signoff run --release` judges the release bars, where nothing may stand open. It ran on each configuration on a
clone of commit 9bc2115, after the sizing for the search energy (four simulations at a time on eight cores, 46.9
minutes and 183 minutes of CPU for cam16x16). cam_row ended SIGNOFF PASS. cam16x16 ended SIGNOFF FAIL on its one
open row, the search energy (8.34 pJ at tt against 8), so the macro is not released. An earlier release run on
commit 67fcd5d, before that sizing, ended the same way at 9.17 pJ. The output, with the notes left out:

```
$ signoff run signoff/cam_row.toml --release
signoff 1.6c: cam_row (analog, sky130); logs in build/signoff/cam_row
N/A   rebuilt      no [[rebuilt]] view is listed
N/A   lef          not laid out, so not checked: cam_cell, ml_precharge, match_sa; no block is handed over with a LEF
PASS  lock         2 of 2 items passed, 0 s
PASS  lvs          1 of 1 items passed, 1 s
PASS  pex          1 of 1 items passed, 1 s
PASS  drc          1 of 1 items passed, 4 s
PASS  spec         2 of 2 items passed, 7 s
N/A   goals        no [[goal]] has a bound
PASS  faults       1 of 1 items passed, 2 s
figures: cam_row.area_um2=544.13
SIGNOFF PASS cam_row: 6 passed; not applicable: lef, rebuilt, goals

$ signoff run signoff/cam16x16.toml --release
signoff 1.6c: cam16x16 (models, sky130); logs in build/signoff/cam16x16
N/A   rebuilt      no [[rebuilt]] view is listed
N/A   arcs         no Liberty is given, and [[spec]] rows judge the model: the macro is judged by its specification rows on transistor-level benches and has no Liberty view
N/A   logic        no Liberty is given, and [[spec]] rows judge the model: the macro is judged by its specification rows on transistor-level benches and has no Liberty view
N/A   liberty      no Liberty is given, and [[spec]] rows judge the model: the macro is judged by its specification rows on transistor-level benches and has no Liberty view
N/A   reference    no Liberty is given, and [[spec]] rows judge the model: the macro is judged by its specification rows on transistor-level benches and has no Liberty view
PASS  lock         2 of 2 items passed, 0 s
FAIL  spec         29 of 30 items passed, 2739 s
        fail search_energy_pj: 8.33794 pJ (at most 8) at tt [open: on the extracted row the search takes 8.34 pJ at tt against 8 (9.17 pJ before the attempts on the whole macro); three sizing attempts on the whole macro gave 8.69 pJ (compare devices 0.42 um), 8.59 pJ (search-line drivers 1.5 and 2.0 um) and 8.34 pJ (the select gates on eval), all kept; what is left is 2.7 pJ in the sense amplifiers' reset, about 1.4 pJ in the compare nodes, about 0.75 pJ in pre_n and its 33 precharge devices and 1.05 pJ in the replica and msen, and the next step is a change to the architecture (note on search energy by block, attempts and analysis; earlier attempts on the drawn row in the note on the drawn row)]
N/A   goals        no [[goal]] has a bound
PASS  faults       3 of 3 items passed, 76 s
SIGNOFF FAIL cam16x16 (not signed off): 2 passed; failed: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals
```

## Set-up

On a fresh machine two commands do all the set-up:

```
make          # builds the sequencer netlist and runs the whole macro at typical (the function bench)
make check    # runs the tests and the sign-off of every configuration in signoff/
```

The project needs the SKY130 kit under `$PDK_ROOT`, ngspice, Yosys, Icarus Verilog, the OpenROAD flow under
`$FLOW_HOME`, pytest, gdstk, numpy and matplotlib from PyPI, KLayout's Python module for the layout pictures, and `signoff`, the
sign-off command of this machine. `signoff run signoff/cam16x16.toml`
runs every bench at every corner of the locked limits and compares the project with them. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means every failing item is on the list of open items,
signoff/pending, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block; cam_row, cam_array and cam16x16 are generated level netlists |
| layout/ | the gdstk scripts that draw the unit row (bits and row in cam_row.py, the sense end in match_sa.py) |
| rtl/ | the sequencer cam_seq, the behavioural model of the macro (cam16x16_model) and their testbenches |
| benches/ | ngspice decks and the Python command benches (margin, model, row); the row bench's stimulus table; block decks under benches/blocks |
| model/ | the Python model of match margin, sense timing from the replica, trim and sense offset |
| scripts/ | generators of the level netlists and decks, synthesis, the cell sweep, the logic and flow benches |
| flow/ | the OpenROAD flow configuration of the sequencer |
| signoff/ | the configuration, its locked limits and the list of open items |
| tests/ | pytest tests, planted faults (tests/faults) and small inputs (tests/cases) |
| doc/ | datasheet, design review table and design notes |

Useful targets besides the two above: `make layout` (the unit row's GDS, which signoff checks and extracts),
`make layout-png` (the pictures of it in doc/), `make row-stimulus` (the row bench's table, from five margin
runs of the macro), `make cell-sweep` (pulldown length and compare width), `make blocks` (write
and power-gate block decks at five corners), `make energy-split` (the energy bench's search by block, on the
drawn row as sign-off extracts it), `make model-records` (the model's margin against trim code, supply and
temperature at 27 corners, and its rate of wrong decisions against the detector's and sense amplifiers' offsets),
`make pin-caps` (the input pin capacitances at tt),
`make crossings` (each block's shortest bench at the crossings of supply, temperature and passives),
`make mismatch-200` (the combined mismatch bench at 200 samples; run it apart from sign-off),
`make logic-bench`, `make flow-bench`, `make behavioural-check` (the behavioural model in Icarus on the
function and wake benches' vectors), `make datasheet-plots` (the datasheet's plots from fresh margin, model and
energy-split runs), and `make levels` and `make benches`, which rewrite the generated netlists
and decks.
