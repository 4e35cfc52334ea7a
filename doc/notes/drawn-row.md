# The drawn unit row

cam_row is drawn by layout/cam_row.py, which places 16 copies of one bit cell along the match line and calls layout/match_sa.py for the sense end (the line's precharge and the sense amplifier). Both use the shapes and rule values in layout/draw.py. `make layout` writes build/gds/cam_row.gds, and signoff's drawn checks run on it: DRC in KLayout and Magic, LVS against cells/cam_row.sp, and a capacitance-only extraction. All three pass (`signoff run signoff/cam_row.toml --only drc,lvs,pex` at commit 57b74ef).

## Floorplan

| Item | Value |
|---|---|
| Row | 100.0 by 5.1 um, 544 um2 (figure cam_row.area_um2) |
| Bit pitch | 4.5 um along the match line |
| Sense end | 26.0 um, 2.0 um past bit 15 |
| Rails | VSS (met1, bottom edge), VDD over the bits and VDDP over the sense end (met1, top edge) |
| Columns | bl, blb, sl, slb on 0.14 um met2, across the full row height |
| Row wires | wl and ml on met1, ml 0.14 um wide at 3.85 to 3.99 um |
| Sense end's ml input | met1 at 4.3 to 4.47 um, over the last 2 um before x = 74 um |
| Array signals | pre_n, msen, clr, clamp on met2, across the full row height |

Rows stack at 5.1 um with every other row mirrored, so neighbours share a rail and its tap. The taps and their contacts sit far enough from the edges for the mirror image to merge. Three rows of four bits stacked that way, and three sense ends stacked that way, each passed DRC in scratch checks that CI does not keep; the whole row has not been stacked.

The bit cell has its latch inverters (PMOS over NMOS) on the left with the access devices under their outer contacts and one poly word line, and the low-Vt compare pair under the high-Vt match-line pulldown on the right. Bit 0 is at the far end of the line from the sense amplifier.

The sense end has its n devices on the VSS rail and its p devices under the VDDP rail. The input pair is drawn as translated copies, so both inputs carry current the same way, in the order xin_ml (1.47 um), xin_ml (0.42 um), xin_ref (1.32 um), xin_dum (0.57 um) at a 1.3 um gate pitch, with VSS-tied poly dummies at both ends. The latch (xln and xlp, hit and miss) is mirrored about the pair's centre line with dummies at its outer ends. xref_cap and xref_pre sit beside xin_ref, and the ml and ref inputs are wired alike. hit_n and miss_n run to the hold latch on met1 tracks 0.78 um apart, with msen, q or a VDDP shield on the track between them.

## The row's own margin bench

The cam_row configuration holds the margin on the extracted row alone (row row_margin_mv). Its bench (benches/row.py,
named row) simulates two drawn rows, one whose word misses the key in bit 0 at the far end of the line and one that
matches, on an ideal VDD. Every other input is a PWL source that replays what the macro's periphery hands a row in
the margin bench at the same corner after the trim search: VDDP behind the header with its droop, pre_n, msen, clr,
and the search lines of a column whose key bit is 0 and of one whose key bit is 1. The searches, the time step and
the measures are those of the margin bench, so msen is timed as the macro's replica times it.

`make row-stimulus` writes the sources into benches/row_stimulus.json. It runs the margin bench of the cam16x16
configuration at the five corners, reads the waveforms that the bench writes after its corner run, and keeps the
fewest breakpoints that stay within 2 mV of each trace (0.5 mV on VDDP). The table also holds the digests of the
netlists, layout scripts and bench behind it, and a test fails when one of them has changed since, so the table
can't go stale unnoticed.

The periphery itself is still a schematic, so the figure holds the drawn row to the schematic periphery's timing.
Replayed at tt and ss, the two rows gave a margin of 294.52 and 203.56 mV against 294.31 and 203.41 mV in the
macro's margin runs that recorded the sources (`signoff sim signoff/cam_row.toml row` on the working tree of commit
0124d4b with the bench added). A row run takes about 6 s.

On the table written for the row as drawn now (sense enable delay, 0.70 ratio), `signoff run signoff/cam_row.toml`
gave 395.12, 258.72, 532.89, 385.27 and 420.19 mV at tt, ss, ff, fs and sf, against 394.48, 258.83, 532.33, 385.08
and 420.26 mV in the margin runs that recorded it, and ended SIGNOFF PASS.

## Extracted loads

From the extraction of commit 57b74ef (build/signoff/cam_row/netlists/cam_row.spice):

| Net | Wiring (fF) | Estimate it replaces (fF) |
|---|---|---|
| ml | 17.2 | 9 |
| sl0, per row | 1.06 | 0.38 (16 rows of 3.2 um at 0.12 fF/um, shared out) |
| ref | 3.2 | none |
| hit_n, miss_n | 4.8, 5.0 | none |
| msen, pre_n, in one row | 3.2, 3.7 | along-column part of 14 |

