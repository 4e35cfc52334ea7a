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

Review of the first cut
-----------------------

A reading of the first cut (its netlists, benches, configuration, a clean-clone run and hand runs at ss) gave cases
R14 to R24.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R14
     - The input latches closed 0.8 to 1.1 ns after the clk pin at ss against a stated hold of 0.3 ns.
     - serious
     - The input latches close on lclk, formed from the clk pin, and reopen after evaluate and the write phase
       (early latch clock, read below as I1 and I2). The data and address latches take wclk, on write cycles
       only.
     - setup and hold bench (setup_hold_errors, setup_hold_hold_ns, setup_hold_setup_ns) at every corner;
       doc/notes/input-hold.md
   * - R15
     - The one replica detector had no mismatch budget.
     - serious
     - The detector's mirror is low-Vt (pfet_01v8_lvt 1.5/0.35), which gives it overdrive at ss, and 8 replica
       cells compare against the replica search line. A hand deck of the detector with the kit's mismatch (30
       fixed seeds) puts its designed offset at 7.3 sigma at ff (about 193 mV against 26.5 mV), 7.6 at fs and
       11.9 at ss, with no sample tripping at the top of the line.
     - combined mismatch bench (mismatch_f_minus_t_mv, mismatch_t_minus_d_mv); doc/notes/replica-detector.md
   * - R16
     - The margin deck fed VDDP from an ideal source.
     - serious
     - The margin, mismatch and model decks take VDDP through power_gate with its decoupling, and the margin bench
       prints the VDDP droop from the end of precharge to msen (vddp_droop_mv, 7.4 to 11.7 mV over the five corners in the sign-off run of c42a5fa).
     - margin bench at every corner
   * - R17
     - Search energy 9.29 pJ against 8 pJ, with no room for layout.
     - serious
     - A per-block split of the energy cycle (make energy-split) showed the search-line drivers at 43% and the
       sense amplifiers at 27%. The sense amplifier and its hold latch were shrunk, the data and address latches
       clock on write cycles only and the compare devices narrowed to 0.6 um. The energy bench gives 7.29 pJ at tt
       against 8 pJ. The 7.0 pJ that leaves room for the drawn row's wiring is not reached and stands in
       signoff/pending.
     - energy bench; make energy-split and doc/notes/energy-split.md
   * - R18
     - Search delay 2.955 ns at ss with 45 ps to spare. Once the cell's pulldown left the kit's broken ss bin the
       same design gave 3.475 ns.
     - serious
     - eval, pre_n and the latch clocks are formed from the clk pin instead of the clock gate's output, the
       detector's mirror is low-Vt and 8 replica cells pull the replica line down. The delay bench gives 1.887 ns
       at ss.
     - delay bench at ss and tt
   * - R19
     - Vectors were read 8.5 ns after the edge only.
     - minor
     - The function bench also reads every search 3.0 ns after the clk pin's own crossing, as the project row
       search_errors_at_3ns at every corner.
     - function bench
   * - R20
     - The README quoted a run without the wake figure at sf.
     - minor
     - The README and the datasheet quote one run with every corner, named by its commit.
     - wake bench at sf in that run
   * - R21
     - A 1 ns step limit flipped a decision at ss.
     - minor
     - Reproduced on the margin search deck at ss. At reltol 1e-3 and a 1 ns limit msen came 145 ps late and
       both words read wrong; at reltol 1e-4 the same limit read both right. The margin decks run at reltol 3e-4
       (msen within 4 ps of reltol 1e-5) and the delay deck at 1e-4.
     - doc/notes/solver-accuracy.md; margin and delay benches
   * - R22
     - The model takes its timing from the run it is compared with.
     - serious
     - The model's timing comes from block runs of the periphery and the replica (section on the model below).
     - model bench, row model_margin_error_pct; doc/notes/model.md
   * - R23
     - Sign-off cost about 20,000 s of CPU.
     - serious
     - Sizes are numbers in every netlist (the macro reads in in 16 s instead of 200 s), and the wake and
       retention decks start with uic from the sleep state. The run time table below is from the final run.
     - doc/notes/sign-off-run-time.md; rusage in every whole-macro deck
   * - R24
     - The mismatch of the cells and the replica was in no row.
     - serious
     - The combined mismatch bench varies every device of the margin deck together, with the threshold from the
       sense deck under a seed of its own, 30 samples at tt, ss, ff and fs.
     - mismatch_f_minus_t_mv, mismatch_t_minus_d_mv (3 sigma); make mismatch-200

