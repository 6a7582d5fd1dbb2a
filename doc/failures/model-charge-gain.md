# Loop gain from the pump's charge curve

The loop model takes the pump's gain at each lock case from its charge curve: the net charge that the pfd and pump put into vctrl in one reference period against the phase error, whose slope where the charge crosses zero is the small-signal charge per second of error at the lock offset. Bandwidth, phase margin, the trim fit, the lock time and the model that agreement_pct checks all use it. Before, bandwidth and margin used the pump's static current, while the agreement run already used the curve.

## Gain table

The model bench measures charge curves at three vctrl points (50 mV inside each vmon trip and the lock point nearest vdd/2) and at the two trim codes that bracket what TRIM_TABLE applies to the bands that lock at the corner. Each curve is one deck of four or five copies of the pfd and pump with the loop bench's buffers and loads, each copy driving its own filter, vmon, vnear and a mim plate for the oscillator's share of the vctrl load. The leads sit around the lock offset, and the pfd sees an error about 20 ps smaller than the source lead. The offsets met at tt, ss and ff were 5 to 37 ps near the low trip, 0 to 16 ps at the lock point and -9 to 4 ps near the high trip, so the leads are 10 to 80 ps near the low trip and -10 to 40 ps elsewhere. Between the points the gain is linear in vctrl and in the codes' static currents, and beyond them it is held in vctrl and follows the static current in trim. The slope is taken on the straight segment of the curve that holds the zero crossing, as in the agreement run's model, so the gain can step by about 10 % when the offset crosses a knee (near the low trip at tt, trim 2, the segments either side of the 21 ps knee differ by 11 %).

Gain over static current at each curve point (model bench on the extracted tank, `signoff sim signoff/aubclk.toml model --corner CORNER`, the runs of the fits in tests/cases):

| Corner | Codes | near low trip | lock point | near high trip |
|---|---|---|---|---|
| tt | 2, 7 | 1.396, 1.355 | 1.914, 1.781 | 1.629, 1.519 |
| ss | 0, 4 | 1.266, 1.401 | 1.991, 1.889 | 1.621, 1.533 |
| ff | 4, 15 | 1.153, 1.237 | 1.765, 1.609 | 1.564, 1.369 |

The ratio is largest at the lock point nearest vdd/2 and mostly falls with the code, because the switching charge grows less than the current. The static current alone therefore put the bandwidth 1.2 to 2 times too low in the trim fit, and the margin of the widest lock cases several degrees too high.

## Curve decks

A deck with fewer copies gives a slightly different slope, because the copies share the simulator's time steps. At the loop bench's centre lock point at tt (0.832 V, trim 8, netlists of commit e81e319), the loop bench's ten-copy deck gives 736 uA at a lock offset of 7.7 ps. The model bench's four copies for a lock point (leads -10 to 40 ps) give 769 uA at 7.8 ps (4.4 % more), five copies with leads to 55 ps give 765 uA, and the same five copies with a 5 ps step in place of 10 ps give 768 uA at 7.9 ps. The short decks are therefore the converged ones. A maximum step of 25 or 40 ps moved the curve's points by up to 3 fC and made it non-monotonic at 40 ps, so the step stays at 10 ps. Run side by side, the ten-copy deck took 272 s of CPU and the five-copy deck 82 s (scratch runs at tt with the loop bench's deck files).

Two faults of the curve decks were met while the bench was built:

- At 1.40 V and trim 8 (tt) the operating point failed in gmin and source stepping, and ngspice fell back to a transient op, which drops the .ic presets, so every copy started with vctrl near 0 V and its curve was about 40 fC off. The deck now sets itl1=300, with which the same deck converged in dynamic gmin stepping, and a run that falls back to a transient op fails.
- Near the low trip at ss and trim 0 the lock offset is 35 ps, beyond the last copy of a curve that ended at 55 ps of lead, and the bench stopped because the charges did not straddle zero. The curve near the low trip now reaches 80 ps.

## Pump reference

With the charge gain the trim fit asks for less current than with the static current. On the first fits of this revision the common table put band 14, which locks only at ff, at code 15 with the middle of its bandwidths at 2.72 MHz, where code 16 would have centred it. The pump's reference voltage was raised by 5 % (xrv1 from 107.78 to 97.9 um), so that code 8 gives 452 uA in place of 430 uA at tt and every code scales alike. The common table then sits inside the codes: band 0 (ss alone) takes code 1, between middles of 2.69 and 2.90 MHz at codes 0 and 1, and band 14 takes code 15 with its middle at 2.82 MHz. Because band 0 sits so near the boundary, its code flips between 0 and 1 with the code that the ss curves are measured at, so the ss fit in tests/cases measures codes 0 and 4 and the table applies 1 to 4 there. The pump bench gives trim_step_max_pct of 4.957, 5.052 and 5.061 % and spur_dbc of -70.34, -64.98 and -70.69 dBc at tt, ss and ff (`signoff sim signoff/aubclk.toml pump`, extracted tank), against 4.957, 5.059 and 5.063 % and -70.94, -65.11 and -72.02 dBc before.

## Rows with TRIM_TABLE

The rows take TRIM_TABLE, the common fit of the three corner fits in tests/cases, and the bench prints each corner's own fit beside them (`*_fitted_*`). Model bench on the extracted tank, from the runs that made the fits:

| Corner | bw_min_mhz | bw_max_mhz | pm_min_deg | Own fit: bw_min, bw_max, pm_min |
|---|---|---|---|---|
| tt | 1.142 (band 8, 124.13 MHz, 1.449 V, trim 5) | 6.513 (band 6, 125 MHz, 0.979 V, trim 4) | 57.29 (band 5, 125 MHz, 0.789 V, trim 4) | 1.204, 6.599, 56.95 |
| ss | 1.300 (band 5, 123.05 MHz, 1.377 V, trim 4) | 6.061 (band 0, 128.1 MHz, 0.797 V, trim 1) | 53.52 (band 0, 128.1 MHz, 0.797 V, trim 1) | 1.311, 6.061, 53.52 |
| ff | 1.079 (band 13, 123.99 MHz, 1.522 V, trim 10) | 7.306 (band 13, 121.9 MHz, 0.949 V, trim 10) | 57.73 (band 12, 121.9 MHz, 0.786 V, trim 10) | 1.079, 7.306, 57.73 |

The tt and ff runs applied this table to every band that locks there and printed these figures. The ss run applied code 0 to band 0 and 2 to band 1 and printed 1.256, 5.989 and 54.2, so the ss figures above are the model evaluated on its fit with the committed table (model.loop.evaluate_cases). phase_margin misses the specification's 55 degrees at ss by 1.5 degrees.

The margin falls below the specification's 55 degrees where the bandwidth is highest, near 6 MHz at ss, because the crossover moves up towards the filter's pole there. The bandwidth rows stay missed for the reason given in the note on bandwidth and margin over the lock range: Kvco at the lock cases spans about 35 to 250 MHz/V, and one code a band cannot hold 2 to 4 MHz. Not fixed.

## Cost

The six curve decks run three at a time and add 330 to 430 s of ngspice CPU to the model bench at a corner. At tt the bench took 1118 s of ngspice CPU and 749 s of wall time, against 716 s and about 590 s before, both on a machine shared with other runs.
