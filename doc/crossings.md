# Crossings

The corners of the sign-off run the transistors, supply and temperature together (slow is ss at 1.6 V and -20 C, fast is ff at 1.95 V and 85 C). The crossings below pull them apart, as far as the specification's ranges allow, and run the shortest bench of each block once at each. They run outside CI because the column bench takes 8 to 10 CPU minutes a run.

| Crossing | Process | VDD | Temperature | VDDH | Resistors and capacitors |
|---|---|---|---|---|---|
| slow_cold | ss | 1.6 V | -20 C | 2.97 V | high |
| fast_hot_low | ff | 1.6 V | 85 C | 2.97 V | typical |
| slow_rc_low | ss | 1.6 V | -20 C | 2.97 V | low |
| fast_rc_high | ff | 1.95 V | 85 C | 3.63 V | high |
| stress_fast | ff | 1.95 V | 25 C | 3.63 V | low |
| stress_fast_vddh_low | ff | 1.95 V | 25 C | 2.97 V | low |
| stress_slow | ss | 1.6 V | 25 C | 2.97 V | high |
| stress_slow_vddh_high | ss | 1.6 V | 25 C | 3.63 V | high |

The four stress crossings hold the fast and slow corners' transistors, supply and passives at 25 C, the temperature at which the specification applies the stress, because the stress rows of the sign-off run at each corner's own temperature. Only element_mc, the shortest bench that stresses an element, runs there.

You run them with `make crossings`, which calls `signoff sim crossings/hcipuf_crossings.toml BENCH --corner CROSSING --samples 0` for each bench and leaves the logs in build/crossings. The runs are without mismatch, so each bench is one simulation.

## Results

Each figure comes from `make -j4 crossings`, run with every bench (decision, energy, element_mc, column and oxide) on the drawn and extracted element, after the four oxide attempts of the column. The oxide bench visits both ends of VDDH at each crossing, as its rows do.

| Crossing | decision_ns (at most 3) | energy_fj (at most 200 at tt) | element_mc, selected and unselected Vds | column, reinforced_bits, selected and unselected Vds |
|---|---|---|---|---|
| slow_cold | 2.898 | 187.1 | 2.751 V, 7.2 mV | 16, 2.786 V, 2.8 mV |
| fast_hot_low | 0.974 | 193.2 | 2.638 V, 16.8 mV | 16, 2.693 V, 12.1 mV |
| slow_rc_low | 2.898 | 187.1 | 2.751 V, 7.2 mV | 16, 2.786 V, 2.9 mV |
| fast_rc_high | 0.680 | 297.4 | 2.504 V, 18.9 mV | 16, 2.563 V, 15.7 mV |

| Crossing | oxide_safety (at most 1.98 V), VDDH 2.97 / 3.63 V | start_up (at most 1 uA an element) | well_forward (at most 1 uA an element) |
|---|---|---|---|
| slow_cold | 1.746 / 1.747 V | 0.437 / 0.435 uA | -0.0001 / -0.0002 uA |
| fast_hot_low | 1.685 / 1.684 V | 0.410 / 0.409 uA | -0.0005 / -0.0006 uA |
| slow_rc_low | 1.746 / 1.747 V | 0.400 / 0.398 uA | -0.0001 / -0.0002 uA |
| fast_rc_high | 2.049 / 2.048 V, unmet | 0.425 / 0.424 uA | -0.0005 / -0.0006 uA |

The decision figures come from the decision bench of that time, with saen from a lone kit buf_2; the crossings have not been run since the bench drives saen through the column's driver and line, which at the slow corner adds 57 ps. The element holds no kit resistor or capacitor and its extraction is capacitance only, so slow_cold and slow_rc_low give it the same figures. The column differs between them only in its MIM capacitors and the damping resistor of VSTRESS.

The element of element_mc has no mismatch here. The drawn element's own systematic offset (0.8 mV at slow_cold, 2.2 mV at fast_hot_low and 4.3 mV at fast_rc_high) is enough for its capture_match to be 1 at every crossing. Polarity capture is judged on 64 mismatch instances at tt.

### Stress at 25 C

Each figure comes from `make -j2 crossing-stress_fast crossing-stress_fast_vddh_low crossing-stress_slow crossing-stress_slow_vddh_high` on the drawn and extracted element without mismatch (22 s of wall time, 40 s of CPU). The selected Vds must lie within 2.4 to 2.9 V and the unselected within 0.2 V, as in the stress rows.

| Crossing | selected Vds | unselected Vds | threshold shift | offset before and after stress |
|---|---|---|---|---|
| stress_fast | 2.530 V | 17.0 mV | 139.0 mV | 3.9 and 142.3 mV |
| stress_fast_vddh_low | 2.551 V | 16.3 mV | 141.0 mV | 4.3 and 144.5 mV |
| stress_slow | 2.740 V | 8.4 mV | 158.2 mV | 1.1 and 150.1 mV |
| stress_slow_vddh_high | 2.735 V | 8.7 mV | 157.7 mV | 1.1 and 150.8 mV |

Both stress rows hold at 25 C at both ends of VDDH. The fast transistors leave the selected device 130 mV above the bottom of the window, and capture_match is 1 at all four.

## Misses

At fast_rc_high an evaluation costs 297.4 fJ an element on the extracted element (292.3 fJ with the output high, 297.4 fJ low), against 200 fJ that the specification states on the schematic at the typical corner. The switched charge scales with VDD squared, (1.95 / 1.8)^2 = 1.17, the extracted wiring adds about a third (doc/notes/element-extracted-energy.md), and leakage at 85 C adds 192 nW. It is not mended and stands in signoff/pending.

At fast_rc_high oxide_safety is missed by the same pair as at the fast corner, out1 against the set inverter's output of every element as saen falls (2.049 V at 5.951 us with VDDH 2.97 V). It stands in signoff/pending under the oxide_safety row. The other three crossings, which run VDD at 1.6 V, leave more than 230 mV of margin. The row also fails at 1.95 V with typical and slow transistors, which no crossing visits.
