# Combined mismatch of the match path

The margin rows hold the far-end one-mismatch fall f, the matched droop d and the sense threshold T at each corner
without mismatch. A part has one replica detector, one replica line and a sense amplifier and 16 cells per word,
each with its own mismatch, so f - T and T - d are also held as the mean less three sigma of 30 fixed-seed samples
in which all of them vary together.

## Bench

benches/mismatch.py is a command bench. For each sample it runs one search deck with the kit's mismatch switched on
and reads f, d and msen, then runs the sense bench's threshold deck for T. The threshold deck runs under a seed moved
by a fixed offset. Each deck draws its devices' mismatch in netlist order from its seed, so with one seed for both the
threshold deck's sense amplifier and the search deck's first devices would take the same draws. In two samples with
one seed, f and T moved together by 12 to 14 mV. The two figures come from different devices in the macro too, so with
separate seeds their difference has the spread it has in a part.

The search deck is the margin deck's periphery (the search-line drivers with their key latches, the replica with its
detector, phase_gen and power_gate) with three rows:

- word 0, the far-end single mismatch, and word 1, the match, each the extracted row;
- one extracted row with every device width, junction area and perimeter and every wiring capacitor multiplied by
  14, which stands for the other 14 words on the search lines, pre_n, msen, clr and VDDP. It stores the key with a
  single mismatch in bit 8, as a loading word does, and its output carries 140 fF.

It runs one search, at 5 ns. Every compare node starts at 0 V and recovers through the 5 ns precharge phase, as it
does after a search with the inverted key, which the margin deck runs first. The periphery and words 0 and 1 come
first in the netlist, so they take the same mismatch draws as in the margin deck under the same seed.

- The trim code is 2, the code the whole-macro decks hold. A part whose own trim search picks another code is not
  covered, because the trim search costs up to eight runs of the deck a sample.
- The rows run at tt, ss, ff and fs. The detector's worst case in the design review was at ff, T - d is tightest at
  ss and f - T at fs.

### The lighter deck against the margin deck

Until commit 9b53631 the bench ran the margin deck itself: all 16 extracted words and two searches. We compared the
two by hand runs of both decks on the sign-off header of each corner, with the cells that signoff wrote for commit
9b53631. Without mismatch:

| Corner | f, margin deck (mV) | f, lighter deck (mV) | d, margin deck (mV) | d, lighter deck (mV) | msen, margin deck (ns) | msen, lighter deck (ns) | VDDP droop, margin deck (mV) | VDDP droop, lighter deck (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | 398.87 | 398.83 | 4.39 | 4.55 | 1.3508 | 1.3485 | 8.84 | 9.27 |
| ss | 264.01 | 264.82 | 5.19 | 5.51 | 2.1921 | 2.1986 | 7.84 | 8.44 |
| ff | 537.94 | 538.34 | 5.61 | 5.47 | 1.0472 | 1.0461 | 10.56 | 10.90 |
| fs | 391.03 | 392.12 | 5.95 | 6.06 | 1.6049 | 1.6037 | 5.39 | 5.41 |

With the kit's mismatch on, the same seed gives both decks the same draws on words 0 and 1 and on the periphery:

| Corner, seed | f, margin deck (mV) | f, lighter deck (mV) | d, margin deck (mV) | d, lighter deck (mV) | msen, margin deck (ns) | msen, lighter deck (ns) |
|---|---|---|---|---|---|---|
| ss, 1 | 256.56 | 256.84 | 5.55 | 5.88 | 2.1905 | 2.1902 |
| ss, 2 | 252.70 | 253.59 | 5.59 | 5.94 | 2.1467 | 2.1544 |
| ss, 3 | 258.76 | 259.06 | 5.05 | 5.42 | 2.1896 | 2.1873 |
| tt, 1 | 391.05 | 391.34 | 4.82 | 4.82 | 1.3509 | 1.3498 |
| tt, 2 | 389.06 | 389.44 | 4.81 | 4.84 | 1.3421 | 1.3417 |

f moves by at most 1.1 mV and d by at most 0.4 mV, against sigmas of 13 to 15 mV on f - T and 9 to 11 mV on T - d,
and msen by at most 8 ps. Both decks read both words correctly in every run. The same runs split the change:
one search on all 16 words moved f by at most 1.2 mV and d by 0.4 mV from the two searches, and the scaled row moved
f by at most 0.7 mV and d by 0.4 mV from the 16 words.

With mismatch, the lighter deck took 26 s of CPU at ss, where the margin deck took 82 s (18 s reading in and 63 s of
transient). At fs it read in in 5.7 s and held 1.3 GB, against 2.9 GB. The threshold deck took 23 s at ss. These are
hand runs, with up to five simulations at once on eight cores.

## Results

30 samples at each corner in the sign-off run of `make check` on a clean clone of commit 37aef67, with the extracted
row in every word, the sense enable delay and the 0.70 ratio (the note on the drawn row). Mean and sigma are taken
from the mean less and plus three sigma that signoff reports. Wrong reads were 0 in all 120 samples.

| Corner | f - T mean (mV) | f - T sigma (mV) | f - T mean less 3 sigma (mV) | T - d mean (mV) | T - d sigma (mV) | T - d mean less 3 sigma (mV) |
|---|---|---|---|---|---|---|
| tt | 199.3 | 13.7 | 158.1 | 194.2 | 10.0 | 164.1 |
| ss | 145.5 | 14.3 | 102.8 | 112.7 | 9.0 | 85.6 |
| ff | 276.5 | 14.8 | 232.0 | 255.2 | 11.2 | 221.5 |
| fs | 235.5 | 13.2 | 195.9 | 149.6 | 8.8 | 123.1 |

Both rows hold at every corner, with T - d at ss the tightest (10.6 mV above its 75 mV limit). The first drawing
of the row gave 39.5 and 65.2 mV at ss before the sense end's shield, the delay and the new ratio.

The same bench on the schematic rows, in the sign-off run of commit c42a5fa:

| Corner | f - T mean (mV) | f - T sigma (mV) | f - T mean less 3 sigma (mV) | T - d mean (mV) | T - d sigma (mV) | T - d mean less 3 sigma (mV) |
|---|---|---|---|---|---|---|
| tt | 240.9 | 17.7 | 187.8 | 161.8 | 13.6 | 121.1 |
| ss | 142.8 | 18.3 | 87.9 | 130.6 | 12.0 | 94.7 |
| ff | 358.4 | 19.2 | 300.9 | 186.2 | 14.9 | 141.4 |
| fs | 245.5 | 16.7 | 195.4 | 150.2 | 11.8 | 114.8 |

Both rows hold at every corner, with ss the tightest (f - T 12.9 mV above its 75 mV limit). The 120 samples took
about 6,400 s of wall time in all, five at a time on eight cores.

## Runs before the final design

- With 8 replica pulldowns, 6 samples at ss gave f - T of 80 mV mean less three sigma, and with 6 pulldowns 85 mV
  (`signoff sim ... mismatch --corner ss --samples 6`, before and after the change to six).
- The detector's own branch found 70.9 mV at ss with all 16 replica cells on the replica search line (10 samples),
  which is why the replica kept fewer pulldowns.

## 200 samples

`make mismatch-200` runs 200 samples at one corner, ss unless MISMATCH_CORNERS names others. A first start beside a
sign-off run made the machine run out of memory (note on the memory of whole-macro runs) and was stopped.

### On the drawn row

The run at ss at commit c34301d, with the lighter search deck and the shortened threshold deck, seven samples at a
time on eight cores (21.4 minutes, 139 minutes of CPU), failed the T - d row:

| Figure | Mean (mV) | Sigma (mV) | Mean less 3 sigma (mV) | Range of the 200 samples (mV) | Row |
|---|---|---|---|---|---|
| f - T | 151.6 | 15.5 | 105.1 | 110.1 to 192.0 | at least 75 |
| T - d | 108.8 | 12.1 | 72.4 | 78.4 to 137.3 | at least 75, missed |
| T | 114.3 | 12.2 | | 83.8 to 142.6 | |
| f | 265.9 | 9.4 | | 238.2 to 289.0 | |
| d | 5.6 | 0.2 | | 5.0 to 6.1 | |
| msen after gclk (ns) | 2.200 | 0.085 | | 1.997 to 2.434 | |

Wrong reads over the 200 samples: 0, and no sample had T - d below 75 mV. The sigma of T - d is almost all the
threshold's own, and 200 samples give 12.1 mV where the 30 of the sign-off row gave 9.0 mV (same seeds for the first
30), so the 30-sample row at ss, 85.3 mV in a `signoff sim` run just before commit 9656630, overstates the room. The miss stands in
signoff/pending. The threshold's sigma also depends on when the decision is read (note on the sense threshold),
and moving T down would trade f - T, which has 30 mV to spare here, for T - d.

### After the sizing for the search energy

`make mismatch-200 JOBS=3` at ss on commit 9bc2115 (compare devices 0.42 um, lighter search-line drivers and select
gates; note on search energy by block), beside a release run, gave f - T of 104.3 mV and T - d of 72.7 mV as mean
less three sigma (sigma 15.6 and 12.2 mV), against 105.1 and 72.4 mV before. The ranges over the 200 samples were
110.2 to 191.5 mV for f - T and 79.0 to 138.1 mV for T - d, the threshold's sigma 12.2 mV, and no read was wrong.
The T - d miss is unchanged and stays in signoff/pending; the make target ends in an error for it, as it should.

### On the schematic

The run at ss on its own at commit 5b225e9 (schematic rows), five samples at a time:

| Figure | Mean (mV) | Sigma (mV) | Mean less 3 sigma (mV) | Range of the 200 samples (mV) | Row |
|---|---|---|---|---|---|
| f - T | 143.5 | 15.6 | 96.9 | 106.3 to 188.2 | at least 75 |
| T - d | 133.1 | 11.8 | 97.8 | 97.0 to 161.3 | at least 75 |

Wrong reads over the 200 samples: 0.