About half of the match line's wiring is fringe to the well and substrate under the met1 line. A met3 line in its place extracted to 17.8 fF, so it was not kept. The replica's own match-line and search-line wiring (crml 17f, crsl 19f) and the array's column and feed estimates were set from these figures.

## Wiring cut in the bit cell

The extraction of commit 57b74ef put the row's wiring at 2.7 pJ of the search energy, so the bit cell's wires were moved to cut what a search switches: every search line that falls, and every match line. Magic's sky130 rules give each met1 or met2 edge about 40 aF/um of fringe to the well or substrate whatever its metal, and a met2 sidewall coupling of 50 aF/um divided by the spacing plus 0.3 um. Length and spacing therefore count, and a higher metal hardly helps (as the met3 match line showed).

- bl, blb, sl and slb are 0.14 um wide. blb leaves its access contact on a met1 jog and runs at x = 1.25 um, and slb runs at 4.09 um, so sl has about 1.1 um to either neighbour where it had 0.39 um to blb.
- The match line is a 0.14 um met1 track at 3.85 to 3.99 um, 0.81 um below the VDD rail where it was 0.33 um. It starts at bit 0's contact and steps up to the sense end's height 2.5 um before it.
- The d and db tracks from the latch to the compare gates, which sl crosses, are 0.14 um wide.

| Net, per row | 57b74ef (fF) | Now (fF) |
|---|---|---|
| ml | 17.27 | 14.18 |
| sl5, slb5 | 1.05, 0.88 | 0.84, 0.84 |
| bl5, blb5 | 0.89, 1.05 | 1.05, 1.24 |
| compare node x of bit 5 | 0.41 | 0.41 |
| wl | 22.4 | 22.9 |
| pre_n, msen | 3.74, 3.20 | 3.74, 3.20 |

bl and blb now couple 0.43 fF to each other, which costs only writes. The replica's wiring follows the new figures (crml 14.2f, crsl 15.4f and the unused replica line 15.4f).

Before the line was trimmed at bit 0, track heights from 3.40 to 4.05 um extracted between 15.0 and 16.0 fF: lower tracks lose coupling to the rail and gain it to the latch nodes. Moving slb's line between 3.97 and 4.2 um changed sl and slb by 0.02 fF at most. What is left on the match line is about 7 fF of fringe, area and rail coupling along 74 um, 2.2 fF where the 64 columns cross it, 2.4 fF to the latch and compare nodes and 2.3 fF in the sense end. Of each search line's 0.84 fF, 0.36 to 0.39 fF is coupling to its two neighbours, and the rest is split between the rails, the well and substrate, and the wires it crosses. Further cuts in the bit cell would need a shorter bit pitch or row height.

The energy bench gave 9.311 pJ at tt on this drawing, against 9.476 pJ for commit 0124d4b run on the same machine (`signoff sim signoff/cam16x16.toml energy --corner tt`), so the cut saves 0.165 pJ and the row of 8 pJ is still missed.

The margin bench at ss (`signoff sim signoff/cam16x16.toml margin --corner ss`) gave f - d of 217.1 mV on this drawing, against 203 mV on commit 57b74ef, with msen at 1.698 ns, f - T of 122.8 mV and T - d of 94.3 mV at trim code 2.

## What the extraction changed

The figures below come from `signoff sim signoff/cam16x16.toml BENCH` runs with the extracted row in every word, at the corner named. Those for the 0.7 ratio were run on the working tree just before commit 57b74ef (the same drawn row, with the 0.7 amplifier and 14 fF of replica line wiring); the others on commit 57b74ef.

**Sense threshold.** The line is about 10 fF heavier than the schematic line that the threshold was tuned on, so it takes a smaller kick than the reference when msen fires. With the 0.7 width ratio the sense bench, now run on the drawn row, gave 223 mV at tt, 134 at ss, 282 at ff, 179 at fs, and more than 400 at sf. Adding capacitance to the reference only pulled tt down to 165 mV with 20 fF more. The ratio is now 1.47/1.89 = 0.78, which gives 192, 108, 245, 152 and 228 mV, close to the middle of f and d at every corner.

**Margin.** The margin bench gives f - d of 295, 203, 400, 292 and 323 mV at tt, ss, ff, fs and sf, against 407, 277, 546, 398 and 434 on the schematic. The nominal f - T and T - d are at least 100 mV at every corner. The delay and the other rows of the sign-off run are in the README.

