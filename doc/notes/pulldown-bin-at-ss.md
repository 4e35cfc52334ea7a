# Match-line pulldown in a broken bin at ss

Once cam_cell's sizes were written as numbers, the sense bench at ss stopped deciding a match at zero fall. A
matched line of 16 cells fell from 1.64 V to 1.33 V in the 0.8 ns before msen, where the same deck with the sizes
given as subcircuit parameters held it at 1.64 V.

## Cause

The pulldown was a pfet_01v8_hvt 0.42 um wide and 0.5 um long. That length is the edge between two of the kit's
bins. With the length written as a number ngspice takes the upper bin, and with a parameter expression the rounding
put it in the lower one. The kit's ss section is broken in the upper bin near its lower edge. One device at ss with
its source at 1.62 V, its drain at 0 V and its gate at 0.92 V, from operating points in hand decks:

| Device (W/L, um) | -40 C | 25 C | 85 C |
|---|---|---|---|
| 0.42/0.50 | 7.5 uA | 8.9 uA | 10.3 uA |
| 0.42/0.52 | 12 uA | 13 uA | 15 uA |
| 0.42/0.55 | 7.0 pA | 0.37 nA | 4.3 nA |
| 0.50/0.50 | 4.4 pA | 0.25 nA | 3.5 nA |

The 0.42 um wide device is wrong at ss from about 0.40 to 0.54 um long, with on currents of 55 to 110 uA against
9 to 12 uA on either side. The tt, ff, fs and sf sections give smooth currents at every length we tried, and so
does ss at 0.5 um width.

The lower bin is not right at ss either. At 0.42/0.49999 um (where the parameter expression landed) it gives
12.8 uA of on current at ss, -40 C, 1.62 V, more than tt gives at 0.42/0.5 um (10.5 uA), so the earlier ss
figures rested on a pulldown that was too strong. The wider devices below give ss about 80% of tt's on current.

## Fix

The pulldown is 0.6 um wide and 0.45 um long, in bins where every section gives smooth currents against width and
length (we checked 0.55 to 0.65 um wide and 0.40 to 0.50 um long at all five sections). Hand runs of the row deck
of the cell sweep (250 mV fall of a one-mismatch line at ss, 1.62 V, -40 C) and of the guard deck:

| Pulldown (W/L, um) | 250 mV fall at ss (ps) | Guard at fs, 1.98 V, 85 C (mV) |
|---|---|---|
| 0.5/0.5 | 1,074 | 237 |
| 0.6/0.5 | 924 | 244 |
| 0.7/0.5 | 908 | 251 |
| 0.6/0.45 | 842 | 232 |
| 0.8/0.5 | 889 | 256 |

The old 0.42/0.5 um device fell 250 mV in 620 ps at ss in the first cell sweep, with the strong lower bin. The
guard deck's threshold current follows the new size. The cell sweep's guard deck had lost its model lines when the
guard bench started taking them from signoff; it now puts them after the title line again.
