# Match-line model

The model predicts the margin at sense enable from block runs at the corner, and never from the row that it is
compared with. benches/model_bench.py runs the blocks and model/cam_model.py holds the equations.

## Blocks

- Periphery: phase_gen and one sl_driver with a column's load (16 cells and 15.4 fF) give the release of pre_n
  (t_pre) and the fall of a mismatched compare node (t_mismatch). pre_n, eval, lclk and clr carry 150, 55, 55 and
  20 fF, estimates of their loads in the macro.
- Replica line: copies of replica_ml with the line forced down and back up give its current and capacitance against
  its voltage at codes 0, 1, 2 and 4, and codes 3, 5, 6 and 7 are their sums. A copy with its search line held high
  gives the line's level at the compare edge.
- Detector: three copies with the line forced down ramps of 0.1, 1 and 3 V/ns give a static trip, a first-order lag
  and the delay from the trip to msen (163 mV, 346 ps and 0.57 ns at tt).
- Match line: one cell's pulldown and matched leakage against the line's voltage, the line's capacitance by AC at
  8 levels, and a matched row's kicks on the model's own timeline.

The model integrates the replica line through the lagging detector to get msen at every code, then the matched and
the one-mismatch lines to msen. The transistor reference is the lighter one-search array of the combined mismatch
bench (words 0 and 1 and one row scaled for the other 14) at code 2.

## Trim and sense offset

The model's margin is printed at every code, and the trim rule is applied to the model's reads at 25 C and 1.8 V
(model_trim_code). The sense threshold comes from the sense bench's deck at the corner. Its sigma is the 11.26 mV of
the threshold's mismatch run (note on the sense threshold), and the detector's trip sigma is taken from the note on
the replica detector offset (ff 26.5, fs 22.7, ss 24.2 mV, and the largest at tt and sf). The two are combined
through the replica's slope at the trip and the line's slope at msen, and f - T and T - d are printed in units of
that sigma.

## Results

`signoff sim signoff/cam16x16.toml model --corner C` on the worktree of commit 0f2fb15:

| Corner | Model margin (mV) | Transistor margin (mV) | Error (%) | msen, model against transistors (ps) | Trim code, model | f - T, T - d (sigma) |
|---|---|---|---|---|---|---|
| tt | 410.96 | 394.28 | 4.23 | -53 | 2 | 16.7, 14.9 |
| ss | 275.97 | 259.32 | 6.42 | +55 | 2 | 11.9, 8.3 |
| ff | 521.50 | 532.87 | 2.13 | -122 | 2 | 23.1, 18.2 |
| fs | 405.92 | 386.06 | 5.14 | -76 | 2 | 20.0, 11.3 |
| sf | 443.48 | 420.78 | 5.39 | +14 | 2 | 17.1, 16.1 |

The trim rule picks code 2 by the model at every corner, as the transistors do. Codes 0 to 7 move msen by about
56 ps at tt and the margin by 11 mV (407.7 to 418.8 mV), so the trim's range stays small (trim_range in
signoff/pending). At tt the model gives f = 439 and d = 28 mV against 399 and 4.6 mV, so the margin agrees better
than f and d alone: the kick that msen couples into both lines falls out of f - d.

## Fault

The planted fault draws each trim unit of the replica at twice its width. The model's trim unit, read from the
replica's block run at the detector's trip, goes from 3.885 to 6.021 fF at tt, past the 5 fF of the row
model_trim_unit_ff, while the margin's error barely moves (4.23 to 4.21%), because the model and the transistors
follow the same larger unit (hand run of the patched copy at tt).

## Not yet made

The records too long for CI (margin against trim code and temperature at three supplies, and the rate of wrong
decisions against the offsets over many macros) are not made yet.
