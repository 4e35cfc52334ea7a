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

## Attempts on the whole macro

The search energy must come under 7.6 pJ at tt on the drawn row, so that the blocks still to be drawn have room
under the 8 pJ row. Each attempt below is a sizing change (no change to the architecture), run on the worktree with
`signoff sim signoff/cam16x16.toml BENCH --corner C` on the drawn and extracted row, and checked on the benches that
it can move at the corner where each is tightest. They are cumulative, each on top of the one before.

| Attempt | Change | search_energy_pj at tt | Kept |
|---|---|---|---|
| before | commit c28749a | 9.169 (release run of 67fcd5d, same circuit) | |
| 1 | the cell's compare devices 0.42 um wide, from 0.6 (schematic and drawn row) | 8.688 | yes |
| 2 | the search-line drivers 1.5 and 2.0 um (nf 2), from 2 and 2.7 um | 8.586 | yes |
| 3 | the select gates that eval drives 0.63 and 0.84 um, from 0.84 and 1.26 um, and their inverter 0.42 and 0.84 um, from 0.56 and 1.12 um | 8.338 | yes |

The split after each kept attempt (`python3 scripts/energy_split.py` on copies of the worktree at each attempt, with
the row extracted after attempt 1; vector errors 0 in every run, and the totals equal the energy bench's figures):

| Block | Before (c28749a) | Attempt 1 | Attempt 2 | Attempt 3 |
|---|---|---|---|---|
| array cells | 0.172 | 0.027 | 0.105 | 0.027 |
| ml_precharge | 0.369 | 0.385 | 0.376 | 0.373 |
| match_sa | 2.724 | 2.708 | 2.731 | 2.700 |
| replica_ml | 1.064 | 1.044 | 1.042 | 1.053 |
| sl_driver | 3.446 | 3.107 | 2.948 | 2.866 |
| write_driver and wl_decoder | -0.013 | 0.000 | -0.012 | -0.002 |
| phase_gen | 1.253 | 1.261 | 1.259 | 1.188 |
| power_gate, VDDP wire, row rails | 0.001 | 0.003 | -0.015 | -0.015 |
| cam_seq and the clock gate | 0.151 | 0.152 | 0.151 | 0.149 |
| macro supply | 9.168 | 8.687 | 8.585 | 8.337 |

What each moved, at the corners where the rows are tightest:

| Row | Before | After attempt 1 | After attempt 3 |
|---|---|---|---|
| matched-cell guard, fs 1.98 V 85 C (mV) | 205.5 | 165.8 | 165.8 (the guard bench holds the cell only) |
| margin at ss (mV) | 258.6 | 260.1 | 258.4 |
| f - T and T - d at ss (mV) | 148.8, 109.8 | 149.6, 110.5 | 148.3, 110.1 |
| combined mismatch at ss, f - T and T - d, mean less 3 sigma of 30 (mV) | 102.9, 85.3 | 102.8, 86.2 | 101.7, 85.8 |
| combined mismatch at fs, f - T and T - d (mV) | 203.0, 114.8 | | 198.6, 113.2 |
| margin at fs, ff (mV) | 386.1, 532.3 | 383.6, 535.3 | 381.0, 532.0 |
| search delay at ss (ns) | 2.735 | 2.721 | 2.698 |
| setup and hold bench at ss: errors, setup, hold (ns) | 0, 0.495, 0.286 (sf) | | 0, 0.495, 0.283 |
| wake at ss (ns), errors | 22.61, 0 | | 22.61, 0 |

The "before" column is the clean-clone sign-off run of commit 27476b7. The planted fault of
standard-Vt compare devices still fails the guard row (29.0 mV at fs, 1.98 V, 85 C, on a patched copy).

Attempt 1 spends 40 mV of the guard, which stays 15.8 mV over its 150 mV row at its worst point; the margin rows
did not move. Attempts 2 and 3 take load off the search lines' drivers and off eval, which toggles into 34 select
gates on every search; the search delay at ss fell by 23 ps, because the lighter drivers' gates let d_sl move sooner.

## Where the rest goes, and what is left

After attempt 3 the search is 8.34 pJ, 0.34 pJ over the row and 0.74 pJ over the 7.6 pJ that would leave room. By
the split after attempt 3: the sense amplifiers take 2.7 pJ, 170 fJ each,
the same as 52 fF switched through the full supply each, in the reset of their tail, input and latch nodes (with 10 fF
of drawn wiring on hit_n and miss_n, the shielded pair); pre_n's four-stage driver and its load of 33 precharge
devices take about 0.75 pJ of phase_gen's 1.19 (by gate and drain area, not simulated); the replica line, its detector and the msen driver into 16 sense
amplifier tails 1.05 pJ; the 256 compare nodes, restored on every search of this pattern, about 1.4 pJ of
sl_driver's 2.87 (by estimate from gate area and extracted wiring). The sizes left (the precharge devices, pre_n's driver, the latch clocks, the sense amplifier's tail)
hold about 0.1 pJ each by the same estimate, none of them was tried, and each would move a row that is tight (the
setup of 0.495 ns against 0.5, the threshold's sigma, T - d at ss). The next step is a change to the architecture, read first by a fresh reviewer: a
sense amplifier that does not reset its whole latch every search, a lower swing on pre_n or the search lines, or
the sense end's wiring drawn again. Three attempts of sizing on the whole macro leave the row at 8.34 pJ, which
stands in signoff/pending with this analysis.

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
- **The planted faults stopped applying.** The patches for standard-Vt compare devices and for the pulldown drawn
  without its high-Vt marker carried the old compare width (0.6 um) in their context lines, so after attempt 1
  `patch --dry-run` refused both. They were written again against the new sizes with the same change; the guard
  fault still drops the guard to 29.0 mV at fs, 1.98 V, 85 C (guard bench on a patched copy), and sign-off caught
  every planted fault in the clean-clone run of commit 57eb2bf.
