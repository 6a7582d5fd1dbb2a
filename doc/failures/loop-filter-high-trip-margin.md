# Loop filter: phase margin at the vmon high trip at ff

Once vmon's high comparator tripped at its tap (design failure note, vmon: high comparator does not trip at ff and 125 C), the top of the window at ff moved from 1.470 to 1.522 V. The model bench evaluates every band that can lock at both ends of its lock range, and at ff bands 10 to 14 now reach that edge with a Kvco of 29 to 34 MHz/V. Their trim is already at its top code, so the crossover fell to about 1.04 MHz, within a factor of two of the filter zero, and the least phase margin at ff fell from 57.51 to 53.65 deg against the 55 deg of the row phase_margin (`signoff sim signoff/aubclk.toml model --corner ff`, vmon revised, tank and filter of commit e882bdd).

## Cause

Kvco at the top of the window is low because the varactor flattens there (kvco_flatness, on the pending list). With 30 pF the zero sat near 0.7 MHz at ff, and a loop that crosses over at 1 MHz keeps only about 54 deg once the sampling delay is counted.

## Fix

C1 is now 37.5 pF in five plates of the old size (spice/lf.sp), which moves the zero a quarter lower. The model alone, refitted with C1 scaled on the ff fit of the revised vmon, gave 58.3 deg for 37.5 pF and 61.9 deg for 45 pF. The larger value was not taken because the hold path settles through the zero resistor into C1. The pump bench's hold error at ss grew from 5.786 mV (CI run of commit a36c9e5) to 8.967 mV with 37.5 pF, against the 10 mV of hold_settling (`signoff sim signoff/aubclk.toml pump --corner ss --out build/sim/lead-pump-ss`), and 45 pF would have slowed it by a further fifth.

With the revised tank bias network, vmon, vnear and the 37.5 pF filter (commit fd0069c), the model bench (`signoff sim signoff/aubclk.toml model --corner CORNER --out build/sim/lead-model3-CORNER`, schematic) gives:

| Figure | tt | ss | ff |
|---|---|---|---|
| pm_min_deg | 59.1 | 58.61 | 57.72 |
| bw_min_mhz | 1.114 | 1.447 | 0.9698 |
| bw_max_mhz | 5.934 | 5.293 | 5.964 |

The lowest bandwidth at ff is now under 1 MHz, at the same low-Kvco lock points, which widens the miss of bandwidth_low (on the pending list). The hold error at ss cold, outside the sign-off corners, grew from 11.88 mV with 30 pF (crossing run of commit 551ee36) to 22.28 mV with 37.5 pF (`python3 crossings/run.py --jobs 3 pump` on commit c6f69b8), against the 10 mV of hold_settling, and is recorded in doc/crossings.rst. A hold path that settles C1 faster, such as a switch across the zero resistor while hold is asserted, would remove that cost; it is not built.
