Design review of cam16x16
=========================

Before design work the plan was read by reviewers who had only the specification and the plan, and a second reading
later added six cases. Neither reading simulated anything. The tables keep each failing case, its severity, what was done, and the run or test that now covers
it. Where a case is still open it also stands in signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - A matched cell's pulldown leaks enough at the slow-NMOS skew and 85 C for a full match to read as a
       mismatch, while a longer high-Vt pulldown is too slow at ss.
     - serious
     - The cell was settled first on a one-row sweep: pfet_01v8_hvt 0.42/0.5 pulldown, low-Vt compare devices
       0.84 um wide (guard 218 mV at fs, 1.98 V, 85 C; 250 mV fall in 620 ps at ss).
     - guard bench (row matched_cell_guard_mv); make cell-sweep; doc/notes/cell-choice.md
   * - R2
     - A threshold set against the VDD rail moves with VDD - Vtn and misses the kick that the ML takes when msen
       fires.
     - serious
     - The reference is a node precharged with the ML and floating with it, loaded by a gate capacitor that
       tracks the input devices. T is measured on a floating, precharged ML of the real capacitance. Both sides
       f - T and T - d are rows at every corner.
     - sense bench (sense_sigma_mv); margin bench (sense_f_minus_t_mv, sense_t_minus_d_mv)
   * - R3
     - Replica cells on the shared search lines make msen depend on the key.
     - serious
     - The replica has its own lines. Its far cell compares against a 17th search line that falls on every
       search, driven by a 17th driver and loaded by 15 cells. The other 15 compare against lines held high.
     - function bench counts msen pulses (26 on 26 searches, none on writes); margin bench searches with the
       inverted key first
   * - R4
     - Trimming to 200 mV of margin at 25 C can stop 60 mV past the threshold.
     - minor
     - Superseded by the rule of case 3 below: the code comes from match results plus two codes.
     - margin bench prints trim_code and f at the corner
   * - R5
     - A precharge device on VDD with pre_n low in sleep feeds every ML into 16 conducting pulldowns.
     - serious
     - Precharge devices are on VDDP, and pre_n is high whenever clamp is high.
     - retention bench at ff
   * - R6
     - With ready low in WAKE the first search comes too late, and a bench that ignores ready hides it.
     - serious
     - One WAKE cycle with ready high, so E1 is executed. The wake bench counts from the sleep pin falling 0.3 ns
       after an edge and searches every word.
     - wake bench (wake_ns, wake_errors); logic bench
   * - R7
     - A write on the sleep edge leaves the word half written.
     - serious
     - A command with sleep runs first; the clamps engage at the falling edge of the next idle cycle, and the
       header turns off after them.
     - wake bench, its sleep-entry part (sleep_entry_errors); logic bench
   * - R8
     - Flops on the raw clock cost more than the retention row in sleep.
     - serious
     - Nothing in cam_seq runs on the raw clock. A latch clock gate stops gclk in sleep and a low sleep pin
       reopens it asynchronously. The gate also stays open until the reset synchroniser releases, so a reset
       taken in sleep ends with the clock stopped.
     - retention bench at ff, clock running, averaged over 20 cycles
   * - R9
     - A flop on se puts its clock-to-Q into the 3 ns search path.
     - serious
     - se and we are latched in phase_gen, transparent while gclk is low.
     - delay bench at ss with se at its 0.5 ns setup
   * - R10
     - On wake the SL drivers fight their clamps, and a fixed delay before the main header varies with corner.
     - minor
     - The drivers are forced low by clamp at their inputs. The main header section turns on from a sensing stage
       on VDDP and stays latched until sleep.
     - wake bench prints peak_ma and vddp_short_pct
   * - R11
     - Searching only two words after wake misses a bit flipped in the other 14.
     - minor
     - The wake bench searches all 16 words.
     - wake bench
   * - R12
     - The kit's sf section is the easy skew for the guard.
     - serious
     - The guard is swept at fs and sf, both supplies and both temperatures.
     - guard bench
   * - R13
     - Run time of the whole-macro benches.
     - serious
     - Measured: a whole-macro run costs about 200 s to read in and about 2 s a nanosecond at tt, holds 3.8 GB,
       and sign-off runs one simulation per 4.6 GB. The decks start without an operating point. See the run time
       table below and the note on sign-off run time.
     - rusage in every whole-macro deck

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - A floating ML keeps its level while a reference on VDDP follows a droop, so a droop eats one side of the
       threshold.
     - serious
     - Fixed. The reference is precharged with the ML and floats from the end of precharge, so a later droop is
       common to both inputs. No droop was injected in a run yet.
     - sense bench measures T with both nodes floating
   * - 2
     - The margin leaves out mismatch of the cell pulldowns and the replica cell.
     - serious
     - Still open: no mismatch run of the margin deck has been made yet.
     - listed in signoff/pending
   * - 3
     - The trim rule reads internal voltages that a user can't measure.
     - serious
     - Fixed. The code is the lowest one at which a word with one far-end mismatch reads as a miss and a matching
       word as a hit, at 25 C and 1.8 V, plus two codes. The margin bench chooses its code by that rule.
     - margin bench (trim_code); tests/test_margin.py
   * - 4
     - The whole-macro benches don't use the code that the margin bench chooses.
     - serious
     - Fixed. The whole-macro decks tie the trim pins to code 2, and a project row holds the code that the margin
       bench's trim search picks at each corner's process to exactly 2, so a design change that moves the code
       fails it until the decks follow.
     - margin bench (trim_code_of_decks)
   * - 5
     - The retention bench starts VDDP at 0 V and misses crowbar current in the VDDP sensing stage near
       mid-supply.
     - serious
     - Fixed. The sensing stage is a NAND with the wake signal, parked high in sleep, so nothing conducts while
       VDDP decays. The retention bench starts VDDP at 0 V and at 0.9 V and reports the worse.
     - retention bench (current_low_ua, current_mid_ua)
   * - 6
     - Nothing clears the match vector when a write and a search arrive together.
     - serious
     - Fixed. phase_gen drives clr = gclk and se and we, which resets every hold latch.
     - wake bench: a write with a search after a matching search, then an idle cycle, both expecting zeros

