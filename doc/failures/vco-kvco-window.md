# Kvco is not flat over the vmon window

kvco_flatness was first taken within 1.1 band steps of each band's hold point, which gave 1.569, 1.746 and 1.383 at tt, ss and ff on the extracted tank (`.ci/run` of commit 877230f). After lock the loop stays in its band while temperature carries vctrl anywhere between vmon's trips, so the row now takes, for every band, the greatest over the least chord slope of the tuning curve between the low and the high trip, and prints the largest over the bands. The osc bench measures one more level halfway in from each end of its window, because the end segments of about 130 mV averaged over the steepest part of the curve. The slopes of the outer segments are held out to the trips, 20 mV beyond the outermost levels.

| Figure (osc bench, extracted tank, tt) | Value |
|---|---|
| vmon trips | 0.351 and 1.449 V |
| kvco_ratio | 5.095 (band 14) |
| greatest Kvco of band 14 | 189.1 MHz/V, 0.700 to 0.900 V |
| least Kvco of band 14 | 37.1 MHz/V, 1.364 to 1.429 V |
| greatest and least Kvco over the bands | 268.6 MHz/V (band 0) and 37.12 MHz/V |
| kvco_ratio by band | 3.396 (band 1) to 5.095 (band 14) |

The figures come from `signoff sim signoff/aubclk.toml osc --corner tt --out build/sim/osc-tt`. The least slope sits at the high trip in every band, where the MOS varactor has left its steep region, and the low end gives 50 to 98 MHz/V. The end segment at the low trip reads about 10 % lower in the bands that start at it after a band change than in those that end there, which is a settling effect of the band change and does not set the worst ratio.

The cause is the varactor's c-v curve, which is steep over about 0.5 to 1.1 V only. It is not fixed. The attempts on the varactor and the pump that tracks 1/Kvco are recorded in vco-class-c-varactor.md, vco-class-c-third-attempt.md and model-bandwidth-margin.md.
