# Match sense amplifier threshold

Since the row was drawn, the sense bench runs on the extracted row, the width ratio is 0.70 and the latch NMOS is 0.35 um long. The note on the drawn row gives those thresholds and the reasons. What follows is the schematic work on a line of 16 cells and the 9 fF wire estimate, with the 0.7 ratio.

The match sense amplifier is a StrongARM latch whose inputs are the floating match line and a floating reference node, both precharged to VDDP. The line input is 2.1 um wide and the reference input 1.47 um, and that 0.7 ratio sets the threshold. The sense bench finds it by bisection on a line of 16 cells and the 9 fF wire estimate.

The input pair and the reference set the threshold and most of its offset, so they kept their sizes when the rest was cut for energy. The tail is 2.5 um, the resets and the equaliser are at the minimum width, the latch is 1.5 um (NMOS) and 0.75 um (PMOS) at 0.25 um long, and the hold latch devices that hit_n and miss_n drive are 1.2 um on both sides, so the two outputs see the same load.

| Corner | Threshold (mV) |
|---|---|
| tt, 1.8 V, 25 C | 124 |
| ss, 1.62 V, -40 C | 101 |
| ff, 1.98 V, 85 C | 142 |
| fs, 1.62 V, 85 C | 119 |
| sf, 1.98 V, -40 C | 134 |

These are from the sense bench's deck run by hand at each corner's section of the kit library, with these sizes on
the cells of commit 33a7821. The sizes before the energy cut gave 123, 98, 144, 115 and 138 mV. The sigma from 30
mismatch samples at tt is 14.6 mV (sense bench, the same cells), against 12.9 mV when this note was first written.
The threshold follows the overdrive of the input pair, so it rises with the supply.

## Energy

A hand deck (one line of 16 cells with its precharge and the amplifier, msen from a source through 100 ohm, a match
decision and then a line pulled by all 16 cells, 10 fF on match) gives the charge of each cycle at tt. Both rows
are on the cells of commit 7f91a09.

| Sizes | VDDP, missing line (fJ) | msen gate (fJ) | msen to match rising (ps) | msen to match falling (ps) |
|---|---|---|---|---|
| before (4 um tail, 2 um latch, 2.5 um hold latch) | 163 | 31 | 298 | 286 |
| now | 114 | 22 | 299 | 271 |

The whole-macro figures are in the note on the search energy by block.

## Rows with these sizes

Margin bench at each corner, on the cells of commit 33a7821 with these sizes. The trim code was 2 at every corner.

| Corner | f (mV) | d (mV) | T (mV) | margin (mV) | f - T (mV) | T - d (mV) |
|---|---|---|---|---|---|---|
| tt | 386 | -41 | 124 | 428 | 262 | 165 |
| ss | 318 | -33 | 101 | 351 | 217 | 134 |
| ff | 495 | -49 | 142 | 545 | 353 | 191 |
| fs | 368 | -35 | 119 | 403 | 249 | 154 |
| sf | 434 | -44 | 134 | 478 | 301 | 177 |

The delay bench at ss gave 3.413 ns with these sizes and 3.442 ns with the old ones on commit 33a7821 itself, so
the smaller amplifier is 29 ps faster there. We have not split that between the lighter msen load and the
amplifier itself. Both figures are over the 3.0 ns row. The function bench at tt gave
0 errors, 0 at the 3.0 ns strobe and 0 msen errors. The combined mismatch bench at tt, run with 4 samples only,
gave f - T of 246 mV and T - d of 119 mV as mean less three sigma (its rows ask for 30 samples).

## Failures met on the way

- **Ratio cancelled by the drain load.** With the reference input simply made narrower, the threshold stayed near zero. The wider line input also carries more drain junction on its own integrating node, and the two effects cancel during integration. A dummy device with its gate on VSS now makes up the width difference on the reference side.
- **Kick on the inputs.** When the tail fires, each input draws its channel charge from its own floating gate node, about 0.3 V on the line. The threshold moves by roughly 10 mV per fF of imbalance between the two nodes, so the reference capacitor was tuned until the threshold at tt was about 120 mV.
- **MIM reference against corners.** A MIM reference capacitor moved with the kit's capacitance corners (11%) while the line did not, and the threshold spread from 75 mV at ss to 177 mV at ff. A gate capacitor (nfet, 2.0 by 0.6 um) tracks the input devices instead and gives 98 to 144 mV.
- **Hysteresis from the hold latch.** With hit_n and miss_n driving the upper NMOS of the hold latch's stacks, the gate load on each side depended on the stored state. A line that fell 180 mV was read as a match after a match, and as a mismatch after a clear. Both now drive the NMOS next to VSS, and two back-to-back decisions agreed in all four orders at tt and ss. That check has not been rerun with the smaller hold latch, whose inputs still drive the NMOS next to VSS.
- **Floating tail.** The tail node used to float between decisions, so its starting level, and the kick, depended on the previous cycle. It is now reset to VDDP while msen is low.
- **Latch too small for the offset.** In the first energy cut the latch was 1.0 um (NMOS) and 0.5 um (PMOS) with a 2.0 um tail and a hold latch of 1.0 and 1.2 um. The sense bench gave a sigma of 19.8 mV from 30 samples at tt, at the 20 mV row (run on the cells of commit 7f91a09 with that amplifier, never committed). At 1.5 and 0.75 um, with a 2.5 um tail so that the decision is no slower, the sigma is 14.6 mV.
- **Unequal hold latch load.** That first cut also gave hit_n 2.0 um and miss_n 2.4 um of hold latch gate. In the hand deck, widening one side sped its output edge and slowed the other by as much (281 against 317 ps at tt). Both sides are 1.2 um now, and both edges are as fast as before the cut.

