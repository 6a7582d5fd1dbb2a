# Bands 14 and 15 do not start from rest at ss

The osc bench takes the small-signal admittance across the tank at its operating point with the oscillator enabled and at rest (vctrl at the hold point, every band), and splits off the share of the core's gm and gds. The core's negative conductance over the loss of everything else is the start-up loop gain. In `signoff sim signoff/aubclk.toml osc --corner ss` it falls from 1.35 in band 0 to 1.006 in band 13, 0.989 in band 14 and 0.972 in band 15. At tt the least is 1.18 (band 15).

A scratch transient of band 15 at ss (1.71 V, 125 C, vctrl 0.855 V, every load of the osc bench, signoff's ngspice settings) started from a 1 mV differential kick. The swing decayed from 8.8 mV to 0.28 mV over 60 ns, so the band does not start from rest. The sweep of the osc bench never shows this, because the tank is kicked by 0.2 V in band 0 and keeps oscillating as the code rises, and the larger swing raises the core's average transconductance.

The loss grows towards the low bands because the coil's parallel resistance falls with frequency and the bank switches add series resistance, while the core bias at rest (0.45 of ibias into each replica) is the same in every band.

The bring-up enables the oscillator before the band search, so a band code of 14 or 15 at enable, or a supply dip that stops the tank in those bands, would leave a dead oscillator at ss.

## Fix

The replica mirrors xmps1, xmps2, xmns1 and xmns2 now take 0.65 of ibias instead of 0.45 (14 instead of 10 uA at code 8), so the core's bias at rest rises by the same ratio. The bias stays one dac code, written once. A study of the mirrors alone with the oscillator at rest (the osc bench's small-signal deck on a scratch netlist) gave a least start-up gain at ss of 1.11 at 0.55 of ibias and 1.24 at 0.65. The gate resistors of the varactors were shortened in the same revision (see the note on varactor bias settling), which costs 8 to 14 % of the tank's loaded Q, so 0.65 was kept.

Runs `signoff sim signoff/aubclk.toml osc --corner C --out build/sim/tank-c5-C` (schematic, the whole revision) against `--out build/sim/tank-base-C` (commit 101fdd4):

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| startup_gain_min | 1.178 | 1.323 | 0.9732 | 1.15 | 1.751 | 1.794 |
| tank_q_min | 7.409 | 6.703 | 6.914 | 6.394 | 7.707 | 6.692 |
| tank_ma (hold point, mean over bands) | 3.43 | 3.994 | 3.116 | 3.788 | 3.7 | 4.267 |
| amplitude_max_vpk_diff | 1.684 | 1.681 | 1.515 | 1.525 | 1.803 | 1.798 |
| vmax_pair_v (core) | 1.82 | 1.808 | 1.699 | 1.691 | 1.935 | 1.921 |

The tank current rises by 0.56, 0.67 and 0.57 mA at tt, ss and ff, of which about 0.15 mA is the new follower that holds the varactor well (vb) and the rest is the core, which conducts harder at the same rail-limited swing. Every band now starts from rest at every corner by the small-signal gain, and the lowest is band 15 at ss.
