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