Run time
--------

Wall time of each whole-macro run in the sign-off run of commit 1de1682 (four runs at a time on eight cores), from
ngspice's rusage: the time in all, the part spent reading the macro in, and the accepted time points. The wake deck
at sf ran past its 45-minute limit there, with its operating point alone taking about 30 minutes; the retention
deck's two runs each solve an operating point. The margin
bench took 324 to 339 s a corner and the model bench 301 to 511 s.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Wall time (s)
     - Reading in (s)
     - Accepted time points
   * - function
     - tt
     - 1,207
     - 202
     - 5,949
   * - function
     - ss
     - 1,176
     - 200
     - 5,699
   * - function
     - ff
     - 1,240
     - 203
     - 6,193
   * - function
     - fs
     - 1,132
     - 197
     - 5,747
   * - function
     - sf
     - 1,407
     - 216
     - 6,188
   * - wake, with the sleep entry
     - tt
     - 1,130
     - 204
     - 3,878
   * - wake, with the sleep entry
     - ss
     - 1,598
     - 217
     - 3,747
   * - wake, with the sleep entry
     - ff
     - 1,177
     - 214
     - 4,008
   * - wake, with the sleep entry
     - fs
     - 1,028
     - 217
     - 3,746
   * - delay
     - tt
     - 362
     - 217
     - 842
   * - delay
     - ss
     - 376
     - 214
     - 820
   * - energy
     - tt
     - 313
     - 220
     - 595
   * - retention, two runs
     - ff
     - 1,345
     - 70 (second run)
     - 3,490

The whole check took about 110 minutes on eight cores, over the 30-minute aim. It holds about 20,000 s of CPU time,
so it would not fit the two-hour CI limit on two cores. The operating points of the two decks that start asleep and
the read-in of every whole-macro run are the next costs to remove.
