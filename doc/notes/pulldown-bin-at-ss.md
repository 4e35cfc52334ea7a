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

## Fix

The pulldown is 0.5 um wide at 0.5 um long, inside one bin at every corner. At the other corners it gives 13 to 15%
more on current than the 0.42 um device and about the same off current (fs at 85 C: 32 nA against 37 nA). After
the change the guard bench's minimum rose from 218 to 237 mV (fs, 1.98 V, 85 C) and the sense bench at ss gave a
threshold of 106.1 mV (both `signoff sim` runs of the commit that made the change). The guard deck's threshold
current follows the new width.
