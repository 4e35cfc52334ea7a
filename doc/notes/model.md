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

## Records

`make model-records` runs the model at 27 corners outside CI: tt, ss and ff at 1.62, 1.8 and 1.98 V and at -40, 25
and 85 C, with ss and ff at the resistor and capacitor corners of the locked ss and ff (benches/model_records.toml).
At each corner benches/model_records.py runs the model bench's periphery, replica and block runs and the sense
threshold deck once, without the transistor reference. It prints the margin at every code, and f - T and T - d at
code 2, the decks' code.

Each corner then runs a Monte Carlo of the offsets on the model's figures:

- 100,000 macros are drawn with a fixed seed, the same draws at every corner and scale. A macro has one detector trip
  offset (sigma k times the trip sigma of its process) and one threshold offset for each of its 16 sense amplifiers
  (sigma k times 11.26 mV). k runs from 1 to 6 and scales both.
- The trip offset moves msen through the model itself. The detector's trip is moved to 81 offsets that span the
  draws at k = 6 (up to the last that fires msen). msen, f and d are computed at each, and every macro's f and d are
  interpolated at its own offset.
- Each word reads once as a one-mismatch word, wrong unless f is above its threshold, and once as a matched word,
  wrong unless d is below it, at code 2. This gives 3.2 million decisions for each corner and scale.
- A trip above the replica line's level at the compare edge is held at that level, so the detector trips at the edge.
- A trip that the replica line does not reach within 3 ns of the compare edge (the model's window) fires no msen, and
  every read of that macro counts as wrong. At ss, 1.62 V and -40 C the replica run's current falls to zero near
  1.16 V, so the line slows as it nears that level, and a trip 194 mV later than the detector's own is not reached
  in time. At the other corners that trip lies 274 to 680 mV later, or beyond every draw.

scripts/model_records_tables.py writes the tables below from the run folders into build/model_records/tables.md. A
figure that is missing or not a finite number is written as missing and fails the target, as does a failed corner.

### Results

One run of `taskset -c 3,4 make model-records JOBS=2` on the worktree of commit 67fcd5d, which held the record
scripts uncommitted, with other uncommitted work that leaves the model's decks unchanged (20.2 minutes, 39.9 minutes
of CPU). Every corner finished and no figure was missing. At the
locked tt, ss and ff corners the margins agree with the model bench's in the Results section above to 0.05 mV.

Margin f - d at msen (mV):

