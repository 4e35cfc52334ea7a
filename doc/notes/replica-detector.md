# Replica detector

The replica match line is a word of 16 cells stored as ones. Six of them, from the far end, compare against the
replica search line, which a 17th search-line driver pulls low on every search, and the other 10 against lines held
high. Ten more cells load the replica search line, so it carries a column's 16. The line falls from VDDP towards its floor, |Vtp| above ground, much faster than a word with one mismatch. The
detector compares it with a reference NMOS of 0.98 times the input's width whose gate is on VDDP, through a low-Vt
PMOS mirror, and trips when the line has fallen 170 to 380 mV over the corners (block runs in the note on the
replica detector offset). The msen latch sets on the trip, cuts the detector off and holds msen until eval falls,
and a two-stage driver carries msen to the 16 sense amplifiers.

A static inverter can't trip near the top of a line whose floor is 1.0 V at tt and 1.25 V at sf, so the detector has
to see a fall of a few hundred mV from the top. Its trip drop follows the process, and the trim code takes up the
rest. The note on the replica detector offset gives the trip and its spread at ff, fs and ss.

## Figures

Margin bench at each corner (`signoff sim signoff/cam16x16.toml margin --corner tt,ss,ff,fs,sf`) on the merged macro
with six pulldowns, the commit that brought them, trim code 2 at every corner. The ss row gives in parentheses the
same bench on c3dee7a, with 4 pulldowns, the standard-Vt mirror and the first cut's other blocks.

| Corner | msen_ns | f_mv | t_mv | f_minus_t_mv | t_minus_d_mv | margin_mv | trim_code |
|---|---|---|---|---|---|---|---|
| tt | 1.013 | 366 | 124 | 242 | 165 | 407 | 2 |
| ss | 1.626 (2.686) | 245 (319) | 101 (115) | 144 (204) | 133 (147) | 277 (351) | 2 (2) |
| ff | 0.800 | 499 | 142 | 357 | 190 | 546 | 2 |
| fs | 1.233 | 364 | 119 | 246 | 153 | 398 | 2 |
| sf | 0.914 | 391 | 134 | 257 | 177 | 434 | 2 |

The table below is from the detector's own branch, with 8 pulldowns and the first cut's other blocks.

| Bench | This note's commit | c3dee7a |
|---|---|---|
| delay at ss, search_delay_ns | 2.406 | 3.475 |
| delay at tt, search_delay_ns | 1.562 | not run |
| energy at tt, search_energy_pj | 9.653 | 9.657 |
| function at tt, search_errors and search_errors_at_3ns | 0 and 0 | not run |

## What we tried

Figures in items 1 to 4 are from the margin deck and the delay bench of earlier commits, with the cell's pulldown in
the kit's ss bins that are now known to be wrong (see the note on the match-line pulldown in a broken bin at ss).

1. A ratioed NMOS-input stage with a PMOS load on during evaluate. Its trip moved from 100 mV to beyond the line's
   floor over the corners, because the NMOS/PMOS ratio follows the process skew, and at ff and fs its low level sat
   above the next inverter's threshold. Dropped before any whole-macro run.
2. An NMOS against a mirrored NMOS reference of 0.93 to 0.95 times its width, with one far-end pulldown. The trip
   drop came to 170 to 380 mV over the corners and the search delay at ss was 5.4 ns.
3. The same with a latch on msen that also cuts the detector off once it has fired, and two pulldowns.
4. A smaller input device (0.84/1), a 0.98 ratio and four pulldowns. The search delay at ss was 2.96 ns with the
   wrong ss bin and 3.475 ns with the pulldown out of it.
5. An equal NMOS pair against a reference node precharged with the line and kicked about 150 mV down by a small
   capacitor at the start of evaluate. It failed in block runs at ss. At 1.62 V and -40 C the PMOS mirror needs
   about 1.1 V of source-gate voltage, so its gate sat within 30 mV of the tail and the pair worked in triode with
   no gain. The tail's rise at enable coupled through the reference input's gate into the floating reference and
   cancelled most of the kick. With the output held low while off, the pair and the mirror conducted from VDDP into
   the reset device through the whole precharge. Dropped before any whole-macro run.
6. Sizing inside the mirror detector (input length 0.5 to 1 um, mirror width 1 to 4.5 um and length up to 0.5 um,
   ratio 0.9 to 0.98, a lower threshold for the next inverter) moved the block's trip time at ss by at most 40 ps,
   and a longer mirror made it slower, because the mirror's PMOS has little overdrive at ss.
7. More pulldowns on the replica search line. The trip drop at ss, about 400 mV, is near the floor, so with 4
   pulldowns the line reached it only in the slow tail of its fall. With all 16 on the replica search line, msen
   at ss came 0.83 ns earlier in the margin bench (1.852 against 2.686 ns) and the delay bench at ss gave 2.666 ns,
   while f - T stayed at 151 mV or more at every corner. The trip was still 400 mV down at ss, about 3.5 sigma of
   the detector's mismatch from the line's floor.
8. A low-Vt mirror (pfet_01v8_lvt 1.5/0.35). At ss its overdrive moves the trip from 405 to 287 mV, and at the
   other corners by 40 to 80 mV, so the trip spread over the corners narrows from 225 to 455 mV to 173 to 375 mV
   (block runs, 50 mV/ns ramp). With 8 pulldowns on the replica search line and this mirror, the delay at ss was
   2.406 ns and f - T at ss 124 mV. This is the design now.
9. The same mirror with all 16 cells on the replica search line. The delay at ss was 2.333 ns (1.529 ns at tt),
   every margin row passed at the five corners with f - T at ss 111 mV, the function bench at tt had no errors, and
   the energy at tt was 9.223 pJ, 0.43 pJ less than with 8 (not split by block, so where the saving comes from is
   not shown). It failed the combined mismatch row at ss, though: 10 samples gave f - T from 85 to 136 mV with a
   sigma of 13.5 mV, so mean less three sigma was 70.9 mV against 75 mV. We went back to 8 pulldowns, which trade
   73 ps at ss and the energy saving for 13 mV of f - T. With 8, the same run (mismatch bench at ss, 10 samples)
   gave f - T from 107 to 148 mV, sigma 12.3 mV, mean less three sigma 90.7 mV, and T - d 120.4 mV, with no wrong
   read. The row asks for 30 samples at tt, ss, ff and fs, which we have not run.
10. Six pulldowns, in the macro with the smaller sense amplifier, the early input clock and 0.6 um compare devices
    merged, and with two more load cells so the replica search line carries 16 cells as a column does. The margin
    bench gave f - T at ss of 143.5 mV against 124 mV with 8 (msen 1.626 ns after gclk against 1.597 ns), and 6
    samples of the mismatch bench at ss gave a mean less three sigma of 85 mV against 80 mV with 8, before the two
    load cells were added. This is the design now; the README names the run with every corner.

