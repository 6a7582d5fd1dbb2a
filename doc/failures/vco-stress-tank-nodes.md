# Gates on the tank nodes above 1.95 V

The osc bench takes the largest voltage across any terminal pair of every fet with a terminal on a node that swings with the tank (core, varactors, bank switches, div_cml clock gates and the outbuf first stage) in every band at both vmon window edges. The varactor gates and the open bank plates are referred to their bias node's operating point, because the sweep leaves vr and vmid off it (see the varactor bias settling note).

| Device, largest pair | tt | ss | ff |
|---|---|---|---|
| varactor, gate to bulk | 2.173 | 2.03 | 2.281 |
| div_cml clock gate, gate to bulk | 2.046 | 1.918 | 2.154 |
| core | 1.817 | 1.696 | 1.932 |
| bank switch | 1.829 | 1.745 | 1.92 |
| outbuf first stage | 1.788 | 1.67 | 1.89 |

Figures in volts from `signoff sim signoff/aubclk.toml osc --corner C` (schematic), worst in band 0 at the high vmon edge. The varactor gate rests at vr, about 1.47 V at tt, and swings about 0.7 V above it. The div_cml inputs rest at its vclk bias of 1.27 V and take the full tank swing through their coupling capacitors.

## Fix

The varactors now sit in an isolated p-well, a deep n-well at vdd around both, and their bulk is the node vb instead of vss. vb is held at 0.42 V at tt (0.36 V at ss, 0.50 V at ff, operating point) by an nmos source follower (xmbf) from a res_high_po divider, with a sink of eight times nb (150 uA at tt). The gate to bulk voltage then falls by vb, and no pair of the varactors exceeds 1.72 V. vb sits at most 0.12 V above the vmon's low trip (at ff, 0.03 V at ss), so at the bottom of the window the source and drain junctions are forward-biased by no more than that plus the ripple on vv, far below conduction. vb must be a low impedance, because the junctions couple each vctrl step onto it. Fed from a divider with 0.8 pF it followed the steps by up to 195 mV at ss and settled over tens of nanoseconds (run tank-c1-ss), and from a follower at 44 uA it still sat 24 mV off at the read time (run tank-c3-ss). The replica tap of vr moved from 0.41 to 0.39 vdd (vr 1.39 V at tt), and the varactors grew from 84 to 96 um to make up for the higher least capacitance. A tap at 0.37 vdd (runs tank-c4-C) met the same rows but put the steepest part of each band below the hold point, and kvco_flatness read 2.186, 2.629 and 1.771.

The div_cml bias divider now lifts vclk 0.2 V above nbias instead of 0.45 V (xr1 10 kohm, xr2 2.7 kohm), so the clock gates rest at 1.01 V at tt instead of 1.27 V. The divider bench still divides correctly from 3.2 to 5 GHz at tt, ss and ff (`signoff sim signoff/aubclk.toml divider --corner C --out build/sim/tank-div-C`), and div_ma reads 1.303, 1.063 and 1.578 mA at tt, ss and ff.

Runs `signoff sim signoff/aubclk.toml osc --corner C --out build/sim/tank-c5-C` (schematic) against `--out build/sim/tank-base-C` (commit 101fdd4), in volts:

| Largest pair | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| every fet on the tank nodes (vmax_pair_tank_v) | 2.168 | 1.828 | 2.019 | 1.746 | 2.276 | 1.923 |
| varactor | 2.168 | 1.689 | 2.019 | 1.602 | 2.276 | 1.718 |
| div_cml clock gate | 2.05 | 1.803 | 1.921 | 1.688 | 2.159 | 1.899 |
| core | 1.816 | 1.81 | 1.697 | 1.69 | 1.93 | 1.923 |
| bank switch | 1.829 | 1.828 | 1.745 | 1.746 | 1.919 | 1.92 |
| outbuf first stage | 1.788 | 1.789 | 1.671 | 1.67 | 1.889 | 1.888 |

The worst pair is now the core or a bank switch at ff, 27 mV under the limit. These were not changed.

## Attempts

The first attempt tied the varactors' bulk to vctrl in an isolated p-well, with vr lowered to 0.34 vdd to make up for the lost body effect (scratch sweep of bands 0, 8 and 15 at tt). Every varactor pair stayed under 1.49 V, but the gate fell below vctrl by up to 0.7 V at the top of the window, which brought the channel towards accumulation and raised the capacitance again. Band 0 then tuned over 119 MHz instead of 209 MHz and gained only 1 MHz from 1.3 to 1.41 V, so the reach above the hold point would have failed.

A smaller coupling capacitor with a wider varactor divides the gate swing down, but with the varactor's least capacitance near a quarter of its largest, the swing at the top of the window falls by only about 0.8 for the same Kvco, which leaves the gate near 2.1 V at ff. It was estimated and not built.

The div_cml capacitive divider (a 0.1 pF mim from each clock gate to vss) brought the clock gates to 1.80 V at tt in a scratch sweep, but it also divides the 0.5 V drive of the divider bench to about 0.3 V at the gates, so the lower vclk was kept instead.

## Cost

The higher least capacitance of the varactor flattens the top of each band. kvco_flatness (pending) reads 1.777, 2.066 and 1.494 at tt, ss and ff against 1.69, 2.505 and 1.372 before. The before figures were taken with unsettled varactor gates (see the note on varactor bias settling), which read the bands swept with rising vctrl flatter than those swept with falling vctrl.