**Sense offset.** The threshold's sigma over 30 samples on the drawn row is 21.5 mV at tt, 19.3 at ss, 23.2 at ff and 19.2 at fs, against 14.6 mV at tt on the schematic. The schematic amplifier with a 19 fF line and the 0.78 ratio gave 15.9 mV at tt, and 16.1 mV with xin_ml split into the drawn 1.47 and 0.42 um fingers, so the split is not the cause. With the sense end's inner wiring capacitors taken out of the extracted row (a copy of commit 3dbf7d8 whose row was given to signoff as an own extraction), the sigma at tt was 19.2 mV. So about two fifths of the extra sigma comes with the drawn amplifier's own wiring, and the rest with the drawn line and devices, which is not yet traced device by device. At sf, 5 of 30 samples had thresholds above the 0.4 V bisection range, which is now 0.6 V.

**Combined mismatch at ss.** With the 0.7 ratio, f - T was 64.6 mV and T - d 56.5 mV as mean less three sigma. With the 0.78 ratio they are 39.6 and 65.1 mV, because the threshold's sigma grew. Both rows ask for 75 mV.

**Search energy.** The energy bench gives 9.49 pJ at tt against the 8 pJ row (7.29 pJ on the schematic). Removing the extracted capacitors from a copy of the deck gave 8.54 pJ without the sense end's wiring, 8.71 pJ without the search lines' wiring and 6.78 pJ without any of the row's wiring. So the row's wiring costs 2.7 pJ a search: 0.95 pJ in the sense end, 0.78 pJ on the search lines and about 1 pJ on the match lines and the rest.

## Sense offset traced

We traced the threshold's sigma at tt on commit 0124d4b (21.4 mV) with scratch copies of the sense bench's deck, run with signoff's start-up file and the same 30 seeds. The kit scales each device's Vt mismatch by 1/sqrt(l w mult), and mult sets nothing else in the device, so mult=1e12 on an instance takes its mismatch out and leaves the device as it is. Nothing of this is kept in the repository.

| Mismatch left on | Sigma (mV) |
|---|---|
| every device | 21.4 |
| input pair (xin_ml, xin_ref, xin_dum) | 7.9 |
| latch (xln, xlp) | 18.0 |
| latch NMOS (xln) | 17.9 |
| every other device, the bits included | 0.6 |

The latch NMOS is nearly all of it. With only the latch varying, the sigma was 15.1 mV without any of the sense end's inner capacitors, 14.9 mV without only the 2.0 fF between hit_n and miss_n, and 19.9 mV without those of dml, dref and tail. That bridge is the part of the wiring that matters. The capacitance on dml and dref helps, probably because it lengthens the input pair's integration.

Two changes followed:
- **Shield.** miss_n moved from the track next to hit_n to the one above msen and q, and a VDDP track fills the gap between msen and q. The coupling fell to 0.5 fF and the sigma to 19.9 mV.
- **Longer latch NMOS.** xln is 0.35 um long in place of 0.25, at the same 1.5 um width, so its Vt spread falls by 1/sqrt(1.4). The p gate stays 0.25 um long.

Together the two changes moved the threshold down by 11 mV at ss and by 18 to 20 mV at the other corners. It is very sensitive to the balance of the latch outputs' loads, and 0.63 fF more on hit_n alone moved it down by another 32 mV at tt. The width ratio was set back to the middle as 1.42/1.89 = 0.75, with xin_dum 0.47 um (later 0.70, below).

The margin bench at each corner on this row, with trim code 2 at every corner:

| Corner | Threshold at 0.78 (mV) | Threshold now (mV) | f - T (mV) | T - d (mV) |
|---|---|---|---|---|
| tt | 192 | 185 | 117 | 178 |
| ss | 108 | 108 | 104 | 100 |
| ff | 245 | 244 | 164 | 236 |
| fs | 152 | 145 | 155 | 137 |
| sf | 228 | 224 | 107 | 216 |

The sigma at tt is now 11.6 mV over the bench's 30 samples (mean 183 mV), and 13.8 mV over a second draw of 30 (`--seed 2`, before the ratio was reset). At ff it is 13.1 mV and at ss 10.6 mV, against 23.2 and 19.3 mV before. The extracted wiring of the inner nodes is below, against commit 0124d4b.

| Net | Before (fF) | Now (fF) |
|---|---|---|
| hit_n | 4.80 | 4.84 |
| miss_n | 5.01 | 5.47 |
| hit_n to miss_n | 1.97 | 0.50 |
| qb, q | 4.05, 2.33 | 3.98, 2.29 |
| tail | 2.56 | 2.57 |
| dml, dref | 1.79, 1.39 | 1.81, 1.42 |
| ref | 3.22 | 3.47 |
| msen, pre_n | 3.20, 3.74 | 3.42, 3.75 |

The shield adds capacitance to the latch outputs, so the sense end's wiring is not smaller, and the search energy at tt stayed at 9.46 pJ (9.48 pJ before).

## Attempts on the margin at ss

