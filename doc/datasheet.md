# cam16x16 datasheet

cam16x16 holds 16 words of 16 bits and compares a key with all of them in one cycle. It runs from one 1.8 V supply
(1.62 to 1.98 V) at -40 to 85 C on SKY130, with a 100 MHz clock.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | one supply, always on; feeds the array, the sequencer and the header of the periphery supply |
| clk | in | 100 MHz, 50% duty; may keep running in sleep |
| rst_n | in | asynchronous reset, active low; released inside on the next rising and falling edges |
| sleep | in | high requests sleep, low requests wake |
| se, key[15:0] | in | search request and key |
| we, addr[3:0], wdata[15:0] | in | write request, address and data |
| trim[2:0] | in | replica trim code, static |
| match[15:0] | out | bit w high when word w equals the key; low in sleep |
| ready | out | high when a command at the next rising edge will be executed |

## Operation

A command is taken at the rising edge of clk. The clock-high half is the evaluate phase and the clock-low half
restores the lines.

- Search (se high, we low): match is valid a search delay after the edge and holds until the next search. A write
  leaves match as it was.
- Write (we high): the word at addr takes wdata during the high half of the cycle.
- Write and search together: the write is executed and match is cleared to all zeros.
- Sleep: a command that comes with sleep is executed first. At the next edge with sleep high and no command the
  macro clamps its lines at the falling edge, turns the periphery supply off and stops its internal clock. ready is
  low in sleep and commands are ignored.
- Wake: sleep low restarts the internal clock at the next edge (E0), which turns the periphery supply on. ready is
  high from E0, so a search at the following edge is executed.
- Reset: rst_n low puts the macro in sleep. After rst_n rises with sleep low, the first command is taken at the
  third rising edge.

## Timing

| Parameter | Value |
|---|---|
| clock period | 10 ns |
| setup of se, we, key, addr, wdata to the rising edge | 0.5 ns |
| setup of sleep to the rising edge | 1.0 ns with the kit cells' schematic netlists, which carry no junction or wiring capacitance. With that capacitance, a sleep request with 1.0 ns of setup at ss is missed and taken at the next edge, where a command is executed. |
| hold of every input after the rising edge | 0.3 ns |
| output load | 10 fF |
| input capacitance, clk | 18.64 fF |
| input capacitance, se, we | 4.14 fF |
| input capacitance, key, addr, wdata | 1.61 fF |
| input capacitance, sleep | 2.56 fF |
| input capacitance, rst_n | 3.96 fF |
| input capacitance, trim | 1.11 fF |
| peak supply current from the sleep pin's fall to the end of wake | 13.0 mA at sf (5.8 to 13.0 mA over the five corners) |

These windows are what the setup and hold bench drives. Every input carries its value only from its setup before the
clk pin's edge to 0.3 ns after it, and the complement outside, through writes and searches with 0, 1 and 16
mismatched bits. It read every vector right at tt, ss, ff, fs and sf in the clean-clone sign-off run of commit
57eb2bf, where the longest setup that a pin had was 0.495 ns (ss) and the longest hold 0.286 ns (sf). That bench
holds sleep low at every command edge, so it takes no sleep entry at a setup edge. The sleep pin reaches the state
register through a hold delay cell (dlygate4sd3) and the next-state logic, and that path, not the clock gate's
latch, sets its setup. The 1.0 ns and its miss at ss come from sequencer runs at ss, 1.62 V, -40 C with and without
each kit cell's layout capacitance, made outside the project's benches. The peak wake current is the wake bench's,
in the same run. The input latches close on a clock taken from the clk pin two gates after it, and reopen only after
the cycle's evaluate and write phases have ended.

