# Crossings of the supply, temperature and passive ranges

The locked corners pair fast transistors with the high supply and heat, and slow ones with the low supply and cold.
`make crossings` runs each block's shortest bench once at the four crossings that the specification's ranges also
allow, through a configuration (benches/crossings.toml) that adds these corners to the macro's own:

| Crossing | Process | Supply (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| ff_low_supply | ff | 1.62 | 85 | low |
| ss_high_supply | ss | 1.98 | -40 | high |
| ss_passives_low | ss | 1.62 | -40 | low |
| ff_passives_high | ff | 1.98 | 85 | high |

The benches are the guard bench (cam_cell, swept over both supplies and temperatures at each crossing), the sense
bench without mismatch (match_sa), the margin bench (replica_ml, ml_precharge, sl_driver, phase_gen and power_gate in
the margin deck), and the block decks of the write path (write_driver, wl_decoder) and of the power gate. The
sequencer is digital and has its own slow and fast timing in the flow.

## Results

### On the drawn row

One run of `make crossings` at commit 9b53631, with the extracted row in every word of the margin deck and in the
sense bench, two simulations at a time (13.5 minutes, 27 minutes of CPU). No row failed and no block stopped working.

| Figure | ff_low_supply | ss_high_supply | ss_passives_low | ff_passives_high | Row |
|---|---|---|---|---|---|
| margin_mv | 359.0 | 435.6 | 258.6 | 532.7 | at least 150 |
| f - T (mV) | 181.7 | 229.7 | 148.5 | 280.7 | at least 75 |
| T - d (mV) | 177.3 | 205.9 | 110.1 | 252.1 | at least 75 |
| trim code | 2 | 2 | 2 | 2 | exactly 2 |
| sense threshold (mV) | 180.5 | 211.6 | 115.4 | 257.4 | none |
| msen after gclk (ns) | 1.403 | 1.312 | 2.192 | 1.047 | none |
| guard, worst of four (mV) | 411 | 341 | 341 | 411 | at least 150 |
| write, WL to the cell flipping (ns) | 0.35 | 0.32 | 0.52 | 0.25 | none, 0 errors |
| power gate peak wake current (mA) | 11.0 | 21.0 | 10.6 | 18.6 | none |
| power gate block, VDDP short of VDD 5 ns after wake (%) | 24.4 | 1.1 | 29.3 | 1.4 | none |

ss_passives_low is the tightest crossing and sits within 0.2 mV of the locked ss corner on every sensing figure
(margin 258.8 mV, f - T 148.6 mV and T - d 110.2 mV in the clean-clone run of commit 37aef67), so the low resistor
and capacitor corner hardly moves the drawn row. The guard, write and power gate decks have no drawn block, and
they gave the same figures as the schematic run below. The power gate's wake peak of 21.0 mA at ss_high_supply
stays above the plan's 20 mA and stays in signoff/pending.

### On the schematic

One run of `make crossings` at commit d8e2b6c, all on the schematic. No row failed and no block stopped working.

| Figure | ff_low_supply | ss_high_supply | ss_passives_low | ff_passives_high | Row |
|---|---|---|---|---|---|
| margin_mv | 369 | 451 | 277 | 547 | at least 150 |
| f - T (mV) | 226 | 263 | 143 | 357 | at least 75 |
| T - d (mV) | 143 | 188 | 134 | 190 | at least 75 |
| trim code | 2 | 2 | 2 | 2 | exactly 2 |
| sense threshold (mV) | 104.6 | 145.3 | 101.2 | 142.2 | none |
| guard, worst of four (mV) | 411 | 341 | 341 | 411 | at least 150 |
| write, WL to the cell flipping (ns) | 0.35 | 0.32 | 0.52 | 0.25 | none, 0 errors |
| power gate peak wake current (mA) | 11.0 | 21.0 | 10.6 | 18.6 | none |

The power gate block deck reads VDDP 24% (ff_low_supply) and 29% (ss_passives_low) short of VDD 5 ns after its wake
step. The same deck at the locked ss and fs corners gives 30% and 28% (hand runs of benches/blocks/run_block.py at
the same commit), so this is not a crossing effect, and the whole-macro wake bench reads VDDP within 0.15% of VDD
5 ns after E0 at every locked corner (the sign-off run that the README names). We have not traced why the block
deck differs. Its peak wake current at ss_high_supply, 21.0 mA, is 1 mA above the plan's 20 mA budget, which no row
of the specification holds. It stands in signoff/pending.

## Not run at the crossings

The whole-macro benches (function, wake, delay, energy, retention, setup and hold) and the mismatch runs.
