# Class-C core, third attempt withdrawn

A third attempt at the class-C core met most of its oscillator rows at tt but failed at the corners and in the loop, so spice/tank.sp keeps the first cut. The attempt's netlist and osc bench are in commit 06c5600.

Three self-biased arrangements came first, each with the replicas on the core gates as the reference's technique has it. All squegged. With 20 kohm and 1.8 pF gate filters the amplitude rose to 1.7 V, collapsed and restarted with a period near 45 ns. With the replicas directly on the nmos gates the core held 1.34 V only while the pmos pair sat at a class-AB bias in triode at the crests, and weaker pmos bias brought the squegging back with a period near 10 ns. A device biased below threshold at a fixed gate voltage has a large-signal transconductance that grows with amplitude, so the amplitude has no stable point unless a bias loop faster than the envelope holds it, and a gate filter that fast passes the replicas' noise.

The core that was landed for a while limited its current with an nfet tail source (300 um, 0.8 pF on the tail, 1.7 mA at code 8 rising by 1/37 a band), took the nmos gate bias from diode replicas through 10 kohm and 0.45 pF, and set the common mode with the pmos gates on dividers between their replicas and the sensed common mode. The varactor was three nfet_01v8 slices a side, gates biased from a ground-referenced string, source and drain on an internal node reached from vctrl through about 200 ohm.

| Figure (osc bench, schematic) | tt | ss | ff | Bound |
|---|---|---|---|---|
| reach above the hold point, steps | 1.35 | 1.19 | 0.90 | 1.1 |
| kvco_ratio | 1.76 | not valid | not measurable | 1.27 |
| conduction share, % | 44.9 | 50.2 | 42.4 | 45 |
| differential peak, least and most, V | 1.03, 1.12 | 0.85, 1.11 | 1.09, 1.13 | 1.0 to 1.3 |
| saturation margin, V | +0.024 | -0.090 | +0.092 | 0 |
| tank current, mA | 1.85 | 1.94 | 1.77 | |
| window-half settling, MHz | 7.9 | 9.4 | 2.2 | 2 |

The slices' top gate is capped by the 1.95 V stress limit, so the curve flattens above about 1.2 V (Kvco 10 to 20 MHz/V at tt, negative near the high trip at ff). The model fitted to it gave 0.43 to 5.0 MHz of bandwidth and 37 degrees of margin at tt. The slice channels put up to 2.44 pF on vctrl at the low trip, and at ss the oscillating tank drew about 33 uA from vctrl, so the loop bench's tuning run stopped. The buffer bench found the tank dying after its kick at ss, 1.71 V and -40 C, and squegging between 0.42 and 1.28 V in one of its 30 mismatch samples at tt. The bias settled through the 100 kohm common-mode dividers in tens of ns, and the band hold points moved by about 1.4 steps from -40 to 125 C.

What the next attempt needs: a varactor whose gain stays within about 2:1 over 0.35 to 1.45 V without a slice gate above the stress limit, a faster common-mode path, and a tail loop checked over mismatch and at the cold slow crossing.