Two findings of our own came with this work:

- The cell's pulldown (pfet_01v8_hvt 0.42/0.5 um) sat in kit bins whose ss section is wrong, once too leaky and
  once too strong, so every earlier ss figure of the array was optimistic. It is now 0.6/0.45 um
  (doc/notes/pulldown-bin-at-ss.md).
- The cell sweep's guard deck had lost its model lines (doc/notes/pulldown-bin-at-ss.md).

Early latch clock
-----------------

The fix of R14 changed the plan, so it was read before it was built by a reviewer who had only the specification,
the plan, the earlier reviews and the proposal. The reviewer sized the proposal in hand decks (files under the
review's own folder, not kept in the project) and found no serious fault.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - I1
     - With eval, wr, clr, pre and lclk formed from the clk pin, the pin carries about 17 fF in sleep. At ff and
       100 MHz its driver supplies 3.4 uA against 0.5 uA before, which the retention row (the macro's VDD) does
       not see.
     - minor
     - Kept, and stated in the datasheet and the input hold note. The macro's own sleep current did not change
       (0.88 against 0.87 uA in the reviewer's deck).
     - retention bench; doc/notes/input-hold.md
   * - I2
     - The data and address latches close on wclk, 0.47 ns after the pin at ss, and hold 0.3 ns only through
       their input inverter's delay, about 50 ps of margin in the reviewer's decks.
     - minor
     - wclk is formed from the pin through two gates rather than behind lclk, and each data and address pin meets an
       input inverter. A hand copy of the setup and hold deck at ss with 0.132 ns of hold at the pins gave 0
       errors.
     - setup and hold bench at every corner

Replica detector against a floating reference
---------------------------------------------

A detector that compares the replica line with a reference precharged and floating with it was proposed for R15
and R18 and read the same way. The reviewer ran the designer's draft against the first cut's detector on one
bench. The draft was dropped in block runs for the same reasons before the reading came back, and is not built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - The kick of the reference was undone by the input device's channel charge when the tail turned on (at fs
       the reference was back at VDDP when msen latched), so the offset was set by devices, not by a capacitor
       ratio.
     - serious
     - Draft dropped.
     - doc/notes/replica-detector.md (item 5)
   * - D2
     - At ss the mirror's PMOS needs about 1.1 V, so the input pair sat in triode and msen came only 0.245 ns
       earlier.
     - serious
     - Draft dropped. msen was brought forward by 16 pulldowns on the replica search line instead.
     - delay bench at ss
   * - D3
     - A 90 mV VDDP droop held through evaluate delayed msen by 1.23 ns at ss.
     - serious
     - Draft dropped. The margin deck now runs VDDP through power_gate (R16).
     - margin bench (vddp_droop_mv)
   * - D4
     - The kick raced the replica line whichever gate drove it.
     - minor
     - Draft dropped.
     - none
   * - D5
     - Trim codes 0 to 7 move msen by about 40 ps, against a detector lag of 0.25 to 1.29 ns over corners, for
       the draft and for the first cut's detector alike.
     - minor
     - Open. The trim code stays at 2 at every corner because code 0 already reads correctly; the trim's range
       belongs with the model's work on trim (R22).
     - margin bench (trim_code_of_decks)

Sense enable delay
------------------

On the drawn row the combined-mismatch rows failed at ss, and the far-end line still falls about 0.1 mV/ps when
msen fires there. Two slow inverters between the replica's sense-enable latch and the msen driver were proposed to
hold msen back, and were read before they were built by a reviewer who had the specification, the plan, the change
and its reason. The reviewer ran the project's benches on the change (after the bit cell's wiring cut) and on the
commit before it, and a scratch deck of the chain into 16 sense amplifiers that the project does not keep.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - M1
     - With the delay alone, T - d at ss over 30 mismatch samples was 55.1 mV as mean less three sigma (one sample
       69.4 mV) against 75 mV, while f - T was 111.0 mV. The delay buys only f - T.
     - serious
     - The threshold was raised with the delay (the sense amplifier's width ratio), so that both rows share the
       166 mV that the two sides hold together at ss.
     - mismatch bench at tt, ss, ff and fs
   * - M2
     - The later msen lets the matched line droop further: d at ss rose from 1.45 to 3.52 mV and T - d fell by
       2 mV, and at tt d rose from -0.11 to 2.39 mV.
     - minor
     - Covered by the same re-centring. d stayed between 1.5 and 4.4 mV at every corner, 85 C included.
     - margin bench (d_mv) at every corner
   * - M3
     - The chain adds 0.29 to 0.31 ns at tt, not the 0.2 ns that its comment gave (0.47 to 0.49 ns at ss, 0.22 ns at
       ff). It does not track the match line: at ff it is 1.3 times the far-end line's 250 mV fall, at ss 0.42.
     - minor
     - Comment corrected. Every corner keeps its margin, ff the largest T - d (223 mV).
     - margin bench at every corner

The reviewer found no fault in the search delay at ss (2.740 ns with 260 ps to spare), the function bench at ss
(0 errors, also read 3.0 ns after the clock), the margin at the crossings ff at 1.62 V and 85 C and ss at 1.98 V and
-40 C, the msen edge (278 ps against 274 ps at ss), the time left to decide before evaluate ends (match valid at
2.74 ns of 5 ns), and the chain's own mismatch (22.6 ps sigma at ss, about 2 mV on f against f's 10.7 mV). Not run
in the reading: mismatch at tt, ff and fs, delay at the crossings, and the function bench at the other corners.

Review of the drawn row
-----------------------

A reading of the drawn row (its netlists, benches, configurations, notes and layout pictures at commit 9b53631 and a
clean-clone CI run) gave cases R25 to R28. R25 (the trim's range) and R27 (the search energy) are still open and stand
in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R25
     - Trim codes 0 to 7 move msen by about 40 ps, against msen's own sigma of 81 ps at ss, so the trim can't
       correct a replica that is off.
     - serious
     - Open, with the model's work on trim.
     - listed in signoff/pending (trim_range)
   * - R26
     - Sign-off does not fit a machine with two cores: 341 minutes of CPU at commit 37aef67, about 1.5 times that
       on the slower machines of the same kind, 9,900 s of it in the combined mismatch bench.
     - serious
     - One mismatch sample at ss spent 18 s reading in, 63 s in its search transient and 23 s in the threshold
       deck. The sample now searches once on words 0 and 1 and one extracted row scaled by 14 for the other words
       (f, d and msen within 1.1 mV, 0.4 mV and 8 ps of the full deck, sample by sample under the same seeds), and
       the threshold deck starts from its precharged line without its two end checks (same thresholds at tt, ss
       and ff, 7.9 mV lower at fs, where the old start left the cells metastable). The margin deck searches once.
       Sign-off runs as many simulations as the process's cores and the memory allow. No solver setting changed:
       longer step limits saved 14% on the setup and hold deck and moved the retention current by 7%. The setup
       and hold bench was not shortened, because each of its cycles carries a check. The clean-clone check took
       403 minutes of CPU, over the 200-minute aim. A later check on two cores took 190 minutes (run time below).
     - run time table below; doc/notes/sign-off-run-time.md, doc/notes/combined-mismatch.md,
       doc/notes/solver-accuracy.md, doc/notes/sense-threshold.md
   * - R27
     - Search energy 9.17 pJ at tt with the extracted row against 8 pJ.
     - serious
     - Open. `make energy-split` now splits the search on the drawn row as sign-off extracts it, with the precharge
       and the sense amplifier apart (9.168 pJ at commit c28749a). Three sizing attempts on the whole macro, all kept,
       brought it to 8.34 pJ at tt: compare devices 0.42 um (guard 165.8 mV at fs, 1.98 V, 85 C), search-line drivers
       1.5 and 2.0 um, and smaller select gates on eval. Margin, combined mismatch, search delay, setup and hold and
       wake held at their tightest corners (`signoff sim` runs of each bench). The rest is mostly the sense
       amplifiers' reset, the compare nodes and pre_n, and needs a change to the architecture.
     - listed in signoff/pending (search_energy_pj, energy_room); doc/notes/energy-split.md
   * - R28
     - The crossings and the 200-sample combined mismatch had not run on the drawn row.
     - minor
     - Both ran. At the crossings every row held, ss_passives_low the tightest (margin 258.6 mV, T - d 110.1 mV).
       The 200 samples at ss gave f - T of 105.1 mV and T - d of 72.4 mV as mean less three sigma, the latter below
       the 75 mV of the 30-sample row, with no wrong read. That miss stands in signoff/pending.
     - make crossings (doc/notes/crossings.md); make mismatch-200 (doc/notes/combined-mismatch.md)

Datasheet conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - Sleep setup, retention current and threshold sigma held only with schematic cell netlists or fast pre_n
       and msen edges.
     - minor
     - The rows state their conditions.
     - runs outside the project's benches; signoff/pending (seq_cell_junctions)

Model with its own timing
-------------------------

R22 (the model took t_pre, t_mismatch and t_msen from the transistor run that it is compared with) is closed. The
model bench now gets pre_n's release and the compare node's fall from a periphery block run, msen from the replica
line's current and capacitance at every trim code and the detector's trip, lag and delay, and compares with a
separate one-search run of the lighter array. `signoff sim signoff/cam16x16.toml model` on the worktree of commit
0f2fb15 gave margin errors of 4.23% (tt), 6.42% (ss), 2.13% (ff), 5.14% (fs) and 5.39% (sf), with the model's msen
within 122 ps of the transistors' and the trim rule picking code 2 by the model at every corner (note on the
match-line model). The planted fault that doubles the replica's trim unit moves the model's trim unit from 3.885 to
6.021 fF at tt, past the row model_trim_unit_ff.

Run time
--------

The clean-clone `.ci/run` of commit f312868 (empty HOME, `env -i`, held to two cores with taskset, two simulations
at a time) ended with exit 0, SIGNOFF OPEN for cam16x16 on the search energy alone, 3 of 3 planted faults caught,
and SIGNOFF PASS for cam_row, with each row's worst-corner figure the same as in the README's table from the run of
commit 57eb2bf. It took 152.3 minutes and 301 minutes of CPU (293 user, 8 system), over CI's 120 minutes and the
200-minute budget. From the file times of the run folders: function 3,349 s, combined mismatch 2,447 s, wake 1,268
s, setup and hold 1,033 s, model 985 s, retention 748 s, margin 735 s, delay 412 s, sense 347 s, flow 158 s, energy
120 s, guard 9 s. No bench changed against commit 57eb2bf. The energy deck's transient took 98 s of ngspice's
analysis time in this run and 139 s in a `signoff sim` of the same deck at tt right after it, alone on a third core,
so the machine's speed moved by about 1.4 times between runs. The cause of that spread was not traced.

Earlier run, commit 57eb2bf:

The clean-clone `.ci/run` of commit 57eb2bf (empty HOME, held to two cores with taskset, two simulations at a time)
passed in 86.2 minutes with 171 minutes of CPU (166 user, 4 system). From the file times of the run folders: function
3,242 s, combined mismatch 2,217 s for 120 samples, wake 1,329 s, setup and hold 961 s, model 689 s, delay 439 s,
retention 439 s, margin 437 s, sense 164 s, flow 112 s, energy 92 s, guard 4 s. No bench changed against commit
27476b7; the changes between the two are the sizing for the search energy and the docs, and the whole-macro
runs took less time. The cause was not traced.

Earlier run, commit 27476b7:

The clean-clone `.ci/run` of commit 27476b7 (empty HOME, held to two cores with taskset, so sign-off ran two
simulations at a time) passed in 96.1 minutes with 190 minutes of CPU (185 user, 5 system), inside CI's 120 minutes
and the 200-minute budget. From the file times of the run folders: function 3,586 s, combined mismatch 2,566 s for
120 samples (21 s a sample), wake 1,388 s, setup and hold 1,034 s, model 782 s, delay 547 s, margin 494 s, retention
464 s, sense 186 s for 30 samples, flow 97 s, energy 96 s, guard 7 s. The cuts that brought it there (the wake
bench's two searches, the shorter retention window, the function deck's 0.2 ns step) and their checks are in
doc/notes/sign-off-run-time.md and doc/notes/solver-accuracy.md. The specification's 30-minute aim is still not
reached and stands in signoff/pending.

Earlier run, commit c34301d:

The clean-clone `.ci/run` of commit c34301d (empty HOME, five simulations at a time on eight cores) took 82.6
minutes and 403 minutes of CPU (396 user, 7 system), on a machine about 1.5 times slower than the one of the table
below. Each bench's time, from the file times of its run folders (one simulation a folder, so close to its CPU time):
function 8,088 s, wake 5,161 s, combined mismatch 4,412 s for 120 samples (37 s a sample), setup and hold 1,776 s,
model 1,308 s, retention 1,253 s, delay 999 s, margin 775 s, sense 317 s for 30 samples, energy 190 s, flow 143 s,
guard 9 s. The whole-macro decks now take 17,500 s of the 24,400 s, so the 200-minute aim can't be met without
cutting what they check, and ci_time_aim stays in signoff/pending.

Earlier table, commit 37aef67:

Wall time of each whole-macro run in the sign-off run of `make check` on a clean clone of commit 37aef67 (five runs
at a time on eight cores, the extracted row in every word), from ngspice's rusage: the time in all, the part spent
before the transient (reading the macro in), and the accepted time points. The command benches print no rusage, so
their times come from the file times of their run folders: the margin bench took 851 s for its five corners, the
model bench 747 s, the sense bench's 30 samples 365 s, the combined mismatch bench's 120 samples about 9,900 s and
the drawn row's own bench 33 s for its five corners (840 s while it searched 16 rows through the whole periphery).

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Wall time (s)
     - Reading in (s)
     - Accepted time points
   * - function
     - tt
     - 834
     - 20
     - 6,076
   * - function
     - ss
     - 823
     - 21
     - 5,593
   * - function
     - ff
     - 827
     - 19
     - 6,150
   * - function
     - fs
     - 760
     - 19
     - 5,674
   * - function
     - sf
     - 927
     - 19
     - 6,223
   * - wake, with the sleep entry
     - tt
     - 506
     - 20
     - 3,944
   * - wake, with the sleep entry
     - ss
     - 507
     - 18
     - 3,670
   * - wake, with the sleep entry
     - ff
     - 497
     - 17
     - 4,009
   * - wake, with the sleep entry
     - fs
     - 454
     - 16
     - 3,717
   * - wake, with the sleep entry
     - sf
     - 604
     - 16
     - 4,056
   * - setup and hold
     - tt
     - 181
     - 15
     - 1,248
   * - setup and hold
     - ss
     - 184
     - 17
     - 1,177
   * - setup and hold
     - ff
     - 197
     - 20
     - 1,293
   * - setup and hold
     - fs
     - 165
     - 22
     - 1,189
   * - setup and hold
     - sf
     - 256
     - 17
     - 1,350
   * - delay
     - tt
     - 242
     - 17
     - 1,650
   * - delay
     - ss
     - 253
     - 15
     - 1,636
   * - energy
     - tt
     - 96
     - 19
     - 609
   * - retention, two runs
     - ff
     - 638
     - not separated
     - 3,529

The whole `.ci/run` took 70.8 minutes on eight cores (341 minutes of user CPU time), against 67.7 minutes (326) for
commit 112d087. The row bench now costs seconds, and the combined mismatch bench, still the largest part, took about
1,200 s more than in that run. On two cores the check would take close to three hours,
over the CI limit. The 30-minute aim is not reached.
