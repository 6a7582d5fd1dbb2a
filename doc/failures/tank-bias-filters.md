# Tank bias network: noise and loading

## Cause

The model bench lists the tank's bias network as the largest source of jitter. In `signoff sim signoff/aubclk.toml model --corner tt --out build/sim/bias-model-tt` (schematic, commit 5f36a13) it gave 496.7 fs of the 0.647 ps total. The bench adds the noise on each coupled gate at the oscillator's dc point, through that gate's frequency sensitivity, and shapes it by the loop. A scratch rerun of its bias noise deck with the device contributions kept split the 496.7 fs as follows.

| Gates | fs at tt | Main sources, 0.1 to 10 MHz |
|---|---|---|
| varactor gates (vr) | 416.7 | flicker of xmns5 and xmns6 (0.5 by 1 um at 5.5 uA), through vpb into xmps5 and the follower pull-up xmpf, and through vsh |
| gn1, gn2 | 147.0, 137.1 | the nmos replica's own flicker and the dac reference on ibias |
| gp1, gp2 | 129.7, 125.8 | the dac reference through nb |

The core gate filters (20 kohm into the gate and its coupling capacitor) had corners of 16 to 29 MHz, and vsh and vpb had corners near 10 MHz, so this noise reached the tank up to and beyond the loop bandwidth of 1.3 to 5.6 MHz. Most of the jitter came from 0.1 to 10 MHz, where the loop's oscillator shaping rises to its peak near 10 MHz.

A scratch small-signal deck of the osc bench's tank at rest (every band, vctrl at vdd/2, tt) gave the share of each resistor in the loaded Q. The 0.76 kohm varactor gate resistors cost about 12 % of the Q in every band: with them made 24 kohm the Q rose from 7.02 to 8.25 in band 0 and from 6.70 to 7.63 in band 15. The 20 kohm bank resistors cost up to 7 % in band 0 and nothing in band 15, where every switch is closed.

## Revision

spice/tank.sp holds the revision below. In it the core gates of each polarity share a two-section filter. Both replicas feed one node (fn or fp) through 80 kohm (nmos) or 53 kohm (pmos), which holds 5 pF or 7.6 pF of mim (2500 and 3750 um2), and each gate returns to that node through its 20 kohm resistor. The corner is near 0.8 MHz and the time constant about 0.2 us. The follower that drives vr has a 0.2 us filter on its gate (80 kohm between xmpl and vsh, into the existing 2.5 pF). xmns5 and xmns6 are 2.8 by 8 um. The bank resistors are 100 kohm (l=100), which gives an open plate a time constant of about 6 ns to vmid.

The time constants are set by the bring-up. The sequencer waits 1.05 us after enable before the band search counts. In a scratch transient of the tank with its outputs held (dac enabled at code 8) the shared gate nodes were 7.2 and 13.2 mV from their final values at that time at tt, 19.8 and 30.8 mV at ss and 1.5 and 3.2 mV at ff. These decay with about 0.25 us, early in the first count of 3 us. vr was within 2.1 mV at tt with the follower filter alone.

## Attempts

The first five attempts were scratch decks on the netlist described, at tt unless named, with signoff's ngspice settings.

