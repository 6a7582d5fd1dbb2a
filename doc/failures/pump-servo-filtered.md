# Up current servo with a filtered vctrl, not finished

The up and down currents of the pump part by 5.7 % at 0.35 V and -5.3 % at 1.45 V at tt (pump bench, `signoff sim signoff/aubclk.toml pump --corner tt`). A servo of the up source was drawn again after the withdrawn revision (pump-revision-withdrawn.md), with two changes aimed at its limit cycle.

In the withdrawn revision the servo amplifier compared its replica node with vctrl itself and fed the up source's gate node, a 2.3 kohm diode node with about 3.3 pF of gate on it. Every pump pulse moved the amplifier's input, and with about 1.8 pF on the replica node the servo's own crossing was estimated near 95 MHz against a second pole near 21 MHz, so it rang with every pulse. The new candidate senses vctrl through about 100 kohm into 3 pF (a pole near 0.5 MHz, below the loop bandwidth), cuts each amplifier tail to about 11 uA and puts 3 pF on the replica node. It keeps the withdrawn revision's 640 um up source at l = 0.5, lvt up switches and lvt dump buffer.

With the PFD of about 160 ps overlap, a deck of the pump bench at tt outside signoff (the bench's decks with this pump in place of spice/cp.sp) gave:

| Figure, tt | first-cut pump (run folder build/sim/pump-b1-tt) | candidate |
|---|---|---|
| mismatch at 0.35 / 0.9 / 1.45 V, % | 5.74 / -0.40 / -5.34 | 0.28 / -0.28 / 10.12 |
| lock offset at 0.35 / 0.9 / 1.45 V, ps | -4.5 / 12.1 / 57.2 | 15.6 / 0.9 / -16.1 |

The servo holds the middle of the window but overshoots at the top, where the candidate's up current exceeds the down current by 10 %. The cause was not found, and the candidate misses the 10 ps aim at both ends, so it was not put in the loop and spice/cp.sp has no servo. It is not fixed.
