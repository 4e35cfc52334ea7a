# Search energy by block

The energy bench reads one figure, the charge of the macro's supply over the measured search (35 to 45 ns, key
inverted against 16 words that then miss in all 16 bits). To see where it goes, `make energy-split` runs a copy of
the same deck in which every block draws its supply through its own 0 V source. The script
(scripts/energy_split.py) writes copies of cam16x16, cam_array, the drawn row as sign-off extracts it (`signoff
extract`, capacitance only) and the synthesised cam_seq into build/energy_split, with each element's VDD or VDDP pin
moved onto a node of its block, runs ngspice at tt with the kit library, prints the table and writes it to
build/energy_split/split.csv for the datasheet's plot. Nothing in the circuit changes except the sources and a 1 fF
capacitor on the ideal supply (see the failures below), so the sum of the blocks and the macro's own supply charge
must agree, and the script fails if they differ by more than 0.5% or a vector is wrong.

The extracted row is flat, so its elements go to a block by the nets that they touch. The match line's precharge
device (gate pre_n, drain ml) has a row of its own, so the drawn row's one VDDP pin, which feeds the precharge and
the sense amplifier, is split between the two in the copy. Every other element on ml, match or a node of the sense
amplifier counts under match_sa, and an element on a bit's own nodes under the array cells. A wiring capacitor from
a supply to a driven net counts with the block that drives that net: the search lines' with sl_driver, the bit
lines' with write_driver, pre_n's with phase_gen, msen's with replica_ml, clr's and clamp's with cam_seq, and the
line's own with ml_precharge. Capacitors between the supplies are the row rails.

Each row is the block's supply charge times VDD, so a block on VDDP is charged for what its current costs the VDD
supply. power_gate's row is its VDD charge less the charge it hands on to VDDP, which leaves the header's own loss.
The VDDP blocks sum to the header's output, so the rows add up to the macro supply.

| Row | What it holds |
|---|---|
| array cells | the 256 cells' VDD pins (the 6T latches and the pulldowns' n-well). The compare nodes are restored from the search lines, so they count under sl_driver |
| ml_precharge | the 16 word match lines restored from VDDP |
| match_sa | 16 sense amplifiers with their reference, hold latch and output into 10 fF |
| replica_ml | replica line, detector and the msen driver, which carries the sense amplifiers' msen load |
| sl_driver | 17 key latches and drivers, with the search lines and the compare nodes behind them |
| write_driver, wl_decoder | their latches and lclk load, no write in this cycle |
| phase_gen | lclk, pre_n, eval and the se and we latches |
| clock gate | the kit's dlclkp cell inside cam_seq, which drives gclk |
| cam_seq | the rest of the sequencer |
| VDDP wire | the 20 fF estimate on VDDP |
| row rails | on the drawn row, the wiring capacitance between its VDD, VDDP and VSS |

## Results on the drawn row

`make energy-split` on the worktree of commit 67fcd5d (the script changed to split the extracted row, nothing that
sign-off reads changed), at tt, 1.8 V, 25 C. The energy bench's figure in the clean-clone sign-off run of commit
27476b7 was 9.17 pJ, and the split deck gave the same 9.168 pJ, so the split is of the circuit that sign-off judges.
Vector errors were 0. Run time 1 min 44 s.

| Block | Count | pJ | Share |
|---|---|---|---|
| array cells | 256 | 0.172 | 1.9% |
| ml_precharge | 16 | 0.369 | 4.0% |
| match_sa | 16 | 2.724 | 29.7% |
| replica_ml | 1 | 1.064 | 11.6% |
| sl_driver | 17 | 3.446 | 37.6% |
| write_driver | 16 | -0.011 | -0.1% |
| wl_decoder | 1 | -0.001 | 0.0% |
| phase_gen | 1 | 1.253 | 13.7% |
| power_gate | 1 | 0.001 | 0.0% |
| VDDP wire | 1 | 0.000 | 0.0% |
| row rails | 16 | 0.000 | 0.0% |
| cam_seq | 1 | 0.094 | 1.0% |
| clock gate | 1 | 0.057 | 0.6% |
| sum of the blocks | | 9.168 | |
| macro supply (search_pj) | | 9.168 | |

Against the schematic split of the smaller sense amplifier (below), the sense end (ml_precharge and match_sa) grew
from 2.236 to 3.093 pJ, sl_driver from 3.278 to 3.446 pJ, phase_gen from 1.045 to 1.253 pJ and replica_ml from
0.828 to 1.064 pJ; those columns also predate the early latch clock (note on input hold), after which the write
drivers' and the decoder's latches no longer toggle on a search, so their rows fell from 0.42 and 0.06 pJ to about
zero. The drawn row's wiring is in the row's blocks and in the drivers of the lines that cross it.