- Separate filter nodes for each gate (2.5 pF nmos, 3.8 pF pmos) failed the osc bench's settling check in its first windows at ss: gp2 sat 10.6 mV and gn2 8.1 mV from their operating points (the osc bench's deck, bands 0 and 1). The bench starts the tank from vdd/2 plus and minus 0.1 V, so the coupling capacitors of a pair start with opposite charges, which a slow node keeps. On a shared node the charges cancel, and the same run gave 4.7 and 5.7 mV.
- Corners near 0.5 MHz (0.32 us nmos, 0.64 us pmos) cut the bias share further but left the pmos gates 180 mV off 1.05 us after enable.
- A filter on the gate of the follower's pull-up xmpf fed from vpb left vr 93 mV off at 1.05 us, because the 2.5 pF had to be charged from the 5.5 uA of xmpd and pulled vpb and vref with it. A filter on the gates of xmns5 and xmns6 from nb left vr 34 mV off.
- xmns5 and xmns6 at 4 by 8 um, the old aspect ratio, carried more current than at 0.5 by 1 um, which raised vmid by 50 mV at tt and 62 mV at ss and would have raised the open switches' stress. At 2.8 by 8 um vmid stays within 2.4 mV at tt, ss and ff.
- Bank resistors of 60 kohm, 100 kohm, 200 kohm and 1 Mohm gave a band 0 Q of 7.45, 7.54, 7.59 and 7.55 at rest, so 100 kohm was taken.
- With a further 0.2 us filter (80 kohm, 2.5 pF) on the gate of the pull-up xmpf, fed from a separate 44 uA reference (an nfet of eight 0.5 um fingers off nb into a pfet diode eight times xmpd) that charges it at enable in about 40 ns, the bias share fell further. That netlist met every row of the osc bench at tt, ss and ff (table below), and `signoff sim signoff/aubclk.toml model --corner tt --out build/sim/bias-model-new-tt` gave 152.0 fs for the bias network and 0.4421 ps in all (varactor gates 123.2 fs, core gates 48.5, 46.7, 42.3 and 40.0 fs).
- At ss and ff (`--out build/sim/bias-model-new-ss` and `-ff`) the model bench's kick run of that netlist first stopped with "timestep too small" at 11.76 ns, the corner of the second kick's pwl source. Without the 44 uA branch the ff run went through (`--out build/sim/bias-model-k1-ff`), but the ss run stopped in the same way at 13.52 ns, the third kick's corner (`--out build/sim/bias-model-k1-ss`). ngspice named a node of xmns7 each time, which neither revision touches. A scratch rerun of the ss kick run at a vctrl 3 mV away went through, and copies of both stopped ss decks with the kicks in a behavioural source (b source, pwl of time, no breakpoints) ran to the end. The stops are the restarts at pwl corners described in the note on the whole-pll transient, and whether a run meets one depends on its exact trajectory. The kick run now drives its kicks from a behavioural source and reads each kick's charge back through a zero-volt source (20.00 fC at every corner). The last point of that source is followed by a flat segment, because a b source extends its last segment past the end, and a first run at ss without it drove outp to -6.7 V after the last kick.

## Results

The osc bench runs of the netlist with the pull-up reference were started as `signoff sim signoff/aubclk.toml osc --corner C --out build/sim/bias-osc-C` and stopped by signoff at the bench's 20-minute limit, with the machine at a load of 11 to 12 on 8 cores. The same bench command (`python3 -m bench.osc`) was then run to the end in the folders that signoff had prepared, with signoff's environment, and its figures are given here (schematic). The figures before are from the CI runs of commits 5f36a13 (tt, ss) and 6cb60cd (ff), whose tank and osc bench are the same.

| Figure (osc bench) | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| tank_q_b0 (band 0) | 7.023 | 7.516 | 7.142 | 7.569 | 6.692 | 7.243 |
| tank_q_min | 6.703 | 6.701 | 6.394 | 6.394 | 6.692 | 6.798 |
| startup_gain_min | 1.323 | 1.323 | 1.15 | 1.15 | 1.794 | 1.793 |
| amplitude_max_vpk_diff | 1.681 | 1.71 | 1.525 | 1.553 | 1.798 | 1.832 |
| vmax_pair_tank_v | 1.828 | 1.828 | 1.746 | 1.744 | 1.923 | 1.93 |
| vmax_pair_v (core) | 1.808 | 1.815 | 1.691 | 1.697 | 1.921 | 1.927 |
| fmin_ghz | 3.535 | 3.536 | 3.357 | 3.357 | 3.732 | 3.732 |
| fmax_ghz | 4.398 | 4.374 | 4.209 | 4.183 | 4.608 | 4.585 |
| reach_min_below_steps | 2.022 | 2.061 | 1.704 | 1.714 | 2.301 | 2.35 |
| reach_min_above_steps | 1.547 | 1.581 | 1.419 | 1.476 | 1.744 | 1.757 |
| kvco_mhz_per_v | 165.5 | 164.8 | 153.9 | 153.4 | 182.4 | 181.3 |
| kvco_ratio | 1.779 | 1.75 | 2.054 | 1.92 | 1.489 | 1.498 |
| pushing_mhz_per_v | -138.4 | -141.7 | -128.3 | -127.8 | -159.3 | -159.7 |
| tank_ma | 3.998 | 4.005 | 3.79 | 3.838 | 4.256 | 4.222 |
| settle_vr_max_mv | -7.309 | -7.444 | -8.476 | -8.359 | -5.702 | -6.641 |
| settle_gate_max_mv | -6.206 | -6.014 | -8.415 | -8.36 | -4.835 | -4.719 |
| unsettled_windows | 0 | 0 | 0 | 0 | 0 | 0 |
| cpu_s | 988.6 | 953.7 | 959.7 | 971.4 | 1055 | 1053 |

