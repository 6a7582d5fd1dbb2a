# Pump and PFD revision withdrawn

A revision of the PFD and the pump answered the pump cases of the first loop's review and met its own rows in the pump bench, but the loop did not settle with it, so spice/pfd.sp and spice/cp.sp keep the first cut. The revised netlists and the bench that measured them are in commit 06c5600.

The revision had four parts. The PFD reset chain became four minimum-length inverters with strong output-switch drivers and weak dump-switch drivers. The up source was servoed to the down sink at the actual vctrl by a 1/8 replica and a two-pair amplifier, with a 640 um up source at l = 0.5, lvt up switches and a dump buffer with lvt loads. The output switches of a pump that does not run were parked through transmission gates. Hold became a switched divider of two 0.87 kohm res_high_po resistors, on only while held (1.0 mA at tt).

| Figure (pump bench, schematic) | tt | ss | ff | Bound |
|---|---|---|---|---|
| overlap, ps | 195 | 235 | 164 | 80 to 250 |
| up and down mismatch over the window, % | 2.08 | 2.77 | 2.83 | 3 |
| static offset over the window, ps | 6.60 | 10.31 | 7.13 | 10 |
| vctrl move with the pump disabled, mV | 0.30 | 0.29 | 0.30 | 2 |
| vctrl from vdd/2 after the 1.05 us wait, mV | 2.46 | 5.21 | 2.66 | 10 |
| spur at the highest-gain lock point, dBc | -66.0 | -65.6 | -58.6 | -40 |

The loop bench's settling run at tt, with the PFD, pump, filter and vmon as transistors, then cycled between -37 and +91 ps with vctrl swinging from 0.80 to 1.10 V over about 60 ns (loop-settling-limit-cycle.md), where the first cut settles to -26.6 ps. The cause was not found before the revision was withdrawn. The up output, which drives the dump switch through a deliberately weak driver, peaked at only 0.56 to 0.66 V in the settling run, which points at the pulse widths in the loop rather than at the static currents the pump bench measures. The revision also missed its own rows at two crossings: at ss, 1.71 V and -40 C the overlap was 266 ps, the offset 21.7 ps and the hold error 10.21 mV, and at ff, 1.71 V and 125 C the mismatch was 5.77 % at the low vctrl level and the disabled pump moved vctrl by 3.08 mV.

Two bench lessons carry over to the next revision. ngspice's operating point starts the PFD with both outputs on, which pulls the dump node away for about 15 ns, so a deck that measures the pump must start from the state between pulses (.ic). A polynomial through five tuning points can turn over where the curve flattens; a monotone cubic keeps the direction of the measured points.

## Later revision

The revision was later redone one part at a time, and each part was kept only when the loop's settling runs at tt, ss and ff settled with it. The PFD's reset chain of two minimum inverters with full-swing drivers (pump-pfd-reset-delay.md), the parked switches and the switched hold divider were kept. The runt on the up dump gate in the withdrawn revision most likely came from its dump-switch driver, because the new chain behind the first cut's driver structure (an inverter and pass gate hung on the latch output) gave the same runt in a deck of the PFD and pump. The servo, whose amplifier saw vctrl unfiltered, was not put back (pump-servo-filtered.md). The dump buffer was later made a two-stage amplifier with complementary input pairs, and the feeds of the output switch gates unequal, which brought the lock offset within 10 ps over the window (pump-dump-buffer-range.md).
