# Comparator noise of a firing

## Problem

The model's noise sigma came from .noise at a DC metastable point: saen held high, the inputs balanced and out1 and out2 left to settle at the same voltage. The input pair sits in its linear region there. At tt the in1 device carried 12 uA with a gm of 0.059 mS and a Vds of 34 mV (vdsat 0.17 V), so the input-referred density was set by an operating point that a firing never passes through. Integrated from 1 kHz to 1/(2 T) it gave 7.06, 8.46 and 8.75 mV at tt, slow and fast. The smallest post-stress offset over this figure is what the zero-error result rests on, and it also made 11 to 14% of the model's capture firings go against the element's noise-free sign (184, 213 and 219 of 1600, counted by a one-off build of the harness that is not committed).

## Estimate used

The bench takes a second .noise estimate at the operating point of the integration phase, and the model uses that one (noise_firing_sigma_mv, written to the parameter file as noise_sigma_mv). saen is held high, so the tail is on, and out1 and out2 are each held near VDD through 1 kohm by a bench source. The resistors sit on the global net noise_hold, inside a copy of the cell netlist that the bench writes into its run folder, because ngspice cannot wire a top-level element to a node inside a subcircuit. The cross-coupled pair conducts but cannot regenerate, and the input pair is in saturation. The sum and the band are those of the metastable estimate: every finite term of the element's own devices is summed, the hold and input resistors are left out because they are bench parts, and the kit's negative thermal noise of a fully-on nfet_g5v0d10v5 (nan) is left out. The input-referred density is integrated from 1 kHz to 1/(2 T), where T is the time from saen to the read level (0.302 ns at tt). 1/(2 T) is the noise bandwidth of an integration over T.

You must read both figures as estimates. ngspice has no periodic noise analysis and its devices are silent in transient, so neither figure is the simulated noise of a firing. The regeneration after the read level is not counted, and 1/f noise below 1 kHz acts as a slow offset between evaluations, which the model does not carry.

## Why this operating point

At tt the held point puts the in1 device at 52 uA, gm 0.362 mS and |Vds| 0.52 V. A transient of the nominal element at its trip point gave 59 to 64 uA and gm 0.39 to 0.42 mS at a quarter, half and three quarters of the integration phase, with |Vds| falling from 1.49 to 0.83 V, and gm averaged 0.387 mS over the phase. The held point's gm is 7% low, so its thermal density errs a few per cent high. The result hardly depends on the hold resistance: 300, 1000 and 3000 ohm gave 0.503, 0.506 and 0.517 mV at tt (the outputs at 1.784, 1.748 and 1.648 V).

To check the band, the element was fired 300 times at tt with a seeded trrandom source in series with in1, white at the held point's input-referred floor (12.0 nV/sqrt(Hz), drawn every 10 ps with a sigma of 2.68 mV), at the trip point and 0.5 and 1 mV either side, 60 firings each. A Gaussian fitted to the share of ones by maximum likelihood gave 0.418 mV (0.35 to 0.51 mV at 95%), against 0.489 mV for the same white floor over 1 kHz to 1/(2 T). The band is therefore, if anything, wide. This was a hand run with decks that are not committed (build/sim-scurve, `ngspice -b scurve1.sp` and `scurve2.sp` with seeds 7001 and 7002), at tt only. It costs about 110 CPU seconds for each half, and the bench runs at three corners and again under a planted fault, so the S-curve was left out of the bench and the .noise estimate stands in. The firing noise deck costs about 1.2 CPU seconds a corner.

## Figures

| Figure (estimate from .noise) | tt | slow | fast |
|---|---|---|---|
| noise_sigma_mv (metastable point, printed only) | 7.06 | 8.46 | 8.75 |
| noise_firing_sigma_mv (integration phase, used) | 0.506 | 0.338 | 0.762 |
| band (1/(2 T)) | 1658 MHz | 419 MHz | 2988 MHz |
| min_offset_over_noise_sigma | 20.1 | 17.9 | 14.7 |
| min_offset_over_firing_sigma | 280 | 449 | 168 |
| error_rate_unreinforced_pct, before and after | 13.94 and 4.13 | 16.38 and 3.81 | 16.13 and 4.19 |

The figures come from `signoff sim signoff/hcipuf.toml model --corner C --out build/model-new-C` at each corner, and the "before" rates from the same command on the branch before this change. The judged error_rate_pct is 0 with either figure.
