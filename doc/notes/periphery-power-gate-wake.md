# Power gate wake time at ss

The header charges VDDP in two steps. A trickle section, biased as a 1:20 current mirror off a long NMOS reference, charges VDDP until a skewed NAND senses it near VDD. A latch then turns on the main section and parks the trickle off. The block deck loads VDDP with the block's own 2 pF, an estimated 20 pF of periphery and 2 mA for the first 10 ns.

## What failed

We aimed for VDDP within 5% of VDD 5 ns after hdr_sleep falls at ss, with at most 20 mA from VDD at ff. With a plain PMOS trickle this cannot be met. The pfet_01v8_hvt saturation current at full drive rises 2.4 times from ss (1.62 V, -40 C) to ff (1.98 V, 85 C), while the charge needs an average of about 9.5 mA at ss, so a trickle sized for ss draws well over 20 mA at ff. The standard and low-Vt PMOS are stronger, but leak 44 nA/um and 200 nA/um at ff in sleep.

## Fix and what is left

The mirror cut the ff/ss ratio of the wake current to about 1.8, because an NMOS of L = 1 um varies little over corners. It did not close the gap, since the reference device is in its linear region at ss.

| Corner | VDDP to 95% (ns) | deficit at 5 ns (%) | peak VDD current (mA) |
|---|---|---|---|
| tt | 5.2 | 7.5 | 15.2 |
| ss | 7.7 | 29.9 | 10.6 |
| ff | 4.5 | 1.4 | 18.6 |
| fs | 7.1 | 27.7 | 10.4 |
| sf | 3.9 | 1.1 | 22.3 |

The 5 ns target is missed at tt, ss and fs, and sf draws 22 mA. If hdr_sleep falls at E0, VDDP at ss still settles about 2 ns before E1, the first edge that may carry a search. Closing the target would need less periphery capacitance on VDDP, a reference that stays in saturation at 1.62 V, or a wider peak-current allowance.

## In the whole macro

The wake bench of the whole macro reads VDDP 5 ns after E0. In the run of `make check` on a clean clone of commit
5412517 it was within 0.2% of VDD at all five corners (0.08% short at ss), with a peak supply current of 13.0 mA at
ff. The block deck's 20 pF and 2 mA load is heavier than what the macro puts on VDDP in that window.