| Process | Supply (V) | Temperature (C) | Code 0 | Code 1 | Code 2 | Code 3 | Code 4 | Code 5 | Code 6 | Code 7 | f - T at code 2 | T - d at code 2 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.62 | -40 | 282.6 | 284.2 | 284.8 | 286.2 | 286.6 | 288.0 | 288.5 | 289.8 | 172.8 | 112.0 |
| tt | 1.62 | 25 | 324.0 | 325.6 | 326.3 | 327.9 | 328.5 | 330.0 | 330.7 | 332.1 | 199.6 | 126.7 |
| tt | 1.62 | 85 | 359.5 | 361.2 | 362.0 | 363.7 | 364.4 | 366.1 | 366.8 | 368.4 | 218.2 | 143.8 |
| tt | 1.80 | -40 | 371.9 | 373.8 | 374.8 | 376.6 | 377.5 | 379.2 | 380.1 | 381.8 | 222.2 | 152.6 |
| tt | 1.80 | 25 | 407.7 | 409.8 | 411.0 | 412.9 | 413.9 | 415.9 | 416.9 | 418.8 | 243.4 | 167.6 |
| tt | 1.80 | 85 | 438.7 | 441.0 | 442.2 | 444.4 | 445.5 | 447.7 | 448.8 | 450.9 | 259.9 | 182.3 |
| tt | 1.98 | -40 | 458.4 | 461.0 | 462.4 | 464.9 | 466.2 | 468.6 | 469.8 | 472.0 | 281.9 | 180.5 |
| tt | 1.98 | 25 | 487.8 | 490.7 | 492.3 | 495.0 | 496.4 | 498.9 | 500.4 | 503.0 | 296.9 | 195.3 |
| tt | 1.98 | 85 | 514.4 | 517.1 | 518.5 | 521.1 | 522.4 | 525.0 | 526.4 | 529.3 | 309.0 | 209.5 |
| ss | 1.62 | -40 | 274.1 | 275.5 | 276.0 | 277.3 | 277.6 | 278.9 | 279.3 | 280.5 | 182.6 | 93.4 |
| ss | 1.62 | 25 | 314.0 | 315.7 | 316.4 | 318.0 | 318.6 | 320.1 | 320.7 | 322.2 | 212.5 | 103.9 |
| ss | 1.62 | 85 | 351.9 | 353.6 | 354.4 | 356.1 | 356.8 | 358.4 | 359.2 | 360.7 | 235.3 | 119.1 |
| ss | 1.80 | -40 | 365.8 | 367.7 | 368.5 | 370.4 | 371.1 | 372.9 | 373.7 | 375.4 | 226.9 | 141.6 |
| ss | 1.80 | 25 | 399.6 | 401.9 | 402.9 | 405.0 | 405.9 | 407.9 | 408.9 | 410.8 | 247.4 | 155.5 |
| ss | 1.80 | 85 | 433.5 | 435.9 | 437.0 | 439.1 | 440.2 | 442.3 | 443.4 | 445.4 | 266.8 | 170.2 |
| ss | 1.98 | -40 | 457.6 | 459.9 | 461.1 | 463.4 | 464.4 | 466.7 | 467.9 | 470.0 | 283.1 | 177.9 |
| ss | 1.98 | 25 | 484.2 | 487.1 | 488.6 | 491.3 | 492.6 | 495.1 | 496.4 | 498.9 | 298.0 | 190.5 |
| ss | 1.98 | 85 | 513.3 | 516.3 | 517.9 | 520.7 | 522.2 | 524.9 | 526.3 | 528.9 | 314.2 | 203.7 |
| ff | 1.62 | -40 | 296.9 | 298.3 | 299.0 | 300.3 | 300.8 | 302.1 | 302.7 | 303.9 | 174.1 | 124.8 |
| ff | 1.62 | 25 | 335.0 | 336.7 | 337.4 | 338.9 | 339.6 | 341.1 | 341.9 | 343.3 | 196.5 | 140.9 |
| ff | 1.62 | 85 | 368.4 | 370.1 | 370.9 | 372.6 | 373.4 | 375.1 | 375.9 | 377.4 | 212.9 | 158.1 |
| ff | 1.80 | -40 | 384.6 | 386.6 | 387.5 | 389.4 | 390.2 | 392.0 | 392.8 | 394.5 | 230.8 | 156.7 |
| ff | 1.80 | 25 | 416.2 | 418.5 | 419.6 | 421.6 | 422.8 | 424.8 | 425.9 | 427.9 | 247.2 | 172.4 |
| ff | 1.80 | 85 | 443.6 | 445.8 | 447.2 | 449.6 | 450.8 | 453.1 | 454.2 | 456.4 | 258.9 | 188.4 |
| ff | 1.98 | -40 | 465.4 | 467.6 | 468.8 | 470.9 | 472.0 | 474.0 | 475.1 | 477.1 | 294.9 | 173.9 |
| ff | 1.98 | 25 | 492.3 | 494.7 | 496.0 | 498.3 | 499.4 | 501.6 | 502.8 | 504.8 | 308.5 | 187.5 |
| ff | 1.98 | 85 | 517.6 | 520.1 | 521.5 | 523.9 | 525.1 | 527.4 | 528.6 | 530.7 | 317.1 | 204.4 |

Wrong decisions at code 2, with the one-mismatch and the matched words' shares in parentheses:

| Process | Supply (V) | Temperature (C) | Decisions | k = 1 | k = 2 | k = 3 | k = 4 | k = 5 | k = 6 | Macros without msen |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.62 | -40 | 3,200,000 | 0 | 0 | 1,836 (553 + 1,283) | 25,905 (8,265 + 17,640) | 105,218 (37,362 + 67,856) | 227,322 (86,325 + 140,997) | 34 at k = 3, 466 at k = 4, 1,950 at k = 5, 4,180 at k = 6 |
| tt | 1.62 | 25 | 3,200,000 | 0 | 0 | 145 (2 + 143) | 4,729 (607 + 4,122) | 28,789 (6,267 + 22,522) | 81,095 (22,220 + 58,875) | 16 at k = 4, 184 at k = 5, 670 at k = 6 |
| tt | 1.62 | 85 | 3,200,000 | 0 | 0 | 13 (1 + 12) | 1,432 (286 + 1,146) | 11,672 (2,980 + 8,692) | 41,138 (12,079 + 29,059) | 16 at k = 5, 153 at k = 6 |
| tt | 1.80 | -40 | 3,200,000 | 0 | 0 | 3 (0 + 3) | 845 (156 + 689) | 10,156 (2,778 + 7,378) | 38,417 (11,770 + 26,647) | 8 at k = 4, 125 at k = 5, 472 at k = 6 |
| tt | 1.80 | 25 | 3,200,000 | 0 | 0 | 0 | 170 (11 + 159) | 2,997 (560 + 2,437) | 15,269 (3,872 + 11,397) | 5 at k = 5, 62 at k = 6 |
| tt | 1.80 | 85 | 3,200,000 | 0 | 0 | 0 | 52 (17 + 35) | 1,375 (406 + 969) | 8,266 (2,591 + 5,675) | 7 at k = 6 |
| tt | 1.98 | -40 | 3,200,000 | 0 | 0 | 0 | 41 (0 + 41) | 1,175 (49 + 1,126) | 7,525 (953 + 6,572) | 2 at k = 5, 37 at k = 6 |
| tt | 1.98 | 25 | 3,200,000 | 0 | 0 | 0 | 8 (0 + 8) | 433 (14 + 419) | 3,399 (285 + 3,114) | 2 at k = 6 |
| tt | 1.98 | 85 | 3,200,000 | 0 | 0 | 0 | 2 (0 + 2) | 173 (14 + 159) | 1,819 (252 + 1,567) | none |
| ss | 1.62 | -40 | 3,200,000 | 0 | 86 (32 + 54) | 16,168 (5,825 + 10,343) | 103,386 (36,921 + 66,465) | 248,989 (89,515 + 159,474) | 419,706 (155,644 + 264,062) | 2 at k = 2, 364 at k = 3, 2,292 at k = 4, 5,404 at k = 5, 8,972 at k = 6 |
| ss | 1.62 | 25 | 3,200,000 | 0 | 2 (0 + 2) | 1,754 (16 + 1,738) | 18,820 (992 + 17,828) | 65,179 (7,509 + 57,670) | 147,856 (28,468 + 119,388) | 1 at k = 3, 57 at k = 4, 383 at k = 5, 1,396 at k = 6 |
| ss | 1.62 | 85 | 3,200,000 | 0 | 0 | 341 (0 + 341) | 6,608 (80 + 6,528) | 29,726 (1,598 + 28,128) | 74,206 (8,497 + 65,709) | 1 at k = 4, 38 at k = 5, 243 at k = 6 |
| ss | 1.80 | -40 | 3,200,000 | 0 | 0 | 48 (16 + 32) | 3,190 (921 + 2,269) | 22,134 (6,583 + 15,551) | 76,163 (25,309 + 50,854) | 1 at k = 3, 57 at k = 4, 384 at k = 5, 1,398 at k = 6 |
| ss | 1.80 | 25 | 3,200,000 | 0 | 0 | 2 (0 + 2) | 455 (5 + 450) | 5,332 (525 + 4,807) | 23,047 (4,055 + 18,992) | 14 at k = 5, 116 at k = 6 |
| ss | 1.80 | 85 | 3,200,000 | 0 | 0 | 0 | 134 (5 + 129) | 2,287 (225 + 2,062) | 11,336 (1,849 + 9,487) | 9 at k = 6 |
| ss | 1.98 | -40 | 3,200,000 | 0 | 0 | 0 | 60 (0 + 60) | 1,748 (242 + 1,506) | 10,678 (2,162 + 8,516) | 14 at k = 5, 114 at k = 6 |
| ss | 1.98 | 25 | 3,200,000 | 0 | 0 | 0 | 14 (0 + 14) | 579 (14 + 565) | 4,140 (318 + 3,822) | 2 at k = 6 |
| ss | 1.98 | 85 | 3,200,000 | 0 | 0 | 0 | 3 (0 + 3) | 240 (8 + 232) | 2,327 (217 + 2,110) | none |
| ff | 1.62 | -40 | 3,200,000 | 0 | 0 | 218 (25 + 193) | 8,083 (2,281 + 5,802) | 42,580 (13,846 + 28,734) | 121,024 (44,908 + 76,116) | 1 at k = 3, 86 at k = 4, 473 at k = 5, 1,591 at k = 6 |
| ff | 1.62 | 25 | 3,200,000 | 0 | 0 | 24 (5 + 19) | 1,937 (498 + 1,439) | 14,840 (4,480 + 10,360) | 50,200 (16,813 + 33,387) | 1 at k = 4, 37 at k = 5, 242 at k = 6 |
| ff | 1.62 | 85 | 3,200,000 | 0 | 0 | 3 (1 + 2) | 734 (373 + 361) | 7,113 (3,151 + 3,962) | 27,219 (11,140 + 16,079) | 2 at k = 5, 40 at k = 6 |
| ff | 1.80 | -40 | 3,200,000 | 0 | 0 | 2 (0 + 2) | 419 (13 + 406) | 5,349 (787 + 4,562) | 24,392 (5,560 + 18,832) | 18 at k = 5, 156 at k = 6 |
| ff | 1.80 | 25 | 3,200,000 | 0 | 0 | 0 | 110 (11 + 99) | 2,131 (334 + 1,797) | 11,251 (2,500 + 8,751) | 16 at k = 6 |
| ff | 1.80 | 85 | 3,200,000 | 0 | 0 | 0 | 24 (7 + 17) | 955 (298 + 657) | 6,144 (1,936 + 4,208) | 1 at k = 6 |
| ff | 1.98 | -40 | 3,200,000 | 0 | 0 | 0 | 88 (0 + 88) | 1,645 (5 + 1,640) | 8,390 (295 + 8,095) | 8 at k = 6 |
| ff | 1.98 | 25 | 3,200,000 | 0 | 0 | 0 | 20 (0 + 20) | 705 (3 + 702) | 4,520 (135 + 4,385) | none |
| ff | 1.98 | 85 | 3,200,000 | 0 | 0 | 0 | 3 (0 + 3) | 227 (5 + 222) | 2,202 (160 + 2,042) | none |

