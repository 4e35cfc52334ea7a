# Sign-off past the CI time limit

The first CI run of the whole macro did not finish in its two hours. We took one function deck at tt (the first
200 ns of it) and the margin deck at ff apart with ngspice's rusage, one run at a time, and found three costs
besides the transient itself:

- Reading the macro in (subcircuit and parameter expansion) takes about 205 s for the whole macro and 154 s for
  the margin deck's array. Every kit transistor carries its own copy of about 45 binned models, so this goes with
  the number of transistors and is paid once for every ngspice run.
- The operating point took 560 s of the whole macro's 960 s of analysis, and 220 s of the margin deck's 310 s.
  It converged only by dynamic gmin stepping.
- The margin deck limited its step to 20 ps over 20 ns, about 1,000 of its 1,045 points.

The margin bench ran five array decks a corner (three trim codes, the corner, the mid code), each paying for the
read-in and the operating point.

## Fix

- The decks that start awake (function, delay, energy) and the array decks start from their initial conditions
  without an operating point (uic), with the supplies at their level from the first time point. The reset and
  the first cycles settle every node before a check. msen then has an extra rising edge while the replica powers
  up, so the margin deck measured every time from 12 ns on, in the second search (it now runs one search and
  measures from 2 ns, below). The margin deck at ff gave
  f = 350.4 mV with uic and 349.9 mV with the operating point, d and the guard agreed to 0.01 mV, and the fall
  time to 0.2 ps.
- The decks that start asleep (wake, retention) keep the operating point. Without it the sequencer's flops start
  at 0 V and pull hdr_sleep low for about a nanosecond, which turned the header on and lifted VDDP to 0.3 to
  1.8 V before the sleep state took hold; in hand runs at ff the retention current from VDDP at 0 V rose from
  0.94 to 1.5 uA with it.
- The array decks of the margin and model benches limit the step to 50 ps, which moved f and d by 1 to 2 mV from
  a 20 ps limit and halved the transient. The whole-macro decks keep their 0.1 ns limit. With 1 ns, the function
  deck at ss took msen's rise in 0.3 ns steps, the sense amplifier of the matched word 3 resolved as a miss, and
  the deck counted one error; with 0.1 ns the same deck had none. The retention deck keeps 0.1 ns as well,
  although a hand run with 1 ns gave the same current from VDDP at 0 V (0.94 against 0.93 uA in the sign-off run).
- The sense bench moves its injected fall by alter instead of a new parameter and a reset, and limits its step to
  5 ps (from 2 ps), which moved the threshold by 0.4 mV: 17 s a sample instead of 53 s (hand runs).
- The margin bench runs once a corner: the trim search at 25 C and 1.8 V through `option temp` and `alter`, then
  the corner at the chosen code and at the mid code. The deck's choice of code repeats the trim rule for every
  first correct code, and the bench checks it against the rule.
- The sleep-entry sequence runs at the end of the wake deck, which saves one read-in of the macro a corner.

Measured after the fix, from `signoff sim` with up to five runs on eight cores: the margin bench at ff in 527 s
of CPU time in all with its 20 ps step (five array runs and two small decks had taken over half an hour), and the
delay bench at ss in 365 s. A hand run of the function deck that `signoff sim` wrote at ss took 205 s to read in
and 1,189 s of analysis with the 0.1 ns limit. The sense figures (17 s and 53 s a sample) are from hand runs of
one mismatch sample's deck, one at a time.

## Read-in and the asleep decks

- cam_cell gave its compare width and pulldown length as subcircuit parameters, so ngspice kept every binned model
  card of those devices for each of the 256 cells. With the sizes written as numbers the whole macro reads in in
  about 16 s instead of about 200 s (energy deck at tt: 57 s in all against 313 s). The same change moved the
  pulldown into a bin that the kit's ss section models wrongly, which the note on the pulldown bin at ss covers;
  the cell sweep writes its sizes into a copy of the cell.
- The wake and retention decks now start with uic as well. The sequencer's named nets (state, reset stages, clock
  gate enable, gclk, clamp, hdr_sleep) and the power gate's latch, bias and gate nodes start at their sleep levels,
  and the flops are held by the reset from the first time point, so the header stays off.

Check against an operating-point start, one run each of the same commit (85884b9) at ff, retention deck:

| Start | Current, VDDP from 0 V (uA) | Current, VDDP from 0.9 V (uA) | VDDP at the window's start, second run (V) | Wall time (s) |
|---|---|---|---|---|
| operating point | 0.944 | 1.106 | 0.81 | 560 |
| uic and sleep levels | 0.934 | 1.048 | 0.47 | 380 |

