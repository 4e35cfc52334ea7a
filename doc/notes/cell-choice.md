# Choice of the cell's pulldown and compare devices

The cell was settled on a one-row deck before anything else, because its matched pulldown sits close to its own
threshold. A matched cell's compare node is a weak high, one NMOS threshold (with body effect) below the search line,
so the PMOS pulldown sees about that threshold as its source-gate voltage. The guard is the pulldown's |Vtp| (taken at
100 nA per square) less that voltage, with x read 5 ns after it was released from a mismatch. The same pulldown must
still pull a one-mismatch line down by 250 mV quickly at ss, 1.62 V, -40 C.

We swept the pulldown length (pfet_01v8_hvt, 0.42 um wide) and the width of the low-Vt compare devices with
`make cell-sweep` (scripts/cell_sweep.py). The guard column is the worst case, fs at 1.98 V and 85 C; the fall
column is the time from the search line's fall to a 250 mV drop of a line with one far-end mismatch.

| pulldown L (um) | compare W (um) | guard at fs 1.98 V 85 C (mV) | 250 mV fall at ss 1.62 V -40 C (ps) |
|---|---|---|---|
| 0.35 | 0.42 | 107 | 401 |
| 0.35 | 0.6 | 144 | 400 |
| 0.35 | 0.84 | 168 | 400 |
| 0.5 | 0.42 | 154 | 622 |
| 0.5 | 0.6 | 193 | 620 |
| 0.5 | 0.84 | 218 | 619 |
| 0.65 | 0.42 | 180 | 1585 |
| 0.65 | 0.6 | 220 | 1584 |
| 0.65 | 0.84 | 246 | 1583 |

We chose L = 0.5 um and compare devices of 0.84 um. The wider compare devices lift the weak high and cost nothing in
fall time. Past 0.5 um the fall time more than doubles, which the 0.8 ns share of the replica line in the delay
budget can't take. The guard bench (signoff bench guard) gives 218 mV at fs, 1.98 V, 85 C, the worst of its eight
points, and 531 mV or more at sf.

## Points we threw out

L = 0.4 and 0.45 um gave a negative fall time. In those runs the line could not hold its precharge: it sat at
1.39 V with the precharge device still on and all 15 matched pulldowns off by the guard bench's own measure. The
guard bench at the same sizes read 190 and 206 mV, so the DC threshold and the transient disagree inside that model
bin. We did not use a length between 0.35 and 0.5 um for that reason.

## Second choice, after the pulldown moved

The pulldown later became 0.6/0.45 um (see the note on the pulldown bin at ss), which raised the guard to 232 mV.
We spent part of that on the compare devices, which load the search lines and the compare nodes that every search
restores. At 0.6 um the guard bench gives 205 mV at fs, 1.98 V, 85 C, and the energy bench at tt gave 7.50 pJ
against 8.16 pJ with 0.84 um, both `signoff sim` runs on the macro with the smaller sense amplifier, the replica
with 16 pulldowns and the early input clock merged. The low-Vt device is smooth in width from 0.42 to 0.84 um at
every section of the kit (hand operating points), so 0.6 um is not near a bin edge of the kind that broke the
pulldown.

## Third choice, for the search energy

With the search energy over its row on the drawn row, the compare devices went from 0.6 to 0.42 um, the kit's
smallest width, spending more of the guard. The guard bench gives 165.8 mV at fs, 1.98 V, 85 C (was 205.5 mV), still
the worst of its 20 points, and the energy bench at tt 8.688 pJ against 9.169 pJ, with the drawn row in every word
(`signoff sim` runs of each bench on the worktree, the row redrawn with the narrower strip and passing DRC and LVS).
The margin, the combined mismatch rows and the search delay at ss moved by less than 1.5 mV and 15 ps (note on
search energy by block, attempts).
