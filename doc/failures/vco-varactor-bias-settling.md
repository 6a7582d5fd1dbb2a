# Varactor bias follows vctrl and settles over hundreds of nanoseconds

The varactor gates (gv1, gv2) rest at vr through xrv1 and xrv2. In the first-cut tank vr was the replica diode xmrv itself, fed with a few microamperes on the vtap divider (about 24 kohm at the tap), and it carried xcr. A step of vctrl couples onto the gates through the varactor capacitance, and vr took about 0.15 of the step and returned through the diode and the divider with a time constant near 100 ns. The start-up swing pulled vr down by 35 to 40 mV in the same way, and vtap and the bank supply vmid (70 kohm, about 3 pF of open bank plates) moved with it.

In `signoff sim signoff/aubclk.toml osc --corner C` (schematic) vr sat 33 to 121 mV off its operating point, and 109 to 111 of the 112 measuring windows were more than 10 mV off at tt, ss and ff, so the osc bench withheld every frequency figure. Three scratch transients of band 8 at tt that held vctrl for 500 ns showed that the settled band reaches 1.79 steps below its hold point and 1.64 above it, against 1.60 and 1.60 from the sweep.

## Fix

vr is now driven by a pmos source follower (xmf, with the pull-up xmpf), and the replica sets only its level. The replica diode xmrv and xcr moved to a new node vref, and the level shift xmpl, a copy of the follower at 1/64 of its current, lowers vref by the follower's vsg into vsh, which is held by xcs1 and xcs2 against the follower's gate-source coupling. A second pmos follower (xmmf, with xmpm) drives vmid from the divider node vmtap through the replica xmml. The pull-ups take their gate from xmpd, a low-vdsat diode, because they have only 0.2 to 0.4 V across them at vr. The bench's start was lengthened from 15 to 50 ns, because the core gate bias gp2 recovers from the start-up swing with a time constant near 20 ns at ss and sat 12.5 mV off in the first window of band 0 in a scratch run of bands 0 and 1 that started at 35 ns.

| Node, time constant (estimate, tt) | First cut | Follower |
|---|---|---|
| vr | near 100 ns | about 0.5 ns (2 pF of gates on 4.1 mS) |
| vmid | near 200 ns | about 10 ns (3 pF on 0.27 mS) |

Shorter gate resistors (0.69 by 0.5 um, runs build/sim/tank-rv-C) made the gates themselves settle faster, but lowered the least tank q from 7.39 to 6.60 at tt and stopped band 15 at ss at its hold point (0.186 V peak), so xrv1 and xrv2 kept their first-cut size at that time. The core's bias at rest has since been raised, and the gate resistors now have that size (see below).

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

Not fixed: kvco_flatness, and the nodes vref, vsh, vmtap and vml, which the bench does not check.

## Varactor gates

With vr held by the follower, the varactor gates still returned to vr through xrv1 and xrv2 (2.65 kohm at tt), about 1.1 pF of gate and coupling capacitance, a time constant of 2.9 ns read from the osc bench's own data at tt. Each 0.2 V step of vctrl put about 35 mV on the gates, and the bench read each level 1.5 ns after its step. Reworked from the runs tank-base-C (`signoff sim signoff/aubclk.toml osc --corner C`, commit 101fdd4), the mean of gv1 or gv2 over a window sat up to 25.9, 32.8 and 22.0 mV from vr's mean at tt, ss and ff, and 72 of the 112 windows were more than 10 mV off at every corner. The lag followed the direction of the sweep, so the even bands (vctrl rising) and the odd bands (vctrl falling) read different curves: at tt kvco_ratio was 1.22 to 1.42 in the even bands and 1.53 to 1.69 in the odd ones.

The bench now checks gv1 and gv2 in each window against vr's mean over the same cycles, and the varactors' source and drain (vv, behind the new vctrl filter) against vctrl's mean, each within 10 mV, and it checks the new well node vb against its operating point like the other slow nodes. A window that fails withholds the frequency figures as before. The gate resistors are now 0.69 by 0.5 um (0.76 kohm at tt), and each level settles for 2.0 ns instead of 1.5 ns before it is read.

Two other ways were tried. A sweep that passed over every band at one vctrl level and waited 12 ns after each vctrl step settled the gates within 2.1 mV at tt (run tank-order-tt), but every other pass lowered the band code, and each bank element that opens has to charge its plates to vmid from the 22 uA pull-up of the vmid follower, about 5 ns an element. vmid then sat up to 105 mV low, 84 windows failed and one band's curve did not rise, so the sweep kept its rising band order. Gate resistors of 1.0 kohm left the gates 10.1 mV off at ss with a 2.5 ns settle, which took the bench to 622 s of CPU (run tank-c2-ss), and 10.7 mV off with 2.0 ns (run tank-c3-ss).

| Figure | tt | ss | ff |
|---|---|---|---|
| settle_gate_max_mv | -6.201 | -8.413 | -4.841 |
| settle_vv_max_mv | 4.032 | 6.32 | 3.5 |
| settle_vr_max_mv | -7.289 | -8.476 | -5.718 |
| unsettled_windows | 0 | 0 | 0 |
| cpu_s | 600 | 465.9 | 580.5 |

Runs `signoff sim signoff/aubclk.toml osc --corner C --out build/sim/tank-c5-C` (schematic). The longer levels add 48 ns to the 418 ns deck. The bench took 600, 466 and 581 s of CPU at tt, ss and ff with the machine at a load of 5 to 7 on 8 cores, against 538, 539 and 545 s for the previous revision at a load near 5, so tt sits at the 600 s budget.

The shorter gate resistors load the tank, and the least loaded Q fell from 7.41, 6.91 and 7.71 to 6.70, 6.39 and 6.69 at tt, ss and ff. The core's larger bias at rest keeps the start-up gain above 1 (see the note on start-up at rest).

At ss with res and cap high, 1.71 V and -40 C (a crossing, `signoff sim crossings/aubclk.toml osc --samples 0 -j 1 --corner ss --at temp=-40`, schematic, netlists of commit 551ee36), vr sat more than 10 mV off its operating point in 10 measuring windows, most of them at vctrl 0.455 V. The largest offset was 12.98 mV. The bench therefore withheld its frequency figures there. The withheld values still meet range, overlap and reach (fmin 3.350 and fmax 4.209 GHz, overlap 201.9 %, reach 1.882 below and 1.269 above). Not fixed.
