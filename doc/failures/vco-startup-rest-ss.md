# Bands 14 and 15 do not start from rest at ss

The osc bench takes the small-signal admittance across the tank at its operating point with the oscillator enabled and at rest (vctrl at the hold point, every band), and splits off the share of the core's gm and gds. The core's negative conductance over the loss of everything else is the start-up loop gain. In `signoff sim signoff/aubclk.toml osc --corner ss` it falls from 1.35 in band 0 to 1.006 in band 13, 0.989 in band 14 and 0.972 in band 15. At tt the least is 1.18 (band 15).

A scratch transient of band 15 at ss (1.71 V, 125 C, vctrl 0.855 V, every load of the osc bench, signoff's ngspice settings) started from a 1 mV differential kick. The swing decayed from 8.8 mV to 0.28 mV over 60 ns, so the band does not start from rest. The sweep of the osc bench never shows this, because the tank is kicked by 0.2 V in band 0 and keeps oscillating as the code rises, and the larger swing raises the core's average transconductance.

The loss grows towards the low bands because the coil's parallel resistance falls with frequency and the bank switches add series resistance, while the core bias at rest (0.45 of ibias into each replica) is the same in every band.

Not fixed. The bring-up enables the oscillator before the band search, so a band code of 14 or 15 at enable, or a supply dip that stops the tank in those bands, would leave a dead oscillator at ss. A larger replica current at rest, or a start-up boost while the oscillator is enabled, would restore the margin.
