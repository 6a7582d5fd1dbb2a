# Bandwidth and margin over the lock range

The loop's bandwidth is proportional to Icp R Kvco, and the trim can only scale it by one factor for each band. Every band is evaluated at each reference it locks to and at both ends of its lock range, so the oscillator gain over the whole vmon window counts.

With the tank as it stood before its class-C redesign, Kvco at the lock cases ran from about 70 to 200 MHz/V at tt, highest near vctrl 0.7 to 0.9 V and lowest at the trips. The model gave 1.48 to 3.91 MHz with trim 8 in every band and 1.79 to 4.48 MHz with the trim centring each band, so no table can meet both 2 MHz and 4 MHz. The margin was 60.2 degrees at tt and 55.1 degrees at ss, the latter with the largest vctrl load (1.15 pF at the low trip) taken for every case. The bench now takes c2 at each case's own vctrl.

With the redesigned tank (three varactor slices a side) the tuning curve flattens above about 1.2 V at tt, where Kvco falls to 10 to 20 MHz/V, and the vctrl load grows to 2.44 pF at the low trip (0.77 pF at the high trip). At tt the model gives 0.43 to 5.00 MHz and a least margin of 37.1 degrees, the margin being lowest where the bandwidth falls near the filter zero. Neither is fixed. The oscillator gain must stay within about a 2:1 range over 0.35 to 1.45 V for any trim table to hold 2 to 4 MHz, and the filter keeps C1/C2 near 26 only while the vctrl load stays near 0.5 pF; a larger load needs a larger C1 at the same R, which the filter will take once the tank's varactor is settled.

At ff the redesigned tank's curve turns over near the high trip (band 3 reads 4.4590 GHz at 1.375 V and 4.4586 GHz at 1.590 V, band 12 4.0233 and 4.0230 GHz), so Kvco at a lock case at the high trip is negative and the loop would have positive feedback there. The model bench stops with that message rather than print a bandwidth for it (run build/sim/model-ff3).

The class-C attempt was withdrawn (vco-class-c-third-attempt.md), so the committed tank is the one of the first paragraph.

## Pump current that follows the oscillator gain

The two attempts below were made on the tank, PFD and pump of commit a62e44b, before the two-stage dump buffer, the isolated varactor well and the vctrl filter. Neither was taken. The cell, the pump changes, the model's pump table by vctrl and the refitted trim table of both attempts are in commit 263fa2b (branch bandwidth-attempts), not in the committed netlists or model.

With the committed tank, the model bench gives 1.395 to 5.227 MHz at tt, because Kvco at the lock cases runs from 47 MHz/V at the high trip (1.43 V) to 229 MHz/V near 0.63 V. Three attempts at a flatter varactor have failed (kvco_flatness), so this attempt leaves the tank alone and raises the pump current where Kvco falls.

A cell beside the pump (cp_track) sinks a current from the pump's reference node (ref_top), so that every trim code grows by the same factor. A pfet_01v8_hvt with its gate on vctrl and one filter resistor unit (10 kohm) to vdd conducts below about 0.6 V. An nfet with its gate on vctrl, a diode-connected nfet and two units in parallel (5 kohm) below it conducts above about 1.15 V, and an lvt pfet mirror with a gain of 3.25 carries its current over. The sum reaches ref_top through an nfet mirror with a gain of 2. The cell's gates put 51 to 57 fF on vctrl over 0.35 to 1.43 V at tt, ss and ff (.ac of the cell alone), and the vctrl load that the model bench measures rose by 55 to 60 fF at tt. Both branches are off near vdd/2, where the pump's output noise at 1 MHz (both sources on, trim 2, tt, .noise) rises from 71.7 to 72.8 pA/sqrt(Hz). At 0.354 V and 1.43 V it reaches 100 and 174 pA/sqrt(Hz), while the current is 1.6 and 3.6 times its value at vdd/2, so the pump's noise relative to its current falls at the window ends.

### Model study

The study used the loop parameters fitted by the model bench at each corner (`signoff sim signoff/aubclk.toml model`, run folders build/sim/bw-base-tt, -ss and -ff) with the pump current taken as a function of vctrl and the trim table refitted at each corner. The two shapes before the cell were tried at tt only, as a multiple of each code's current. The cell's rows take the currents from dc sweeps of the whole pump with the cell at each corner (scratch decks).