The first run agrees within 1%. In the second, the periphery's nodes start at 0 V and share the charge of the
decoupling, so VDDP starts the window lower and the current is 5% lower. Both are far below the 5 uA row. The wake
deck at tt with the new start gave wake_ns = 21.44 ns, 0 wake errors and 0 sleep-entry errors in 304 s (`signoff
sim` at 85884b9), where the operating-point start had taken 1,130 s and given 21.4 ns in the sign-off run of
1de1682.

## Still open

The clean-clone run of `.ci/run` at commit c42a5fa took 45.5 minutes on eight cores and 218 minutes of CPU time.
The function deck is the longest single run, at 490 to 620 s a corner with its 0.1 ns step limit, and the combined
mismatch bench's 120 samples take about half of the CPU time. The specification's 30-minute aim is not reached.

## The combined mismatch sample

The clean-clone run of commit 37aef67 spent about 9,900 s of its 341 CPU minutes in the combined mismatch bench's 120
samples, and the machine of the later runs is about 1.5 times slower (the setup and hold deck at tt took 294 s here
against 181 s there, with the same 1,248 time points). We took one sample at ss apart with ngspice's rusage, in hand
copies of the decks that `signoff sim` wrote for commit 9b53631:

| Part of one sample at ss | CPU (s) |
|---|---|
| search deck, reading in | 18 |
| search deck, transient (two searches, 499 time points) | 63 |
| threshold deck (12 transients, 10,212 time points) | 23 |

The search deck is now lighter (note on the combined mismatch): one search instead of two, and words 0 and 1 with
one scaled row standing for the other 14 words. At ss with mismatch it takes 26 s of CPU and 1.3 GB, with f, d and
msen within 1.1 mV, 0.4 mV and 8 ps of the full deck at every corner tried. The margin bench runs its trim search,
corner and mid-code runs with the same single search on all 16 words, which halves its transients.

Solver settings were not changed. A longer step limit saved only 14% on the setup and hold deck and moved the
retention current by 7% (note on solver accuracy).

## Two cores

CI must land on a machine with two cores within its two hours, so sign-off gets at most 200 minutes of CPU. With two
simulations at a time there is less contention for memory than with five, and a whole-macro run costs about what it
costs alone: the function deck took 776 s at tt, 801 s at ss and 924 s at sf (`signoff sim`, three to four runs at
a time, commit 0f2fb15), against 1,618 s a corner on average in the eight-core check of commit c34301d. Even so, the
benches of that commit add up to about 200 minutes at two at a time, by an estimate from these runs, so three cuts
were made.

- The wake bench matches every word with two searches instead of one search a word. Its array holds A in the even
  words and ~A in the odd ones, so each bit position holds a 1 in some words and a 0 in others, and a bit lost in
  sleep turns its word's match into a miss. The deck has 15 cycles instead of 29. At ss it gave a wake time of
  22.61 ns (22.60 ns in the sign-off run of commit 37aef67) with no wake or sleep-entry error in 270 s of CPU, and at sf 21.34 ns in 369 s
  (`signoff sim` on the changed worktree of commit 0f2fb15, beside three or four other whole-macro runs).
- The retention deck runs 20 cycles and averages the last 10 instead of 30 and 20. At ff it gave 0.955 uA (0.863 uA
  with VDDP started at 0 V, 0.955 uA from 0.9 V, same worktree) in 497 s, against 0.961 uA (0.856 and 0.961 uA) in 635 s with the
  30-cycle deck of commit 0f2fb15.
- The function deck limits its step to 0.2 ns instead of 0.1 ns, which saved 13% of its iterations at ss with the
  same decisions (note on solver accuracy).

Two other cuts were tried and dropped. Driving the function deck's inputs only inside their setup and hold windows,
so that it could stand for the setup and hold bench, read every vector right at ss, ff and sf, but the extra input
edges cost 22% more iterations at ss and 55% more at sf, as much as the bench it would replace. The margin bench's
trim search stops at the first correct code, which is code 0, so it already runs one transient.

With these cuts the clean-clone `.ci/run` of commit 27476b7, held to two cores with taskset (two simulations at a
time), passed in 96.1 minutes and 190 minutes of CPU (design review, run time).

The clean-clone run of commit 57eb2bf, held to two cores in the same way, passed in 86.2 minutes and 171 minutes of
CPU; no bench changed against 27476b7, only the sizing for the search energy, and the whole-macro runs were shorter
(design review, run time).
