# Dump buffer range and the lock offset at the window ends

## Cause

With the PFD of about 160 ps overlap, the loop's settling runs locked with the reference 25 to 37 ps ahead at the lock point 50 mV inside the high vmon trip (32.0, 36.6 and 24.6 ps at tt, ss and ff, `signoff sim bench/full_loop.toml settling --corner C`, run folders build/sim/pump-s23-C). The pump bench gave offsets of 34.0, 24.1 and 37.3 ps with vctrl held at vdd - 0.35 V (`signoff sim signoff/aubclk.toml pump`, run folders build/sim/pump-final-tt, -ss and -ff).

The up and down mismatch explained little of it (-5.3 % at 1.45 V at tt, about 9 ps over a 163 ps overlap). The larger part came from the dump buffer, which did not follow vctrl at the ends of the window. It was a pair of single-stage amplifiers (an nfet and a pfet input pair, each with its own mirror, outputs tied to dump), so the up and down difference that flows through dump between pulses had to be carried by the input pairs themselves. In an operating point of the pump with both sources steered to dump, dump sat 63 mV above vctrl at 0.35 V and 215 mV below it at 1.45 V (tt). Between pulses the source nodes then rested away from where they must be when the output switches conduct, and vctrl recharged them at every pulse.

## Fix

The buffer now has two stages. The nfet and pfet input pairs (22 uA tails) cover the window between them: the nfet pair works from mid window to vdd - 0.35 V over lvt pfet loads, and the pfet pair, on its own well, from mid window down to 0.35 V. The pfet pair's drain currents are folded by nfet mirrors into the nfet pair's load, so one node drives the output stage. The output stage is an lvt pfet with a 66 uA nfet sink, so it carries the up and down difference without moving the input pairs. A 1.9 pF Miller capacitor with about 2 kohm of res_high_po in series compensates it into the 1 pF on dump. A 20 mV step of vctrl reaches dump with no overshoot at tt, ss and ff, where 0.85 pF gave 21 to 25 %.

With the buffer alone the in-phase charge stayed near -8 fC at tt at every level, because the down pulse carried more charge than the up pulse (52 against 44 fC at 0.9 V, from 0 V sources in series with the output switches). The transmission gates that feed the output switch gates were therefore made unequal. The up output gate falls through a wider nfet and rises through a narrower pfet, and the down output gate the other way, so the up switch conducts a little longer and the down switch a little shorter. The overlap measured at the gates fell from 163 to 153 ps at tt, and the smallest gate swing from 98.5 to 92.0 %.

| Figure (pump bench, schematic, trim 8) | tt | ss | ff |
|---|---|---|---|
| dump minus vctrl between pulses at 0.35 V / vdd - 0.35 V, mV (operating point, scratch deck) | 0.3 / -1.8 | 0.8 / -1.7 | 0.0 / -1.8 |
| lock offset at 0.35 V / vdd/2 / vdd - 0.35 V, ps | 6.9 / 0.6 / 3.2 | 7.8 / 4.2 / 8.9 | 2.0 / -2.7 / -1.3 |
| before the fix, ps (run folders build/sim/pump-final-C) | 4.0 / 10.2 / 34.0 | 6.3 / 14.5 / 24.1 | -1.4 / 5.4 / 37.3 |
| up and down mismatch at 0.35 V / vdd/2 / vdd - 0.35 V, worst trim code, % | 5.7 / -0.4 / -5.3 | 6.7 / 1.6 / -4.5 | 5.9 / -1.3 / -6.2 |
| overlap, ps | 152.9 | 192.8 | 126.7 |
| smallest switch-gate swing, % | 92.0 | 94.2 | 91.4 |

The pump bench figures come from `signoff sim signoff/aubclk.toml pump --corner C`, run folders build/sim/pump-c-tt, -ss and -ff. The loop's settling runs settle with this pump at every lock point at tt, ss and ff (`signoff sim bench/full_loop.toml settling --corner C`, run folders build/sim/pump-b-settle-C):

| Settling run | tt | ss | ff |
|---|---|---|---|
| phase_error_ps (centre) | 7.60 | 10.66 | 3.45 |
| phase_error_low_ps | 16.77 | 26.38 | 10.02 |
| phase_error_high_ps | 5.18 | 7.09 | 4.30 |
| before the fix, centre / low / high (README, CI run of a62e44b) | 18.56 / 14.13 / 31.97 | 21.98 / 17.23 / 36.74 | 11.28 / 8.82 / 24.92 |

The errors of the last 64 reference cycles stay within 5 ps of their mean at every point, with no limit cycle. The low point at ss moved from 17.2 to 26.4 ps, most likely because the old buffer held dump above vctrl at the bottom of the window (63 mV at tt), which added up charge that the tracking buffer no longer adds. The high point at ss needed the run's doubled length (448 cycles). The start's 0.2 ns error, now delivered in full by the up source, kicks vctrl to about 1.45 V, above the top tuning level of the run's fitted oscillator. That cubic turns over above about 1.42 V at ss, so vctrl ran to 1.70 V with cycle slips for about 2 us before it came back. A copy of the run's deck with the cubic held at its top level and continued along its end slope settled in 224 cycles, with the last 64 errors from -3.2 to 4.1 ps (scratch deck, not a bench run). A real tuning curve flattens there but does not turn over.

## Up and down mismatch, not fixed

The buffer does not change the static currents, so the mismatch at the window ends stays near 6 % against the 3 % that the withdrawn revision held. At 0.35 V the down sink runs at about 0.3 V across it, and at vdd - 0.35 V the up source at about 0.27 V with 0.19 V of vdsat (tt), so both leave the flat part of their curves. Three changes to the sources were tried on top of the new buffer, each in the pump bench's own decks run outside signoff on the candidate netlist. None was kept, because each moved the lock offset further from zero at some level than it mended the mismatch.

| Attempt | mismatch at 0.35 / vdd/2 / vdd - 0.35 V, worst code, % | lock offset at the three levels, ps |
|---|---|---|
| up source, down sink and their diodes at l = 2, width doubled | tt 5.1 / 0.7 / -2.7, ss 5.8 / 1.8 / -2.3, ff 5.3 / -0.2 / -3.4 | tt 9.9 / -4.6 / -3.1, ss 11.1 / -1.2 / 2.6, ff 5.8 / -7.2 / -6.2 |
| the same with the down sink twice as wide and the nfet switches 1.5 times | tt 5.4 / 0.1 / -3.5, ss 5.8 / 1.5 / -2.8 | tt 0.9 / -32.3 / -35.7, ss 1.2 / -29.2 / -31.7, smallest gate swing 85.4 % |
| up source and its diode 1.5 times as wide at l = 1 | tt 6.1 / 0.5 / -3.7, ss 7.3 / 2.1 / -2.6 | tt 9.8 / 3.7 / 5.6, ss 12.1 / 7.7 / 11.6 |

In the second attempt the down sink, twice as wide, still gave 416 uA at 0.35 V against 435 uA at 0.9 V, so the bottom of the window is set by the sink's output conductance near the edge of saturation (64 uS at 0.3 V), not by its vdsat. A replica-biased source that follows vctrl is the remaining answer, and the servo tried before (pump-servo-filtered.md) did not settle. It is not fixed.