Each was one margin run at ss on the drawn row, against a run of the same tree without the change.

| Change | Base | msen later by (ps) | f larger by (mV) |
|---|---|---|---|
| replica line wiring 14 to 19 fF | 0.7 ratio, crml 14f | 36 | 3.6 |
| 5 replica pulldowns in place of 6 | commit 57b74ef | 56 | 5.8 |
| detector reference 0.76 um in place of 0.82 | commit 57b74ef | 81 | 8.5 |

The far-end line falls about 0.1 mV/ps at msen at ss, so the 60 mV that the combined-mismatch rows need would cost about 0.6 ns of search delay. None of these was kept.

## Sense enable delay

The search delay at ss had 0.7 ns to spare, so msen is now held back on purpose. Two minimum-width inverters with
channels of 0.3 um sit between the replica's sense-enable latch and the msen driver. The detector, its cut-off and
the latch's hold stay on the latch output. Channels of 0.5 um with 10 fF on each stage held msen back 1.94 ns at ss,
and 0.5 and 0.4 um without the capacitors 0.83 and 0.66 ns, all too close to the 3 ns row. The change was read
before it was kept (design review, sense enable delay), and the reading found that it buys only f - T, so the
threshold was raised with it.

| Run at ss | msen (ns) | f (mV) | d (mV) | T (mV) | f - T, T - d (mV) |
|---|---|---|---|---|---|
| before, on commit 0124d4b | 1.721 | 209.5 | 6.1 | 108.5 | 101.0, 102.4 |
| the delay on the same commit | 2.193 | 252.5 | 8.1 | 108.5 | 144.0, 100.4 |

After the wiring cut and the sense end's shield were merged, the 0.75 ratio put the threshold at 92.7 mV at ss,
too close to d for the combined mismatch. The ratio is now 1.32/1.89 = 0.70 (xin_dum 0.57 um), and the sense
bench gives 196.0, 115.4, 257.4, 153.4 and 238.2 mV at tt, ss, ff, fs and sf. A 0.68 ratio with a 0.6 um dummy
failed DRC and LVS in the drawn pair and was not pursued.

With the delay, the 0.70 ratio and the rest of the row as drawn now, the combined mismatch bench at ss
(`signoff sim signoff/cam16x16.toml mismatch --corner ss --samples 30`) gave f - T of 102.8 mV and T - d of 85.6 mV
as mean less three sigma, both over the 75 mV rows, with 0 wrong reads. The sigmas were 9.1 mV for T, 10.7 mV for
f and 0.081 ns for msen. The threshold's sigma at tt over the sense bench's 30 samples is 11.3 mV. The search delay
at ss was 2.760 ns with the 0.75 ratio (`signoff sim signoff/cam16x16.toml delay --corner ss`).

## Attempts on the search energy

Each is the energy bench at tt (`signoff sim signoff/cam16x16.toml energy --corner tt`) on the drawn row as it
stood after the change.

| Change | Energy (pJ) |
|---|---|
| none, commit 0124d4b | 9.476 |
| the bit cell's wiring cut (above) | 9.311 |
| and the search-line drivers sized for the lighter lines (2 and 2.7 um in place of 3 and 4 um) | 8.952 |
| and the sense end's shield, the 0.35 um latch NMOS and the sense enable delay, at the 0.75 ratio | 9.167 |
| the same at the 0.70 ratio without the sense enable delay | 9.217 |
| all of it, at the 0.70 ratio (the clean-clone sign-off run of commit 37aef67) | 9.169 |

The delay costs no energy. The 0.2 pJ over the drivers' 8.952 pJ came with the sense end's shield and longer latch
NMOS, which bought the threshold's sigma, and the sense end's redraw on its own left the energy at 9.46 pJ (section
above).
None of the three reaches 8 pJ. What is left is mostly the compare nodes, which every search of this pattern
discharges in all 256 cells and the search lines restore, the sense amplifiers' reset, and the precharge of the
match lines, each of which would need a smaller cell device or a weaker sense amplifier, and the margin and the
threshold's sigma have been bought with exactly those.

## Failures met on the way

- **Sense end taller than the row.** The first sense end was 12 um tall and 17 um wide, so the rows could not stack at the bit cell's height. It was redrawn as a strip in the row's 5.1 um.
- **Poly notch.** The wider PMOS gate of the latch met its gate contact 35 nm below, leaving a notch that failed poly spacing. The PMOS gate now starts at the pad.
- **Tap strips at the row ends.** The n-well ended flush with the n-tap at both ends of the row. The top cell adds 0.3 um of n-well there.
- **Inner node names.** The extracted row is flat, so the bits' nodes are xbit3_d and not xbit3.d. signoff maps probe names in plain decks only through the cells that it knows, not through cam_array, so the bench generator and the margin bench's runner write the flat names.