Every row of the bench that was met stayed met. The higher Q of the low bands raises the largest swing by 29 to 34 mV, and the worst pair on the tank nodes at ff became the core at 1.93 V (the bank switches 1.919 V). The longer bank resistors add about 2 fF of their own capacitance to each open plate, which lowers band 0 by about 24 MHz.

The revision without the pull-up reference was run at ff only (`signoff sim signoff/aubclk.toml osc --corner ff --out build/sim/bias-osc-k1-ff`, schematic), and every row met before stayed met: vmax_pair_tank_v 1.93 V, startup_gain_min 1.794, reach 2.342 and 1.77 steps, kvco 181.6 MHz/V, tank_q_b0 7.264, tank_q_min 6.802, pushing -157.7 MHz/V, tank_ma 4.203 mA, settle_vr_max_mv -6.328, no unsettled window.

| Figure (model bench) | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| jitter_bias_fs | 496.7 | 152.2 | 398.8 | 138.4 | 408.0 | 161.2 |
| jitter_ps | 0.6466 | 0.4422 | 0.6297 | 0.4942 | 0.5256 | 0.364 |
| vco_pn_1mhz_dbc | -90.93 | -99.76 | not kept | -101.4 | not kept | -98.59 |
| pm_min_deg | 59.2 | 58.24 | 56.66 | 56.68 | 57.51 | 58.21 |
| bw_min_mhz | 1.324 | 1.316 | 1.17 | 1.277 | 1.405 | 1.37 |
| bw_max_mhz | 5.62 | 5.653 | 5.725 | 5.611 | 5.583 | 5.597 |

The figures after are from `signoff sim signoff/aubclk.toml model --corner C --out build/sim/lead-model-C` with the behavioural kick source (schematic). The figures before are from the CI run of commit a36c9e5, except vco_pn_1mhz_dbc at tt, which is from `--out build/sim/bias-model-tt`. With the pwl kick source the tt run had given 152.0 fs and 0.4421 ps. The revision without the pull-up reference gave 213.8 fs and 0.3895 ps at ff and 56.66 deg at ss.

`signoff sim signoff/aubclk.toml loop --corner tt --out build/sim/lead-loop-tt` on the revision (schematic) met every row of the loop bench. It gave a settled phase error of 7.916 ps at the centre lock point, 17.81 ps and 3.495 ps at the lock points near the low and high trips, count_error 0, correction_sign 1, 13.13 mW and 16.61 mV of vctrl ripple, in 2591 s of CPU, against 9.364, 17.37, 2.759 ps, 13.16 mW and 15.56 mV in the CI run of commit a36c9e5. The lock points near the trips moved from bands 4 and 7 to bands 3 and 6.

The bank fit check read band 8 0.18 step apart after a jump down and a jump up at tt and ff, against 0.16 before. A scratch transient of a jump from band 12 to band 8 at ff (vctrl 0.945 V) settled to within 1.3 MHz 128 ns after the jump, against 1.5 MHz with the 20 kohm resistors. The slow part of that settling is the opening switch's plate, which starts near -0.3 V and returns to vmid over about 0.2 us with either resistor.

## Not fixed

In the revision the varactor gate resistors still load every band by about 12 %, and the least Q (band 15) is unchanged at tt and ss. Their time constant with the gate capacitance is set by the osc bench, which reads each level 2.0 ns after a 0.2 V vctrl step with the gates within 10 mV of vr. At 0.76 kohm the gates sat 8.4 mV off at ss, and 1.0 kohm gave 10.7 mV (see the note on varactor bias settling). A larger resistor needs a longer settle in the bench, which costs CPU that the bench does not have.

The model bench adds the noise of the four core gates as independent sources, though the dac's share and now the shared filter nodes are common to a pair or to all four. Its bias figure is therefore an estimate on the low side. The bring-up settling above is from scratch decks and no bench checks it.
