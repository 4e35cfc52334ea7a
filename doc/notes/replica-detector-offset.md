# Replica detector offset

The macro has one replica detector, so a mismatch that moves its trip up to the top of the replica line fires msen
with eval and every one-mismatch word reads as a hit. We hold the trip at least 4.5 sigma of the detector's own
mismatch below VDDP at ff, where the trip is smallest relative to its spread, and check fs and ss as well.

## Deck

A hand deck (under build/, not kept) takes the detector section of cells/replica_ml.sp, from its DETECTOR comment
to the end of the subcircuit (detector, enable, msen latch and driver), as a block with the replica line as an
input. The line is 30 fF with its own ml_precharge. pre_n rises at 1.0 ns and det_en at 1.2 ns. From 1.4 ns a PMOS
switch ties the line to a source that holds VDDP until 2 ns and then falls at 50 mV/ns. msen drives 150 fF. The
trip is the line level where msen crosses 0.9 V, and the drop is VDDP less that level.

Each corner uses the kit's combined library at the locked process, supply and temperature. Mismatch samples set
MC_MM_SWITCH=1 and `.option seed=N` for N = 1 to 30, so every device of the block takes its own draw. The nominal
run has MC_MM_SWITCH=0. The 50 mV/ns ramp adds the msen path delay to every trip alike. At ff a 10 mV/ns ramp gave
a drop of 193 mV against 205 mV, so about 12 mV of each figure below is delay, not offset.

## Results

Detector with the low-Vt mirror (pfet_01v8_lvt 1.5/0.35), commit of this note.

| Corner | Nominal drop (mV) | Mean of 30 (mV) | Sigma (mV) | Smallest of 30 (mV) | Nominal / sigma |
|---|---|---|---|---|---|
| ff, 1.98 V, 85 C | 205 | 207 | 26.5 | 155 | 7.7 |
| fs, 1.62 V, 85 C | 173 | 175 | 22.7 | 129 | 7.6 |
| ss, 1.62 V, -40 C | 287 | 288 | 24.2 | 246 | 11.9 |

The designed offset at ff is about 193 mV once the delay is taken out, 7.3 sigma. No sample tripped with the line
at the top. The same deck without mismatch gave 236 mV at tt and 375 mV at sf.

With the earlier standard-Vt mirror (1.5/0.15) the same deck gave 246 mV nominal, 235 mV mean and 31.9 mV sigma at
ff, and 405 mV nominal, 395 mV mean and 26.7 mV sigma at ss. At ss the line reached 489 mV below VDDP by the end of
evaluate (a hand copy of the margin bench's search deck at ss, code 2), so a trip 3.5 sigma late would not have
fired within the cycle. The low-Vt mirror moves the ss trip to 287 mV, about 8 sigma clear of the floor.

The design review's hand estimate of 17.5 mV pair sigma and 35 to 45 mV of trip a sigma put 3 sigma above the next
stage's threshold. The kit's mismatch model gives a smaller trip spread than that estimate, and the designed offset
is well past 4.5 sigma at every corner run.

## VDDP droop

The detector's mirror and its reference gate run on VDDP while the replica line floats, so a droop during evaluate
adds to the trip. The same deck at ss without mismatch, with VDDP stepped down at 1.5 ns and the line's source left
at the undrooped supply, gave a trip of 287, 328 and 369 mV for droops of 0, 45 and 90 mV. With the standard-Vt
mirror it gave 405, 448 and 490 mV, so a 90 mV droop put its trip at the line's floor. The margin bench, which feeds
VDDP through the header, shows 7 to 11 mV of droop at msen.

## Not run

- Mismatch at tt and sf.
- Mismatch of the detector together with the replica cells and the sense amplifiers, which the combined mismatch
  bench covers.