| Pump current over vctrl | tt (MHz) | ss (MHz) | ff (MHz) | Least margin |
|---|---|---|---|---|
| flat (committed pump) | 1.395 to 5.227 | 1.143 to 5.224 | 1.549 to 5.046 | 57.8 deg |
| in proportion to 1/Kvco of band 7, up to 1.24 mA at tt | 2.599 to 3.115 | | | 63.0 deg |
| two soft knees, at most 2.5 times the mid current | 2.231 to 3.453 | | | 63.3 deg |
| cp_track, mean of up and down | 2.393 to 3.309 | 2.331 to 3.487 | 2.403 to 3.403 | 62.4 deg |
| cp_track, weaker of up and down | 2.277 to 3.321 | 1.926 to 4.059 | 2.355 to 3.376 | 61.5 deg |

A simple knee on each side is enough in the model, because Kvco is nearly flat from 0.6 to 1.1 V at tt. The high side needs the steeper rise, since Kvco falls by about four times from 1.0 V to the high trip. The pump must then carry about 1 mA near the high trip, where the up source has 0.37 V of headroom at tt and 0.32 V at ss.

### Bench results

The model bench now measures the pump's up and down currents at trim codes 0, 5, 10 and 15 over vctrl from 0.3 to 1.5 V in 50 mV steps, one nested dc sweep of 100 points (20 to 21 s of CPU a corner), and scales every code's current at vdd/2 by the shape of the codes either side. Against the full 16-code sweep the table is within 0.42 %. At lock the weaker source's pulse is the one that stretches with the phase error, so the loop gain is taken from the weaker of the two. The runs used signoff/aubclk.toml with cp_track added to its cell lists.

| Corner | bw_min_mhz | bw_max_mhz | pm_min_deg | jitter_ps | Run |
|---|---|---|---|---|---|
| tt | 2.318 | 3.477 | 62.92 | 0.729 | build/sim/bw-weak-tt |
| ss | 1.93 | 4.03 | 60.15 | 0.6837 | build/sim/bw-weak-ss |
| ff | 2.348 | 3.364 | 61.96 | 0.6989 | build/sim/bw-weak-ff |

With the mean of up and down instead, the bench gave 2.386 to 3.296 MHz at tt (build/sim/bw-track-tt, full 16-code sweep) and 2.326 to 3.467 MHz at ss (build/sim/bw-final-ss), with margins of 63.05 and 62.26 degrees.

The attempt fails at ss. There the up source leaves saturation above about 1.3 V and its current falls again, while the down sink goes on rising. At trim 0 the up source gives 667 uA at 1.30 V and 699 uA at 1.40 V, against 717 and 987 uA from the down sink. The bands whose lock range ends at the high trip (1.395 V) cannot be lifted past 1.93 MHz there, and the trim that serves them puts their middle lock cases at up to 4.03 MHz. The same loss of headroom parts the two currents at the high trip, at the codes that the tables apply there, by 44 to 55 % at ss, 22 to 33 % at tt and 11 to 17 % at ff (dc sweeps of the pump with the cell). By overlap times (down / up - 1) alone that is 110 to 150 ps of static offset at the high edge lock point at ss and 37 to 60 ps at tt, against 50 ps for lock_edge_high, and the difference is far more than the dump buffer's 45 uA tail can carry.

The pump bench, which holds trim 8 with vctrl at 0.35 V, vdd/2 and vdd - 0.35 V, shows it directly: the mismatch at the top is -58.9, -55.8 and -63.3 % and the lock offset there 72.4, 85.1 and 68.7 ps at tt, ss and ff (`signoff sim signoff/aubclk.toml pump` with the cell, run folders build/sim/bw-pump-tt, -ss and -ff), against -5.3 % and 34.0 ps at tt without the cell. The offsets at 0.35 V and vdd/2 stay within 15 ps, and overlap, hold and the disabled pump are unchanged.

Jitter rises from 0.5603 to 0.729 ps at tt, though the cell adds almost no noise at vdd/2. The lock point nearest vdd/2 now runs at trim 3 and 3.23 MHz instead of trim 14 and 5.22 MHz, so the loop suppresses less of the bias network's noise (394 to 620 fs). The loop is still unmet at tt with the common table over the three corners (0 1 1 3 5 6 3 2 3 4 3 3 3 4 6 6): 2.21 to 4.27 MHz at tt, 1.90 to 3.84 at ss and 2.41 to 3.60 at ff. The model bench takes 407, 421 and 475 s of ngspice CPU at ss, tt and ff, against 387, 431 and 590 s before on a busier machine.

The loop needs about 1 mA from the up source with 0.32 V of headroom at ss, or a filter with twice the resistance and half the capacitance, so that the same bandwidth needs half the current. Neither is in this attempt. Not fixed.

## Headroom for the up source

The pump of the previous section lost its up current above about 1.3 V at ss. At trim 8 and vctrl = vdd - 0.35 V (1.36 V) the up source xmup carried 885 uA with 0.16 V across it and a saturation voltage of 0.38 V, and the up switch xmso dropped another 0.17 V (operating point of a scratch dc deck of the pump with the cell). This attempt widens the up path and leaves cp_track, the down sink and the dump buffer as they were.

