# Varactor bias follows vctrl and settles over hundreds of nanoseconds

The varactor gates (gv1, gv2) rest at vr through xrv1 and xrv2. In the first-cut tank vr was the replica diode xmrv itself, fed with a few microamperes on the vtap divider (about 24 kohm at the tap), and it carried xcr. A step of vctrl couples onto the gates through the varactor capacitance, and vr took about 0.15 of the step and returned through the diode and the divider with a time constant near 100 ns. The start-up swing pulled vr down by 35 to 40 mV in the same way, and vtap and the bank supply vmid (70 kohm, about 3 pF of open bank plates) moved with it.

In `signoff sim signoff/aubclk.toml osc --corner C` (schematic) vr sat 33 to 121 mV off its operating point, and 109 to 111 of the 112 measuring windows were more than 10 mV off at tt, ss and ff, so the osc bench withheld every frequency figure. Three scratch transients of band 8 at tt that held vctrl for 500 ns showed that the settled band reaches 1.79 steps below its hold point and 1.64 above it, against 1.60 and 1.60 from the sweep.

## Fix

vr is now driven by a pmos source follower (xmf, with the pull-up xmpf), and the replica sets only its level. The replica diode xmrv and xcr moved to a new node vref, and the level shift xmpl, a copy of the follower at 1/64 of its current, lowers vref by the follower's vsg into vsh, which is held by xcs1 and xcs2 against the follower's gate-source coupling. A second pmos follower (xmmf, with xmpm) drives vmid from the divider node vmtap through the replica xmml. The pull-ups take their gate from xmpd, a low-vdsat diode, because they have only 0.2 to 0.4 V across them at vr. The bench's start was lengthened from 15 to 50 ns, because the core gate bias gp2 recovers from the start-up swing with a time constant near 20 ns at ss and sat 12.5 mV off in the first window of band 0 in a scratch run of bands 0 and 1 that started at 35 ns.

| Node, time constant (estimate, tt) | First cut | Follower |
|---|---|---|
| vr | near 100 ns | about 0.5 ns (2 pF of gates on 4.1 mS) |
| vmid | near 200 ns | about 10 ns (3 pF on 0.27 mS) |

Shorter gate resistors (0.69 by 0.5 um, runs build/sim/tank-rv-C) made the gates themselves settle faster, but lowered the least tank q from 7.39 to 6.60 at tt and stopped band 15 at ss at its hold point (0.186 V peak), so xrv1 and xrv2 keep their first-cut size. The gates therefore still settle to vr with about 2 ns (xrv times the gate capacitance), which the bench does not check.

## Results

Runs `signoff sim signoff/aubclk.toml osc --corner C --out build/sim/tank-fix-C` (schematic).

| Figure | tt | ss | ff |
|---|---|---|---|
| unsettled_windows | 0 | 0 | 0 |
| settle_vr_max_mv | -8.10 | -8.73 | -7.07 |
| fmin_ghz | 3.561 | 3.38 | 3.76 |
| fmax_ghz | 4.429 | 4.238 | 4.64 |
| overlap_pct | 204.7 | 167.5 | 246.7 |
| reach_min_below_steps | 1.773 | 1.507 | 2.027 |
| reach_min_above_steps | 1.471 | 1.293 | 1.686 |
| kvco_mhz_per_v | 147.3 | 147.8 | 158.5 |
| kvco_ratio | 1.69 | 2.505 | 1.372 |
| amplitude_max_vpk_diff | 1.684 | 1.515 | 1.803 |
| sat_margin_v | -0.2397 | -0.2549 | -0.1814 |
| vmax_pair_v | 1.82 | 1.699 | 1.935 |
| startup_gain_min | 1.178 | 0.9732 | 1.751 |
| tank_ma | 3.43 | 3.116 | 3.7 |
| cpu_s | 667.3 | 607.5 | 723.6 |

Every window settles, and every tuning row is printed and met at every corner except kvco_flatness, which was already missed. The settled curves are less flat than the first cut's unsettled ones (1.37, 2.06 and 1.19). An earlier run with xmpl at 22 uA (build/sim/tank-final-C) lost about 0.5 uA between xmps5 and xmpl, so xmrv starved and vr sat about 100 mV low at tt and 150 mV low at ss. That moved the top of each band onto the flat part of the c-v curve (reach above 0.937 steps and kvco_ratio 9.54 at ss), so xmpl now runs at 5.5 uA.

The bench's CPU went over its 600 s budget at every corner. The 35 ns longer start adds about 9 %. The machine carried a load of 8 to 10 on 8 cores during these runs, and the first-cut tank took 421.9, 367.9 and 480.5 s at lower load.

The followers add about 300 uA to the tank supply at code 8. tank_ma at the hold point rose from 3.17, 2.83 and 3.46 mA to 3.43, 3.12 and 3.70 mA at tt, ss and ff. At tt (plain ngspice operating point, 22 uA version) xmf took 274 uA, xmmf 17.5 uA, xmpd 4.8 uA and xmml 1.6 uA.

Not fixed: the CPU budget, the gate resistors' own 2 ns, kvco_flatness, and the new nodes vref, vsh, vmtap and vml, which the bench does not check.

With vr held by the follower, the varactor gates still return to vr through xrv1 and xrv2, about 10 kohm against about 1 pF of gate and coupling capacitance, a time constant near 10 ns (estimate). The loop bench's tuning fit, which reads each level 6 ns after a vctrl step, then found the frequency still moving by 5.5e-4 within its 3 ns window at tt and ss (`signoff sim bench/full_loop.toml settling --corner tt`), so its levels now settle for 16 ns. The osc bench does not check gv1 and gv2 and reads a level 1.5 ns after its step, so its tuning figures are taken before the gates have settled. Not fixed.
