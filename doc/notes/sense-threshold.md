# Match sense amplifier threshold

The match sense amplifier is a StrongARM latch whose inputs are the floating match line and a floating reference node, both precharged to VDDP. The line input is 2.1 um wide and the reference input 1.47 um, and that 0.7 ratio sets the threshold. The sense bench finds it by bisection on a line of 16 cells and the 9 fF wire estimate.

| Corner | Threshold (mV) |
|---|---|
| tt, 1.8 V, 25 C | 123 |
| ss, 1.62 V, -40 C | 98 |
| ff, 1.98 V, 85 C | 144 |
| fs, 1.62 V, 85 C | 115 |
| sf, 1.98 V, -40 C | 138 |

The sigma from 30 mismatch samples at tt is 12.9 mV. The threshold follows the overdrive of the input pair, so it rises with the supply.

## Failures met on the way

- **Ratio cancelled by the drain load.** With the reference input simply made narrower, the threshold stayed near zero. The wider line input also carries more drain junction on its own integrating node, and the two effects cancel during integration. A dummy device with its gate on VSS now makes up the width difference on the reference side.
- **Kick on the inputs.** When the tail fires, each input draws its channel charge from its own floating gate node, about 0.3 V on the line. The threshold moves by roughly 10 mV per fF of imbalance between the two nodes, so the reference capacitor was tuned until the threshold at tt was about 120 mV.
- **MIM reference against corners.** A MIM reference capacitor moved with the kit's capacitance corners (11%) while the line did not, and the threshold spread from 75 mV at ss to 177 mV at ff. A gate capacitor (nfet, 2.0 by 0.6 um) tracks the input devices instead and gives 98 to 144 mV.
- **Hysteresis from the hold latch.** With hit_n and miss_n driving the upper NMOS of the hold latch's stacks, the gate load on each side depended on the stored state. A line that fell 180 mV was read as a match after a match, and as a mismatch after a clear. Both now drive the NMOS next to VSS, and two back-to-back decisions agree in all four orders at tt and ss.
- **Floating tail.** The tail node used to float between decisions, so its starting level, and the kick, depended on the previous cycle. It is now reset to VDDP while msen is low.

## Notes for the row

- Each decision pulls a matched line down by about 0.3 V after the latch has resolved, because of the kick. The line is restored in the next precharge, which costs about 0.2 pJ a search over 16 lines.
- The line at the sense bench is about 24 fF with the amplifier's input, below the 25 to 30 fF assumed for the row.