| Device | Before | Now |
|---|---|---|
| xmup, up source | w=320 l=1 | w=1280 l=0.75 |
| xmpd, its diode | w=32 l=1 | w=129.6 l=0.75, 1.25 % over a tenth of xmup |
| xmso, up output switch | w=24 l=0.15 | w=32 l=0.15 |
| xmsd, up dump switch | w=24 l=0.15 | w=32 l=0.15, equal to xmso |

The up source's W/L is 5.3 times what it was, so its saturation voltage at vdd/2 falls from 0.22 to 0.11 V at ss. l=0.75 was chosen over 0.5 because the shorter device (w=864 l=0.5) has less output resistance, and up fell 11 to 15 % below down at the top at tt with it. The dump switch follows the output switch so that up_src sits at the same voltage whichever way the current is steered. The switch gate drivers are unchanged. Doubling the transmission gates that feed the gates loaded the PFD further and lowered the gate swing at ss from 94 to 89 % (scratch pulse deck at vdd/2, switches of w=48).

Dc sweeps of the pump with the cell at ss (scratch decks) give (down - up) / mean, the share by which up falls short of down, for three switch widths:

| Up path | trim 0, 1.36 V | trim 3, 1.36 V | trim 8, 1.36 V | trim 3, 1.40 V | trim 8, 0.35 V |
|---|---|---|---|---|---|
| before | 21.5 % | 31.4 % | 45.1 % | 45.2 % | -9.3 % |
| xmup and xmpd only, switches w=24 | 6.1 % | 10.8 % | 21.5 % | 21.2 % | -9.8 % |
| as built, switches w=32 | 3.5 % | 5.3 % | 10.3 % | 10.9 % | -10.1 % |
| switches w=48 | 2.0 % | 2.3 % | 2.7 % | 4.1 % | -10.5 % |

With switches of w=48 the model bench gave 2.257 to 3.312 MHz at ss and 2.329 to 3.228 MHz at tt (build/sim/bw2-model-ss and -tt), but the pump bench at ss (build/sim/bw2-pump-ss) read a gate swing of 88.35 %, below the 90 % of pump_gate_swing, with lock offsets of 25.3, 46.3 and 30.7 ps and a spur of -42.32 dBc. The switches were therefore cut back to w=32.

### Cost of the wider up path

The wider source and switches load four nodes (BSIM operating-point capacitances at trim 8, scratch decks):

| Node | tt, vdd/2, before | tt, vdd/2, now | ss, 1.36 V, before | ss, 1.36 V, now |
|---|---|---|---|---|
| up_src | 125 fF | 376 fF | 960 fF | 1567 fF |
| vctrl, from xmso | 10.4 fF | 10.9 fF | 22.2 fF | 26.2 fF |
| so_gate, from xmso | 23.5 fF | 31.1 fF | 28.2 fF | 37.5 fF |
| pmirror | 1.82 pF | 4.78 pF | 2.31 pF | 5.53 pF |

At 1.36 V at ss and trim 8 the old up source is in triode and the new one at its edge, so the capacitance at up_src there is mostly their gate-drain capacitance. The vctrl load that the model bench measures moved by less than 10 fF (1.202, 0.561 and 0.506 pF in band 3 at ss against 1.202, 0.559 and 0.511 pF before).

The charge held at up_src costs more than the load on vctrl. The likely path is that in the short pulses of a locked loop the output switch is not fully on for the whole pulse, so up_src rises above its steady voltage, and the charge that this takes from the up current goes to the dump node when the current is steered back. Pulse decks of the pump bench at ss (trim 8, vctrl at vdd/2, reference and feedback in phase) give a net charge a period of -9.8 fC before, -21.5 fC with the wider source alone, -19.8 fC with the wider switches alone, -26.3 fC as built and -36.8 fC with switches of w=48. The lock offset at vdd/2 follows, at 14.2, 30.5, 24.2, 35.4 and 46.3 ps.

### Bench results

The runs used signoff/aubclk.toml with cp_track added to its cell lists (`signoff sim ... model` and `pump`, schematic). The model bench applies each corner's own fitted table and takes the loop gain from the weaker of up and down:

| Corner | bw_min_mhz | bw_max_mhz | pm_min_deg | jitter_ps | Trim table fitted at the corner | Run |
|---|---|---|---|---|---|---|
| tt | 2.33 | 3.226 | 62.91 | 0.7282 | 0 0 0 0 2 1 3 1 3 5 5 5 5 5 5 5 | build/sim/bw2-v5-model-tt |
| ss | 2.411 | 3.475 | 61.75 | 0.7391 | 0 1 1 1 2 3 3 3 3 3 3 3 3 3 3 3 | build/sim/bw2-v5-model-ss |
| ff | 2.348 | 3.363 | 61.94 | 0.7039 | 1 1 1 1 1 1 1 1 2 2 3 3 2 3 5 5 | build/sim/bw2-v5-model-ff |

