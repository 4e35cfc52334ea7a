# Replica detector too slow at ss

The replica match line has to fire msen while a one-mismatch word has fallen about 250 mV. Its own floor is |Vtp|
above ground, about 1.0 V at tt and 1.25 V at sf, so a static inverter with a trip point near 0.9 V would often
never trip. A detector has to see a fall of a few hundred mV from the top.

## What we tried

Figures are from the margin deck (benches/margin.py, search_deck at code 2) and the delay bench, schematic.

1. A ratioed NMOS-input stage with a PMOS load on during evaluate. Its trip moved from 100 mV to beyond the line's
   floor over the corners (DC sweeps at the five corners), because the NMOS/PMOS ratio follows the process skew, and
   at ff and fs its low level sat above the next inverter's threshold. Dropped before any whole-macro run.
2. An NMOS against a mirrored NMOS reference of 0.93 to 0.95 times its width. The NMOS/NMOS ratio follows the
   process, and the trip drop came to 170 to 380 mV over the corners. With one far-end pulldown on the replica line
   msen came 1.6 ns after the edge at tt, and the search delay at ss was 5.4 ns against 3.0 ns.
3. The same with a latch on msen that also cuts the detector off once it has fired, and two pulldowns on the line.
   msen moved to 3.5 ns at ss; the detector was still 1.1 ns from a 200 mV fall of the line to its trip, because its
   input device loaded the line with 14 fF of gate and the trip sat about 300 mV down.
4. A smaller input device (0.84/1), a 0.98 ratio and four pulldowns, so the replica reaches the trip while a
   one-mismatch word has fallen about a quarter as far. msen at ss came 2.15 ns after the edge, and with a larger
   hold latch and output stage in the sense amplifier the delay bench gave 2.96 ns at ss.

We kept the fourth. Its margin to the 3.0 ns row is small, and the detector's trip still moves with the process,
which the trim code has to take up.

## What this means for faults

Two slips planted in a copy did not move the margin rows at tt: swapping the detector's input and reference widths
(msen 1.11 ns against 1.14 ns), and wiring all 16 replica cells to the replica search line (msen 0.98 ns, f 302 mV
against 337 mV, margin still 390 mV). The detector and the msen latch and driver take most of the time from the
replica's fall to msen, so the replica line's own speed matters less than its name suggests. The planted circuit
fault went to the cell instead (standard-Vt compare devices), which the guard bench catches.
