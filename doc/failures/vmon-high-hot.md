# vmon: high comparator does not trip at ff and 125 C

The drift bench (`signoff sim bench/drift.toml drift --corner CORNER`, schematic) sweeps vctrl from 0 V to vdd at -40 C and at 125 C, with the process, supply, res and cap of each corner, and loads vmon and vnear as the window bench does. On the netlists of commit 5f36a13, vhigh never rose at ff and 125 C (1.89 V, res and cap low). It stayed at 0 V over the whole sweep, while vlow, vnear_low and vnear_high tripped at 0.3735, 0.4755 and 1.426 V. The high trip also climbed with temperature at the other corners, from 1.376 V at -40 C to 1.536 V at 125 C at tt and from 1.284 V to 1.395 V at ss, so the drift bench gave no figure at ff.

## Cause

The high comparator was an nfet pair (w=2 l=1) under a mirror of pfet_01v8 (w=2 l=1). Its diode took about 1.1 V, so with both gates near vdd - 0.35 V the pair's drains sat only 15 to 200 mV above the tail, and one device of the pair or both ran in triode at every corner and temperature. In triode the trip follows the load and the threshold of the first inverter rather than the tap. At tt the trip sat 88 mV below the tap at -40 C and 72 mV above it at 125 C, and at ff and 125 C it left the sweep altogether. The top resistor of the string had been shortened to 32.5 um to make up part of the offset at tt.

## Fix

The mirror is now pfet_01v8_lvt (w=4 l=2). Its diode takes 0.42 to 0.80 V over the corners and temperatures, so the pair's drains stay 0.34 to 0.69 V above the tail, against a vdsat of 0.07 to 0.13 V, and the mirror itself is saturated as well. A gain stage follows: an lvt pfet of twice the mirror's width, at the tail current from an nfet sink biased like the tail, so that it switches where the mirror output meets the diode. It drives the old inverter chain. Because the gain stage adds one inversion, vctrl now sits on the diode side of the pair and the tap on the output side. The top resistor of the string went back to 34.21 um, equal to the bottom one, which puts the tap at 1.4500 V at tt. The low tap moved with it from 0.3534 to 0.3500 V at tt. With the gain stage's branch vmon draws 22.58, 18.87 and 27.75 uA at tt, ss and ff, against 19.45, 16.42 and 23.74 uA before (window bench, vmon_ua).

The high trip now stays within 1 mV of its tap at every corner and temperature:

| Corner | Tap | Trip at -40 C | Trip at 125 C | Trip at the corner's own temperature |
|---|---|---|---|---|
| tt (1.8 V) | 1.4500 V | 1.45 V | 1.45 V | 1.449 V |
| ss (1.71 V) | 1.3776 V | 1.378 V | 1.377 V | 1.377 V |
| ff (1.89 V) | 1.5223 V | 1.522 V | 1.522 V | 1.522 V |

The trips at -40 and 125 C come from the drift bench's vctrl sweep (`signoff sim bench/drift.toml drift --corner CORNER`, vhigh_v_cold and vhigh_v_hot). The trips at the corner's own temperature come from the window bench (`signoff sim signoff/aubclk.toml window --corner CORNER`, vmon_high_v). The taps and the devices' drain voltages against vdsat come from operating-point decks of the same cells with vctrl at the trip, outside the benches.

The drift bench now gives a figure at every corner (temperature_drift, at least 0 steps). The figures below are of the revised vmon with the tank, vnear and loop filter of commit e882bdd. reach_any_ref_steps is the least reach over the whole reference range on a 1 MHz grid.

| Corner | reach_min_steps | reach_any_ref_steps | Run |
|---|---|---|---|
| tt | 1.15 | 0.6847 | `signoff sim bench/drift.toml drift --corner tt` |
| ss | 0.7668 | 0.5559 | `signoff sim bench/drift.toml drift --corner ss` |
| ff | 0.5286 | 0.5286 | `signoff sim bench/drift.toml drift --corner ff` |

On the netlists of commit fd0069c, with the revised tank bias network, the re-centred vnear ladder and the 37.5 pF loop filter, the same runs gave 0.898, 1.042 and 0.9832 steps at tt, ss and ff (reach_any_ref_steps 0.6343, 0.5301 and 0.6275).

The larger mirror and the gain stage slow the comparator. After a vctrl step from 1.40 to 1.48 V vhigh rises in 61 ns, and it falls 23 ns after the step back, against 6.5 and 2.7 ns before (tt, scratch transient). That is under four ref2 cycles, against a lock verdict window of 128. The load of vmon on vctrl at 1 MHz went from 13.1, 13.8 and 25.8 fF to 14.8, 13.4 and 13.4 fF at 0.35 V, 0.9 V and 1.449 V (tt, scratch .ac), because vctrl now drives the diode side of the pair.

With the kit's mismatch models on (30 seeds at each corner, scratch decks), the high trip spreads by 6.1 mV sigma at tt, against 8.5 mV before, and the high separation from vnear by 7.1 mV sigma. Over the seeds the high separation runs from 99 to 131 mV at tt, 84 to 116 mV at ss and 118 to 147 mV at ff. The pair carries most of what is left. A pair of w=4 l=2 took the trip's sigma to 4.0 mV at tt, but it raised the load on vctrl to 23 to 36 fF, so it was not kept.

## Effect on the loop model

The old comparator tripped at 1.470 V at ff, 67 mV below its tap, and so hid the top of the window, where Kvco is lowest. With vhigh at 1.522 V the model bench at ff (`signoff sim signoff/aubclk.toml model --corner ff`) evaluates bands 10 to 14 at that edge, with Kvco of 29 to 34 MHz/V at trim 15, and its least phase margin falls from 57.51 deg (CI run of commit a36c9e5) to 53.65 deg (band 14 at 122.39 MHz, 1.04 MHz of bandwidth), below the 55 deg of the row phase_margin. At tt and ss the least margin stays at a high-Kvco lock point (58.62 and 56.66 deg). The trip is where the window must be, and the loss comes from the flat top of the tuning curve (kvco_flatness), so the loop filter was changed instead. C1 went from 30 to 37.5 pF (five plates in spice/lf.sp), which puts the zero a quarter lower. With the revised tank bias network, vmon and vnear, the model bench at ff then gave a least margin of 57.72 deg (`--out build/sim/lead-model2-ff`). The larger C1 slows the hold path, and the pump bench at ss gave a hold error of 8.967 mV against 5.786 mV before, inside the 10 mV of hold_settling (`signoff sim signoff/aubclk.toml pump --corner ss --out build/sim/lead-pump-ss`). A C1 of 45 pF gave 61.9 deg at ff in the model alone, but it would have slowed the hold path by half and was not taken.
