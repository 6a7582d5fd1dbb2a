# No start-up in the low bands at ss

After the bank units grew to 4.8 um and the varactor to 84 um, `signoff sim signoff/aubclk.toml osc --corner ss` showed the oscillation dying in band 12 as vctrl rose and never starting in bands 13 to 15. The differential peak fell from 0.85 V to 0.24 V across band 12 and was below 1 mV in band 13. The bench still found edges in the decaying ringing and only stopped on a falling tuning curve.

The coil's parallel resistance falls with the square of frequency (about 390 ohm at 3.5 GHz against 580 ohm at 4.3 GHz), and at 125 C and 1.71 V the core's start-up gm at 0.34 mA per device was no longer enough. The replica mirrors were raised from 0.3 to 0.45 of ibias, which puts 0.5 mA per core device at start-up. The bench now also fails on any level whose differential peak is below 0.2 V, so a dead band can no longer pass on ringing.
