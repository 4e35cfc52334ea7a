# Input hold and the early latch clock

The input latches (key, se, we, wdata, addr) are transparent while their clock is low. They close on lclk, which
phase_gen forms as clk OR late from the clk pin itself, and reopen only when late falls. late is gclk through twelve
small inverters, so it falls after eval and the written word's WL have fallen. The data and address latches take
wclk, which is lclk ANDed with the latched we, so they and their clock inverters toggle on write cycles only. eval,
wr, clr and pre_n are formed from the clk pin as well, and clamp, which every command decode and pre_n include, does
the gating in sleep and at E0. The clock gate now drives cam_seq's registers and the late chain only.

| Clock | Rises | Falls | Loads |
|---|---|---|---|
| lclk | two gates after the clk pin | two gates after late | 17 key latches, the se and we latches |
| wclk | two gates after the clk pin, write cycles only | two gates after late | 16 data latches, 4 address latches |
| eval, wr, clr | two gates after the clk pin, by command | two gates after the pin falls | as before |

Each input pin meets one inverter before its latch, which holds the data back behind the closing edge, and every pin
still reaches gates only.

## The failure

The latches used to close on lclk, which was gclk through four inverters, 0.80 ns after the clk pin at ss. The
write driver and the decoder delayed their own enable by three more inverters, about 1.1 ns after the pin. With
0.3 ns of hold at the pins, an input that moved between 0.3 ns and those times went into the latch, and the macro
executed part of the next command. No bench saw it, because every bench moved its inputs 1 ns after the edge.

## What was tried

- A stronger clock gate (kit dlclkp_4 in place of dlclkp_1) for the search delay. `make flow-bench` then gave
  -0.192 ns of setup slack at the slow corner, on se and we into the state register, because gclk came 0.36 ns
  after clk instead of about 0.6 ns. cam_seq keeps dlclkp_1.
- The first whole-macro runs at ss read every vector as all zeros. The cause was the cell pulldown in the kit's
  broken ss bin (see the note on that bin), not the latches. After the cell change the same deck gave 0 errors.
- With the late chain at six inverters, the write clock fell only 10 ps after the written word's WL at ss, and at
  eight inverters 9 ps before it at tt (setup and hold bench, the run at tt of commit 4f75a56). WL falls slowly
  through its driver's 1 um NMOS, and the clock gate's delay, which late also carries, is shorter at tt. Reopening
  then was harmless, because wr and the decoder's wr_g fall before WL, so neither the bit lines nor another WL can
  move. Twelve inverters give the check a margin of its own.

## Costs

- The clk pin now meets the lclk NOR, the wclk OAI and the eval, wr, clr and pre gates, about 15 um of gate on
  VDDP besides the clock gate's input. In sleep these gates have no supply and draw nothing from VDD, but the pin's
  driver still charges them. At 100 MHz and 1.98 V every 10 fF on the pin costs its driver 2 uA, which the
  retention row (the macro's VDD) does not count.
- The se and we pins must reach cmd_s within their 0.5 ns setup, since the phases no longer wait for the clock
  gate. With less setup a falling cmd_s would let eval glitch on a write or idle cycle, so the bench counts msen
  pulses, and the delay bench gives se its 0.5 ns setup as well.

## Search delay and energy

| Figure | Before (main at c3dee7a) | After (commit c522672) | Run |
|---|---|---|---|
| search delay, ss | 3.475 ns | 2.981 ns | `signoff sim ... delay --corner ss` |
| search energy, tt | 9.657 pJ | 8.722 pJ | `signoff sim ... energy --corner tt` |

Both columns carry the same cell (pulldown 0.6/0.45 um), so the difference is the clock and latch change. The delay
gain is the clock gate's delay and its slow gclk edge, now out of the path to eval. The energy gain comes from the
data and address latches resting on search cycles, the removed enable chains of 17 blocks and the clock gate no
longer driving phase_gen. The twelve-stage late chain costs part of it (the same bench gave 8.591 pJ with six
stages, on the worktree just before commit 4f75a56). The gates on the clk pin, some 20 fF, are charged by the pin's
driver, about 0.06 pJ a cycle at 1.8 V, which the energy bench does not count.

The function bench at tt gave 0 errors, 0 errors at the 3.0 ns strobe and 26 msen pulses with 0 msen errors on
commit c522672. The retention bench at ff gave 0.968 uA (0.859 uA from VDDP at 0 V, 0.968 uA from 0.9 V) on the same
commit, with the clk pin running into its new gates in sleep. No same-cell run without them was made.

## Setup and hold bench

benches/setup_hold.sp holds each input at its command's value only inside its window and at the complement outside
it, so a latch that closes late or opens early takes the complement. The deck writes two words at addresses whose
complements hold other words, then searches with 0, 1 and 16 mismatches. It prints the setup and hold that every pin
really had (the bench's input buffers and clock buffer differ in delay), msen pulses against searches, and the time
from the fall of eval or WL to the latches reopening.

| Corner | Errors | msen errors | Setup at the pins (ns) | sleep setup (ns) | Hold at the pins (ns) | Reopen margin (ns) |
|---|---|---|---|---|---|---|
| tt | 0 | 0 | 0.474 | 0.941 | 0.269 | 0.120 |
| ss | 0 | 0 | 0.494 | 0.928 | 0.283 | 0.340 |
| ff | 0 | 0 | 0.464 | 0.940 | 0.266 | 0.056 |
| fs | 0 | 0 | 0.483 | 0.957 | 0.249 | 0.153 |
| sf | 0 | 0 | 0.470 | 0.924 | 0.283 | 0.132 |

Each row is `signoff sim signoff/cam16x16.toml setup_hold --corner C` on commit c522672. The setup and hold columns
are the longest that any pin had, so no pin had more than the stated 0.5 ns of setup (sleep 1.0 ns) or 0.3 ns of
hold.

A hand copy of the ss deck with the sources closing 0.15 ns after the edge (0.132 ns at the pins) also read every
vector right with no stray msen pulse (build/hold_probe, cells of commit c522672), so the hold has about 0.15 ns in
hand at ss on these vectors.