The common table over the three fits (model.loop.common_table) is 0 1 1 0 2 2 3 1 2 2 3 3 2 3 5 5. With it the model gives 2.348 to 3.410 MHz at tt, 2.333 to 3.475 MHz at ss and 2.348 to 3.363 MHz at ff, with margins of at least 61.75 degrees. The largest current that a lock case asks for is 1.23 mA at tt, 1.07 mA at ss and 1.29 mA at ff. The lock point nearest vdd/2 at ss now runs at trim 1 and 3.14 MHz instead of trim 4 and 3.79 MHz, so the loop suppresses less of the bias network's noise (586 fs, 0.7391 ps in all, against 0.6837 ps in the previous section).

The pump bench holds trim 8 with vctrl at 0.35 V, vdd/2 and vdd - 0.35 V. Up against down is (up - down) / mean:

| Figure | tt | ss | ff | tt, before | ss, before | ff, before |
|---|---|---|---|---|---|---|
| up against down at vdd - 0.35 V, trim 8 | -9.9 % | -9.7 % | -12.4 % | -42.5 % | -44.9 % | -45.3 % |
| the same, trims 0 to 3 | -4.6 to -5.6 % | -3.1 to -4.5 % | -6.4 to -7.5 % | | | |
| the same, worst code (mismatch_high_pct) | -20.78 % | -16.12 % | -25.57 % | -58.91 % | -55.79 % | -63.25 % |
| up against down at 0.35 V, trim 8 | 5.8 % | 10.1 % | 4.3 % | 5.5 % | 9.3 % | 4.3 % |
| offset_low_ps | 13.44 | 12.98 | 7.55 | -3.754 | -10.04 | -4.413 |
| offset_mid_ps | 28.15 | 35.37 | 19.48 | 10.14 | 14.17 | 5.428 |
| offset_high_ps | 44.01 | 38.33 | 47.91 | 72.39 | 85.07 | 68.74 |
| gate_swing_pct | 97.95 | 95.05 | 97.74 | 98.49 | 97.76 | 97.65 |
| ripple_uv | 6607 | 7703 | 5884 | 2103 | 2914 | 1735 |
| spur_dbc | -46.07 | -45.22 | -46.46 | -56.01 | -53.67 | -57.06 |

Overlap (163.4, 211 and 134.1 ps), trim_step (4.955, 5.049 and 5.061 %), the disabled pump (0.013, 0.090 and 0.016 mV) and hold (2.795, 5.805 and 2.803 mV) are unchanged within a few per cent (runs build/sim/bw2-v5-pump-tt, -ss and -ff; the before columns are build/sim/bw-pump-tt, -ss and -ff). At trim 15 up still falls 16 to 26 % short at vdd - 0.35 V, and the table applies no code above 5.

The settling run at ss (`signoff sim` of the whole-loop configuration with cp_track in its cell lists, settling bench, build/sim/bw2-v5-settling-ss), which holds trim 8, gives 39.21 ps at the centre lock point (band 3, 0.9905 V), 28.82 ps at the low edge point (0.3868 V) and 52.76 ps at the high edge point (1.3456 V), against 21.98, 17.23 and 36.74 ps on the committed pump. The high edge point therefore misses lock_edge_high by 2.8 ps. Its error is almost all static (offset 52.68 ps), which fits the -8 to -10 % of up against down at trim 8 near the top together with the charge held at up_src. The agreement with the model's step response is 26.75 %, against 20.53 % before, probably because the loop bench's model still takes a flat pump current.

The bandwidth is met at every corner in the model, but the attempt is not taken as it stands, because lock_edge_high fails at ss and the spur has lost about 10 dB. What adds the charge at vdd/2 is not settled: a source of two thirds the width at l=0.5 (w=864, the same W/L and less drain area) gave 37.9 ps there in the same scratch deck, no better than the design as built. A faster switch drive that the PFD can carry, or a smaller up current at the top through a lower boost in cp_track where the bandwidth has room, are the next steps. Not fixed.

## Committed netlists

With the isolated-well tank, the vctrl filter and the two-stage dump buffer, the model bench gives 1.324 to 5.62 MHz at tt, 1.17 to 5.725 MHz at ss and 1.405 to 5.583 MHz at ff (.ci/run of commit a36c9e5, with the well junction as its capacitance), with a least margin of 56.66 degrees at ss. Kvco at the lock cases runs from about 40 to 275 MHz/V. Not fixed.
