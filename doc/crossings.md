# Crossings

The corners of the sign-off run the transistors, supply and temperature together (slow is ss at 1.6 V and -20 C, fast is ff at 1.95 V and 85 C). The crossings below pull them apart, as far as the specification's ranges allow, and run the shortest bench of each block once at each. They run outside CI because the column bench takes 8 to 10 CPU minutes a run.

| Crossing | Process | VDD | Temperature | VDDH | Resistors and capacitors |
|---|---|---|---|---|---|
| slow_cold | ss | 1.6 V | -20 C | 2.97 V | high |
| fast_hot_low | ff | 1.6 V | 85 C | 2.97 V | typical |
| slow_rc_low | ss | 1.6 V | -20 C | 2.97 V | low |
| fast_rc_high | ff | 1.95 V | 85 C | 3.63 V | high |

You run them with `make crossings`, which calls `signoff sim crossings/hcipuf_crossings.toml BENCH --corner CROSSING --samples 0` for each bench and leaves the logs in build/crossings. The runs are without mismatch, so each bench is one simulation.

## Results

Each figure comes from `make crossings CROSSING_BENCHES="decision energy element_mc column" CROSSING_JOBS=2`, run on the schematic of the element and column repairs (before the three oxide capacitors of the column were added). The oxide bench was not run at the crossings (see below).

| Crossing | decision_ns (at most 3) | energy_fj (at most 200 at tt) | element_mc, selected and unselected Vds | column, reinforced_bits, selected and unselected Vds |
|---|---|---|---|---|
| slow_cold | 2.196 | 136.4 | 2.751 V, 6.9 mV | 16, 2.786 V, 2.7 mV |
| fast_hot_low | 0.722 | 143.0 | 2.638 V, 16.5 mV | 16, 2.693 V, 11.8 mV |
| slow_rc_low | 2.196 | 136.4 | 2.751 V, 6.9 mV | 16, 2.786 V, 2.7 mV |
| fast_rc_high | 0.465 | 221.8 | 2.504 V, 18.6 mV | 16, 2.563 V, 15.5 mV |

The element holds no kit resistor or capacitor, so slow_cold and slow_rc_low give it the same figures. The column differs between them only in its MIM capacitors and the damping resistor of VSTRESS.

The element of element_mc has no mismatch here. Its offset is 0.12 mV, the search's resolution, and its capture_match is 0 at every crossing, as it is at tt without mismatch. An element that close to zero decides by the previous firing, not by its offset. Polarity capture is judged on 64 mismatch instances at tt (64 of 64).

## Misses

At fast_rc_high an evaluation costs 221.8 fJ an element (218.96 fJ with the output high, 221.79 fJ low), against 200 fJ that the specification states at the typical corner. The switched charge scales with VDD squared, (1.95 / 1.8)^2 = 1.17, and leakage at 85 C adds 190 nW. It is not mended and stands in signoff/pending.

The oxide bench, the only bench of the power clamp and the one that judges the stress gate's start-up, was not run at the crossings. Each run takes about 20 CPU minutes, and the time went to the oxide runs at the sign-off corners. It stands in signoff/pending.