An input capacitance is the charge that an ideal source with a 0.1 ns edge delivers to the pin over one edge,
divided by the supply, and the table gives the largest over the rise, the fall and the pins of the row. The figures
are from the pin capacitance bench, run once by `make pin-caps` at tt (1.8 V, 25 C) on the worktree of commit
67fcd5d, which held the bench uncommitted. The macro is awake and idle with the clock running. Each pin moves in the
clock-high half of an idle cycle, after the clk pin's own activity has settled, and shares that cycle at most with
pins of other blocks. No command is taken, and rst_n moves last because its fall resets the sequencer. The clk
figure is taken over the edges of a cycle in which no other pin moves. Rise and fall agree within 0.001 fF on every
pin but clk (18.63 and 18.64 fF), sleep (2.51 and 2.56 fF) and rst_n (3.86 and 3.96 fF), and a pin that does not
move takes at most 0.003 fF over the same window.

## Trim

The trim code sets a load on the replica match line and so the time at which the sense amplifiers fire. It is
chosen once per part at 25 C and 1.8 V from match results alone. Store a word, and a second word that differs from
it only in bit 0, the end of the match line farthest from the sense amplifier. Search for the first word with each
code from 0 upwards. The lowest code at which the first word matches and the second does not, plus two codes, is the
code to use, up to 7. The margin bench picks its code by this rule.

## Electrical figures

Figures from the run of `make check` on a clean clone of commit 57eb2bf (two cores), with the extracted unit row in
every word, every other block a schematic with estimated wire loads, and the sequencer's kit cells from the kit's
schematic netlists. Rows marked open miss their limit and stand on the list of open items.

| Figure | Value | Corner |
|---|---|---|
| search delay, clk to a valid vector | 2.698 ns | ss, 1.62 V, -40 C |
| search delay | 1.678 ns | tt, 1.8 V, 25 C |
| search energy, every word missing in all 16 bits, key inverted | 8.34 pJ (open, limit 8 pJ) | tt |
| match to one-mismatch margin at msen, trim code 2 | 258.4 to 532.0 mV | ss to ff |
| the same margin with every block's mismatch, mean less 3 sigma of f - T and of T - d | 101.7 and 85.8 mV | ss, 30 samples |
| sense threshold below VDDP, 30 samples, pre_n and msen from 0.1 ns edges through 200 ohm, faster than the macro's own, which give a larger sigma | sigma 11.3 mV | tt |
| wake, sleep pin low to the first correct vector | 21.12 to 22.61 ns | ff to ss |
| peak supply current on wake | 13.0 mA | sf |
| retention current, clock running, with the kit cells' schematic netlists, without the junction and wiring capacitance that raises it | 0.953 uA | ff, 1.98 V, 85 C |
| trim code chosen by the rule above | 2 | every process corner at 25 C, 1.8 V |

The retention current is the macro's own VDD current. It is the clock's switching in the sequencer, so it rises with
the kit cells' layout capacitance, as a run of the macro with that capacitance, made outside the project's benches,
showed. In sleep the clk pin still drives the sequencer's clock gate and the gates on the unpowered VDDP (the input
latch clock and the phase gates), and its driver pays for that charge. With the pin's 18.64 fF of the timing table
(measured awake, at tt), that is 18.64 fF x 1.98 V x 100 MHz = 3.7 uA at 1.98 V and 100 MHz, which the retention row
does not count. The pin's capacitance in sleep was not measured.

In the macro, pre_n and msen come from phase_gen's and the replica's output stages, and with their slower edges the
precharge devices' mismatch enters the threshold. The larger sigma that they give, still under the 20 mV row, is
from runs of the extracted row made outside the project's benches.

## Plots

`make datasheet-plots` draws these from fresh runs: `signoff sim` of the margin bench and of the model bench at the
five corners, and `make energy-split` at tt, each with the extracted row in every word and the periphery from its
schematics. The drawn row's plot is under Layout.

![One search at ss](plot_search_ss.png)