The bench's figure is ngspice's integral of the supply current over its saved time points (meas integ). A copy of
the split deck with a charge meter on the supply (a current-controlled source into a 1 F capacitor, which the solver
integrates as it integrates every other charge) gave 9.063 pJ over the same window against the integral's 9.168 pJ,
1.2% lower (hand run at tt on the same worktree). The pin capacitance bench met the same kind of difference on much
smaller charges (datasheet, Timing). The rows here are integrals, as the bench's figure is.

## Results on the schematic row

Every column is a run of `python3 scripts/energy_split.py` at tt (1.8 V, 25 C). At commit 7f91a09 the energy
bench gave 9.2862 pJ and the split 9.286 pJ, so the split deck is the same circuit as the bench. The second column
is commit 33a7821 (0.6 um compare devices and a 0.6/0.45 um pulldown, the sense amplifier of 7f91a09), run in a
clean export of that commit with the script copied in. The third is this change on top of 33a7821, where the
energy bench gave 7.9094 pJ, under the 8 pJ row and above the 7.0 pJ aim.

| Block | Count | 7f91a09 (pJ) | 33a7821 (pJ) | smaller sense amplifier (pJ) |
|---|---|---|---|---|
| array cells | 256 | 0.008 | 0.025 | -0.147 |
| ml_precharge | 16 | 0.330 | 0.346 | 0.351 |
| match_sa | 16 | 2.635 | 2.714 | 1.885 |
| replica_ml | 1 | 0.973 | 0.979 | 0.828 |
| sl_driver | 17 | 3.598 | 3.248 | 3.278 |
| write_driver | 16 | 0.433 | 0.430 | 0.422 |
| wl_decoder | 1 | 0.060 | 0.060 | 0.058 |
| phase_gen | 1 | 1.049 | 1.050 | 1.045 |
| power_gate | 1 | 0.006 | 0.012 | -0.002 |
| VDDP wire | 1 | 0.000 | 0.000 | 0.000 |
| cam_seq | 1 | 0.091 | 0.091 | 0.089 |
| clock gate | 1 | 0.103 | 0.103 | 0.101 |
| sum of the blocks | | 9.286 | 9.058 | 7.909 |
| macro supply (search_pj) | | 9.286 | 9.058 | 7.909 |

Vector errors were 0 in all three runs.

## What the split shows

- sl_driver is the largest block, 3.2 to 3.6 pJ against the plan's 2.4 pJ for the search lines and compare nodes.
  The split does not separate the lines from the key latches and driver chains inside the block.
- phase_gen costs 1.05 pJ. Among its loads, pre_n drives 33 precharge devices (16 lines, 16 references and the
  replica line).
- The smaller sense amplifier takes 0.83 pJ off match_sa and 0.15 pJ off replica_ml, whose msen driver now sees
  0.6 of the tail load.
- The array cells' row fell from 0.025 to -0.147 pJ with the smaller sense amplifier although the array did not
  change (the same happened on commit c3dee7a, 0.198 to -0.156 pJ). A negative row is charge returned to the
  supply within the window. We have not traced it, so the saving we claim for the sense amplifier is the 0.98 pJ
  of its own rows, not the 1.15 pJ between the totals.
- The match lines cost 0.35 pJ against the plan's 0.8 pJ. We have not looked into the difference.

## Failures met on the way

- **ngspice refused the .ic on the supply.** With KLU, an .ic needs a diagonal entry in the matrix, and once every
  block sits behind a 0 V source the supply node touches sources only. The first run stopped with "KLU mode cannot
  create a new element" and then ran out of memory. The copy now puts a 1 fF capacitor from the supply node to
  ground, which draws nothing from a constant supply.
- **Slow read-in.** Without sign-off's ngspice settings (ng_nomodcheck, ngbehavior=hsa and others) the deck was
  still reading in after 3 minutes on a loaded machine, where sign-off's own energy run reads in within a minute.
  The script's .spiceinit now sets what sign-off sets.
- **A vector read wrong on the schematic row.** Once the energy deck stored its words through initial conditions
  on the extracted row's flat node names (xbitN_d), the split, which still ran the schematic row, renamed them to
  the schematic's (xbitN.d). At commit 27476b7 it gave 6.094 pJ, small negative rows for the array cells and the
  power gate, and one wrong vector, against sign-off's 9.17 pJ. The split now runs the extracted row, as sign-off
  does, and takes the deck unchanged.
