# PFD reset delay of 0.85 ns

The first cut's reset chain was four inverters at l = 0.5. With the reference 0.3 ns ahead of the feedback at tt the dn pulse lasted 0.851 ns and the up pulse 1.137 ns, so both sources conducted for about 0.85 ns of every cycle instead of the planned 150 ps. Offset and spur per percent of up and down mismatch were about 5.7 times the plan's, and so was the pump noise power.

## Fix

The chain is now two minimum-length inverters, and each output has its own tapered driver chain. The up output switch gate (upb) is two stages from the latch and the up dump gate (up) is its complement one stage later. The down output switch gate (dn) is three stages from the latch and the down dump gate (dnb) its complement one stage later. An output switch therefore turns on before its dump switch turns off and turns off before its dump switch turns on. Any break between the two moves charge into the dump node, not into vctrl.

A first attempt kept the inverter and pass gate of the first cut behind the new chain. The latch output then drove the enlarged first stages directly, and the up dump gate peaked at 1.14 V at tt with the chain of four and stayed below 0.34 V with the chain of two (a dead zone). The same runt on the up dump gate was seen in the loop with the withdrawn revision (pump-revision-withdrawn.md), whose dump-switch driver was deliberately weak.

| Figure (pump bench, schematic, vctrl at vdd/2) | tt | ss | ff |
|---|---|---|---|
| overlap of the output switch gates, ps | 163.4 | 206.2 | 134.2 |
| smallest switch-gate excursion, % of vdd | 98.5 | 98.0 | 97.6 |

The figures come from `signoff sim signoff/aubclk.toml pump --corner tt` (and ss, ff), run folders build/sim/pump-final-tt, pump-final-ss and pump-final-ff, with the parked pump. The unequal switch-gate feeds that came with the two-stage dump buffer later lowered them to 152.9, 192.8 and 126.7 ps and 92.0, 94.2 and 91.4 % (pump-dump-buffer-range.md). The loop's settling runs (`signoff sim bench/full_loop.toml settling`) settled at every lock point at tt, ss and ff with this PFD, first with the first-cut pump and again with the parked switches and the switched hold divider.
