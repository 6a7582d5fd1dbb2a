# Ten-cycle runs started with a frequency error

The loop bench's ten-cycle runs start the whole transistor pll from the centre settling run's vctrl and filter voltages. A pre-run with the pump off gives the free-running feedback edges. In each run the reference follows them for four cycles at the settling run's lock offset and then runs at a fixed period taken from the pre-run. A control run with no preset error finds the whole pll's own lock offset, the error at which the pump's charge in a cycle, fitted against that cycle's error, is zero. The leading and lagging runs are preset 50 ps either side of it, and each run's net charge over ten whole cycles is judged against its own first error less that offset. In the loop bench they start beside the control run, 50 ps either side of the settling run's offset, and run again about the control run's offset only where the control run's first error lies more than 2 ps from it, so that the control run does not add a ten-cycle run to the bench's wall time.

## Failure

Judged this way, the transistor run from two divider start states missed correction_sign at tt (`signoff sim bench/full_loop.toml states --corner tt`, schematic, commit 55460c8). Both lagging runs drew a net charge of the wrong sign.

| Divider state | Run | First error against the lock offset | Net pump charge | Error after ten cycles |
|---|---|---|---|---|
| first (lock offset 8.2 ps) | control | +0.1 ps | +91.4 fC | 20.9 ps |
| | leading | +50.0 ps | +172.5 fC | 15.5 ps |
| | lagging | -50.0 ps | +14.8 fC | 26.6 ps |
| second (lock offset 8.1 ps) | control | +0.5 ps | +83.1 fC | 23.6 ps |
| | leading | +50.0 ps | +163.2 fC | 18.2 ps |
| | lagging | -50.0 ps | +5.7 fC | 29.3 ps |

The loop bench passed at tt with the extracted tank on the same commit (`signoff sim signoff/aubclk.toml loop --corner tt`), though with the same pattern: a lock offset of 5.6 ps against the settling run's 4.3 ps, and +60.5 fC in the control run, +155.6 fC in the leading run and -31.0 fC in the lagging run.

## Cause

The control runs show a frequency error rather than a phase offset. From the first divider state, with no preset error, the error rose from 8.3 to 24.0 ps within six cycles, and the pump's charge in a cycle rose with it from 0.4 to 12.4 fC. The whole pll's lock offset (8.2 ps) lies within 2 ps of the settling run's, so the error did not move towards an offset of its own. The loop instead raised the mean vctrl over a reference period from 0.8725 V at the first of the ten cycles to 0.886 V, 17 mV above the filter's preset of 0.8688 V, before the feedback kept pace with the reference.

The reference period was the mean of the pre-run's last three feedback periods. They pass while vctrl still falls from the tank's start-up kick, so the periods grew from 7.9790 to 7.9952 ns and the mean vctrl over them was 0.8814 V, 12.6 mV above the preset. The reference therefore ran faster than the whole pll at the preset by a few ps a period.

Every ten-cycle run carries the same ramp on top of its response to the preset error. The first state's lagging run crossed the lock offset in its fourth cycle and went on to 33.8 ps, and its charge was positive in the last six cycles (+8.3 to +18.2 fC, 92.8 fC in all), which outweighed the -78.0 fC of the first four. The first ten-cycle runs on transistors failed the same way, with the lagging run at +6.3 fC and both runs drifting towards +20 ps (Correction sign confounded by the start state). Judging each run against the mean of the two then hid the ramp, because it is common to both.

Each run's charge is now the sum over whole cycles, each from the midpoint before a reference edge to the midpoint after it. The edge-to-edge window used before left out the part of a dn pulse ahead of the first reference edge (0.6 fC in the lagging run at tt).

## Fix

The pre-run's mean feedback period is now moved to the filter's preset by the stand-in's tuning slope at the lock point, from the mean vctrl over those periods. At tt with the extracted tank (`signoff sim signoff/aubclk.toml loop --corner tt`) this moved the reference period from 7.9934 to 7.9974 ns, from a mean vctrl of 0.9979 V to the preset of 0.9882 V at 211.4 MHz/V. The control run then held its error between 3.9 and 6.4 ps and drew -6.1 fC in ten cycles, against +60.5 fC before. correction_sign stayed 1, with the two preset runs now nearly mirror images. At ss (`signoff sim signoff/aubclk.toml loop --corner ss`, extracted tank) the control run drew +9.5 fC about a lock offset of 16.7 ps, and the leading and lagging runs +79.2 and -57.3 fC, so correction_sign was 1 there too.

| Run | First error against the lock offset (5.3 ps) | Net pump charge | Error after ten cycles |
|---|---|---|---|
| control | +1.1 ps | -6.1 fC | 4.7 ps |
| leading | +50.0 ps | +86.3 fC | -1.5 ps |
| lagging | -50.0 ps | -96.2 fC | 10.9 ps |

The transistor run from two divider start states (`signoff sim bench/full_loop.toml states --corner tt`, schematic) then met correction_sign from both, with reference periods of 7.9971 and 7.9986 ns in place of 7.9911 and 7.9913 ns.

| Divider state | Run | First error against the lock offset | Net pump charge | Error after ten cycles |
|---|---|---|---|---|
| first (lock offset 7.7 ps) | control | +0.7 ps | +4.2 fC | 9.6 ps |
| | leading | +50.0 ps | +81.3 fC | 5.0 ps |
| | lagging | -50.0 ps | -70.9 fC | 13.9 ps |
| second (lock offset 7.2 ps) | control | +1.4 ps | -24.2 fC | 9.8 ps |
| | leading | +50.0 ps | +51.0 fC | 5.5 ps |
| | lagging | -50.0 ps | -100.4 fC | 14.2 ps |

From the second state the errors alternate by about 5 ps from one reference period to the next (Half-rate timing on ref and fb from the ref2 and fb2 dividers), and the control run's mean error sits below its lock offset, which is why it draws -24.2 fC. The correction then rests on a margin of about 51 fC in the leading run. The divider-state runs with this fix have been run at tt alone.