## Notes for the row

- Each decision pulls a matched line down by about 0.3 V after the latch has resolved, because of the kick. The line is restored in the next precharge, which costs about 0.2 pJ a search over 16 lines.
- The line at the sense bench is about 24 fF with the amplifier's input, below the 25 to 30 fF assumed for the row.

## A cheaper threshold deck

The sense bench's deck (benches/sense.sp) is also the threshold run of the margin, model and combined mismatch
benches, and the combined mismatch bench runs it once for each of its 120 samples. We shortened it without
changing the method, the solver settings or the final bracket.

- The ones in the cells and the cleared hold latch are initial conditions in place of the word-line write and the
  clear. The operating point is then the precharged line itself, and pre_n rises at 0.1 ns instead of 2.0 ns.
- The injection, the fall read, msen and the decision read keep their times after pre_n, so the decision is still
  read 0.998 ns after msen starts to rise. A transient is 2.1 ns long instead of 4 ns.
- The initial conditions name the extracted row's flat nodes (xrow.xbit0_d), so the deck runs on the drawn row
  only. A run on the schematic row stops at those lines.
- The two end checks are gone. The bisection runs 10 times from the middle of the same 0 to 0.6 V range, which
  ends on the same 0.59 mV bracket of the injected level, and the deck quits with status 1 unless it saw both a
  match and a mismatch. Hand runs with the range cut to 0 to 0.05 V and to 0.55 to 0.6 V at tt quit with status 1.

Nominal thresholds, from hand copies of the run.sp that `signoff sim signoff/cam16x16.toml sense` wrote at each
corner, with MC_MM_SWITCH=0, on the cells of commit 9b53631:

| Corner | Old deck (mV) | New deck (mV) | New less old (mV) |
|---|---|---|---|
| tt | 195.979 | 195.979 | 0.000 |
| ss | 115.389 | 115.389 | 0.000 |
| ff | 257.403 | 257.402 | -0.001 |
| fs | 153.412 | 145.481 | -7.931 |
| sf | 238.221 | 238.054 | -0.167 |

The fs figure moved because the old deck's start was not the same at every corner. Its operating point left the
cells at about half the supply at fs and sf (d and db both at 0.83 V at fs, 0.71 V at sf), and the write then
charged the compare nodes from 0.1 V through the low-Vt pass devices. At msen they were still near
1.0 V and held by sl, where their DC level is 1.39 V. At tt, ss and ff the operating point already held the ones,
and the compare nodes sat at their DC level as they do now. The compare nodes load the line through the pulldown
gates, so their state changes the kick that the line takes against the reference when msen fires. Charged from
0 V 2 ns before msen in all five corners, they gave 197.00, 116.04, 259.03, 153.66 and 238.22 mV at tt, ss, ff, fs
and sf. We kept the DC level, which is one state at every corner and agrees with the old deck where its operating
point held the ones.

Mismatch, 30 samples at tt (`signoff sim signoff/cam16x16.toml sense --corner tt -j 2`, the old deck through a copy
of the configuration that names it):

| Deck | Mean (mV) | Sigma (mV) | CPU time of the 30 runs (min) |
|---|---|---|---|
| old | 194.10 | 11.27 | 16.9 |
| new | 194.09 | 11.26 | 6.6 |

Sample by sample, 28 thresholds agree within 0.002 mV and two moved by 0.19 and 0.25 mV. One run at ss took 28.3
and 35.8 s of CPU time with the old deck (10,212 accepted time points) and 10.1, 11.7 and 12.7 s with the new one
(4,530 points), on a machine shared with other runs. The combined mismatch bench at tt with 2 samples ran the new
deck through its own runner and printed a threshold for both.

### The decision read is not settled at ss

Near the threshold at ss, the latch resolves slowly and match is still rising when it is read. In the old deck's
last two match decisions at ss, match crossed half the supply 0.942 and 0.946 ns after msen's midpoint, and the
read comes 0.946 ns after it. The figure is therefore the largest fall that still gives a match within that time,
and it rises with a later read (the new deck's timeline, read time counted from the start of msen's rise):

| Read after msen (ns) | Threshold at ss (mV) | Threshold at tt (mV) |
|---|---|---|
| 1.0 | 115.4 | 196.0 |
| 1.5 | 134.3 | not run |
| 2.0 | 138.8 | 198.5 |
| 3.0 | 141.4 | not run |

In a run with the 3 ns read and its waveforms saved, the hold latch of the last trials at ss had still not
settled at the read, so even that figure falls short of the latch's eventual decision. The deck keeps the old read
time, so it measures what the old one did. Whether T for the margin rows should be the 1 ns figure or the latch's
eventual decision has not been settled.
