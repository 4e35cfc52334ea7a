# Search energy by block

The energy bench reads one figure, the charge of the macro's supply over the measured search (35 to 45 ns, key
inverted against 16 words that then miss in all 16 bits). To see where it goes, `make energy-split` runs a copy of
the same deck in which every block draws its supply through its own 0 V source. The script
(scripts/energy_split.py) writes copies of cam16x16, cam_array, cam_row and the synthesised cam_seq into
build/energy_split, with each instance's VDD or VDDP pin moved onto a node of its block, runs ngspice at tt with
the kit library and prints the table. Nothing in the circuit changes except the sources and a 1 fF capacitor on the ideal supply (see the failures
below), so the sum of the
blocks and the macro's own supply charge must agree, and the script fails if they differ by more than 0.5% or a
vector is wrong.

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

## Results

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