- The margin grows with supply and temperature at every process, from 276.0 mV at ss, 1.62 V and -40 C to 521.5 mV
  at ff, 1.98 V and 85 C at code 2. Supply and temperature move it more than the process does. At 1.8 V and 25 C
  the three processes lie within 17 mV of each other.
- Codes 0 to 7 move the margin by 6.4 to 15.6 mV at every corner, so the trim moves it little everywhere
  (trim_range in signoff/pending).
- T - d is the smaller side at every corner. It is smallest at ss, 1.62 V and -40 C (93.4 mV, against 182.6 mV for
  f - T).
- At the measured sigmas (k = 1) no decision was wrong at any corner. Wrong decisions start at k = 2 at ss and
  1.62 V (86 at -40 C and 2 at 25 C). At k = 3 they appear at 13 corners, every corner at 1.62 V, every process at
  1.8 V and -40 C, and ss at 1.8 V and 25 C. At k = 4 every corner has some.
- Most wrong decisions are matched words read as a miss, because T - d is the smaller side. One-mismatch words go
  wrong almost only in macros whose detector trips early or fires no msen. Of the 86 at ss, 1.62 V and -40 C at k = 2,
  64 come from the two macros without msen, and the other 22 are matched words.

The model's d is 24 mV above the transistors' at tt and its f is 40 mV above (Results above), so the counts lean
pessimistic for matched words and optimistic for one-mismatch words. tt takes the largest measured trip sigma
(26.5 mV), as its own was not measured. The two offsets are the only mismatch drawn, so the line, the replica and the
detector are otherwise nominal, and T is read 1 ns after msen (sense_read_time in signoff/pending).
