# Drift bench band plan missed a band on the extracted tank

The drift bench predicts the bands that it sweeps from each band's small-signal resonance at rest, divided by the ratio of resonance to oscillation. That ratio, 1.0155 at -40 C and 1.008 at 125 C, was fitted on the schematic tank. The first run on the extracted tank (`signoff sim signoff/aubclk.toml drift --corner tt --out build/sim/drift-tt`, 962 s of CPU) swept bands 3 to 8 and stopped with "band 9 can end the search for 3.9008 GHz and band 10 was not measured". On the extracted tank the resonance lies above the oscillation by 1.07 to 1.44 % at -40 C and by 0.43 to 0.68 % at 125 C (bands 2 to 9, falling with the band code), so every prediction was about 0.3 % low, a third of a band step, against a margin of a quarter step.

The ratios are now 1.0125 and 1.0055, the middle of the extracted spread, and the margin is half a step. The bench sweeps bands 3 to 9 at tt, with bands 2 and 10 at the hold point, and its predictions land within 0.22 % of the measured hold points (prediction_ratio_min 0.9978, prediction_ratio_max 1.002). The rerun (`signoff sim signoff/aubclk.toml drift --corner tt --out build/sim/drift-tt2`) gives reach_min_steps 0.802 at band 9 and 121.9 MHz, in 836 s of CPU and 447 s of wall time.
