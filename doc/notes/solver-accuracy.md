# Solver accuracy of the margin and delay decks

A whole-macro function deck at ss with a 1 ns step limit once read a matched word as a miss, where the same deck
with 0.1 ns had no error. We reproduced the failure on the margin bench's search deck at ss (1.62 V, -40 C, trim
code 2, the commit after c3dee7a), with hand runs of that deck at several solver settings:

| Step limit | reltol | msen after gclk (ns) | f (mV) | d (mV) | Both words read | Wall time (s) |
|---|---|---|---|---|---|---|
| 1 ns | 1e-3 | 2.8309 | 315.1 | -26.4 | no | 35 |
| 1 ns | 1e-4 | 2.6566 | 317.7 | -33.3 | yes | 57 |
| 50 ps | 1e-3 | 2.6858 | 318.8 | -31.9 | yes | 38 |
| 20 ps | 1e-3 | 2.6802 | 318.2 | -33.1 | yes | 60 |
| 50 ps | 3e-4 | 2.6802 | 318.2 | -33.2 | yes | 42 |
| 50 ps | 1e-4 | 2.6754 | 318.1 | -33.3 | yes | 66 |
| 50 ps | 1e-5 | 2.6765 | 318.0 | -33.4 | yes | 105 |

The lines themselves hardly move with the setting (f within 4 mV). What fails at a 1 ns limit and reltol 1e-3 is
the timing of the replica detector and the sense amplifiers: msen comes 145 ps late, and both the one-mismatch
word and the matched word read wrong. The same 1 ns limit at reltol 1e-4 reads both words right, so the failure is
the truncation error control letting the regenerative stages be stepped over at the looser tolerance, not a race
in the circuit. We did not save the latch nodes of the failing run, so the exact course of the wrong decision is
not shown.

## Settings

- The margin, mismatch and model benches run their search deck at reltol 3e-4 with a 50 ps limit. msen there is
  within 4 ps of the reltol 1e-5 run, for 10% more time than reltol 1e-3.
- The delay deck runs at reltol 1e-4 with its 0.1 ns limit. At reltol 1e-3, msen in that deck came about 55 ps
  later than in runs at reltol 1e-4 with trap or gear, which agreed within 10 ps (hand runs of the first cut).
- The function, wake, energy and retention decks keep reltol 1e-3 and their 0.1 ns limit, which the 50 ps row
  above shows to be within 10 ps of converged on the search deck.

## Larger step limits on the whole-macro decks

We tried looser step limits on two whole-macro decks to cut sign-off's CPU time, with hand copies of the decks that
`signoff sim` wrote for commit 9b53631. Neither change was kept.

Setup and hold deck, ss models at -40 C, but at 1.8 V (the hand copy kept the typical supply):

| Step limit | reltol | CPU (s) | Accepted time points | Iterations | msen after the four search edges (ns) | reopen_ns | Errors |
|---|---|---|---|---|---|---|---|
| 0.1 ns | 1e-3 | 349 | 1,245 | 6,920 | 1.6537, 1.6554, 1.6561, 1.6559 | 0.211 | 0 |
| 0.25 ns | 1e-3 | 300 | 948 | 6,089 | 1.6535, 1.6621, 1.6703, 1.6594 | 0.210 | 0 |
| 0.5 ns | 1e-3 | 303 | 881 | 5,918 | 1.6534, 1.6621, 1.6703, 1.6593 | 0.210 | 0 |
| 0.1 ns | 1e-4 | 659 | 2,589 | 14,148 | 1.6315, 1.6283, 1.6288, 1.6284 | 0.130 | 0 |

A longer step saves only 14%, because the iterations, not the time points, set the cost. The table also shows that
the decks' own setting (0.1 ns, reltol 1e-3) is not within 10 ps of a reltol 1e-4 run on this deck: msen comes 22 to
28 ps later, and the latches' reopening 80 ps later. No decision differs. The setup and hold figures that the rows
hold moved by under 1 ps. We have not rerun this at 1.62 V.

Retention deck at ff, both runs of the deck (VDDP from 0 V and from 0.9 V):

| Step limit | reltol | CPU (s) | Current, VDDP from 0 V (uA) | Current, VDDP from 0.9 V (uA) |
|---|---|---|---|---|
| 0.1 ns | 1e-3 | 1,061 | 0.856 | 0.961 |
| 0.5 ns | 1e-3 | 533 | 0.852 | 1.029 |
| 1 ns | 1e-3 | 479 | 1.704 | 1.888 |
| 1 ns | 1e-4 | 652 | 0.927 | 1.139 |

A 0.5 ns limit halves the time but moves the current from VDDP at 0.9 V by 7%, and a 1 ns limit doubles the
current, so the deck keeps 0.1 ns. The 0.1 ns row is a `signoff sim` run and the others
hand copies of its deck, all four at once, times from ngspice's rusage. An earlier hand run with 1 ns had given the same current (note on sign-off run
time), on a circuit before the drawn row. Every figure here is far below the 5 uA row.

## Function deck step limit

The function deck at ss (the deck that `signoff sim` wrote for commit 0f2fb15, hand copies with `wrdata` of msen and
the 16 match outputs) ran with step limits of 0.1, 0.2 and 0.3 ns:

| Step limit (ns) | Iterations | Accepted points | Analysis (s) | Errors, errors at 3 ns, msen errors | msen against 0.1 ns | match outputs against 0.1 ns |
|---|---|---|---|---|---|---|
| 0.1 | 28,233 | 5,593 | 780 | 0, 0, 0 | | |
| 0.2 | 24,512 | 4,145 | 685 | 0, 0, 0 | within 42 ps | within 53 ps |
| 0.3 | 23,733 | 3,814 | 670 | 0, 0, 0 | within 60 ps | within 41 ps |

The times are every crossing of half supply over the 444 ns. At the 3.0 ns strobe every output of the 0.2 ns run
was at least 0.77 V from half supply (0.81 V at 0.1 ns). The function deck checks decisions only, so it takes
0.2 ns. The delay deck, whose figure is a time, keeps 0.1 ns with reltol 1e-4, and the wake, setup and hold,
energy and retention decks keep 0.1 ns, because their figures (the wake current's peak, the pins' setup and hold,
the search's charge, the sleep current) were not checked at a longer step.