One search at ss (1.62 V, -40 C) at trim code 2: the match lines of the matched word and of the word with one
mismatch at the far end of its line, VDDP and msen. The dotted line marks where msen reaches a tenth of the supply,
where the margin is read. The lines are 258 mV apart there, against the 258.42 mV of the margin bench. After msen the
sense amplifiers pull both lines further down. Run on commit da6fcab.

![Margin by corner](plot_margin_corners.png)

The margin after trim and at the mid code at each corner (same run), against the 150 mV limit:

| Corner | Supply, temperature | Margin after trim (mV) | Margin at the mid code (mV) |
|---|---|---|---|
| tt | 1.8 V, 25 C | 393.11 | 394.63 |
| ss | 1.62 V, -40 C | 258.42 | 260.48 |
| ff | 1.98 V, 85 C | 531.97 | 534.40 |
| fs | 1.62 V, 85 C | 381.04 | 382.26 |
| sf | 1.98 V, -40 C | 419.72 | 422.12 |

![Margin against trim code](plot_margin_trim.png)

The margin at msen against the trim code at each corner, from the match-line model (lines) with its own timing
from block runs of the replica, the detector and the periphery, and the transistors' margin at the decks' code 2
(crosses, the model bench's one-search reference array): `signoff sim signoff/cam16x16.toml model` at the five
corners on commit da6fcab, extracted row, periphery from its schematics. The model is within 7% of the transistors
at code 2 at every corner (4.59, 6.65, 1.51, 6.04 and 5.84% at tt, ss, ff, fs and sf), and its trim rule picks code
2 at every corner, as the transistors' does. Codes 0 to 7 move the margin by 7 (ss) to 14 mV (sf), so the trim takes
up little of the replica's spread (trim_range on the list of open items).

![Search energy by block](plot_energy_split.png)

The energy of the measured search at tt (every word missing in all 16 bits, key inverted) by block, from `make
energy-split` on commit da6fcab: the energy deck with every
block's supply behind its own 0 V source, the extracted row in every word and the periphery from its schematics. The
blocks sum to 8.337 pJ, the macro supply's own figure in the same run, against the energy bench's 8.338 pJ in the
clean-clone sign-off run of commit 57eb2bf, the same circuit. The search-line drivers carry their lines and the compare nodes behind them,
and the sense amplifiers their reference, latch and output. The note on search energy by block gives the table.

## Behavioural model

rtl/cam16x16_model.sv is a cycle-accurate model of the macro at its pins for simulation of the chip around it. It
contains the macro's own sequencer RTL (cam_seq), so reset, sleep, wake, ready and the clock gate behave as in the
netlist, and it models the array and the match outputs as follows.

| Cycle | Model |
|---|---|
| write (we) | wdata is stored at addr, and match keeps its vector |
| search (se, no we) | match[w] is 1 where word w equals key |
| search with a write | the write is done and match is cleared |
| idle | match keeps its vector |
| reset, sleep, wake edge | no command is taken, match is held low, the stored words are kept |

The trim pins move only the sense time, so the model leaves them unconnected inside. `make behavioural-check` runs
the model in Icarus on the commands and expected vectors of the transistor function and wake benches, read 3.0 and
8.5 ns after each edge, and sign-off holds its count of wrong vectors at 0 (row behavioural_model_errors). It gave
32 vectors and 0 errors on the worktree of commit 0f2fb15.

## Layout

The unit row (16 bits, the match-line precharge and the sense amplifier) is drawn and extracted. It is 100.0 by
5.1 um, with the search and bit lines on met2 across the row, the word and match lines on met1 along it, and VSS and
VDD (VDDP over the sense end) on met1 at its edges, so rows stack at 5.1 um with every other row mirrored. The
sense end's pre_n, msen, clr and clamp run on met2 across the row as well. The pictures are made by
`make layout-png` from the GDS that `make layout` draws.

![The drawn unit row](cam_row_layout.png)

![Bits 14 and 15 and the sense end](cam_row_sense_end.png)
