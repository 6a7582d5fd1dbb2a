# Self-biased class-C core squegging

The specification's technique puts the replicas on the core gates, so that the rectified gate swing pulls each gate down until the replica's mean current equals its reference. Scratch transients of band 8 at tt (vctrl at vdd/2, the osc bench loads, a core of 160 um nmos and 320 um pmos) tried three arrangements of it.

With the nmos replicas behind 20 kohm and 1.8 pF filters the amplitude rose to 1.7 V, collapsed at 30 ns while the gates were still falling, and restarted with a period near 45 ns. A 4 kohm tie of each tank node to vdd/2 did not change it. With the replicas directly on the nmos gates (about 1 ns) the core settled at 1.34 V and 2.3 mA, but only while the pmos pair sat at a fixed class-AB bias. The common mode then rose to 1.0 V and held the pmos pair in triode at the crests (saturation margin -0.18 V), and a weaker pmos bias brought the squegging back with a period near 10 ns. With both pairs self-biased it squegged at every current tried (1.4 to 2.2 mA, replica ratios 25 and 50).

A device biased below threshold at a fixed gate voltage gives a large-signal transconductance that grows with the amplitude, so a class-C core on held gate biases is a hard oscillator whose amplitude has no stable point of its own. Only a bias loop faster than the tank envelope can hold it, and a gate filter that fast passes the replicas' noise and the carrier. Triode at the crests was what had kept the first-cut core stable.

The core now limits its current with an nfet tail source and a tail capacitor under the nmos pair. The tail node follows the rectified gate swing within a cycle, and the fundamental of a fixed current falls as 1/A, so the amplitude is stable at any gate bias and no slow loop is left that could squeg. The nmos gates take a fixed voltage from their diode replicas through 10 kohm and 0.45 pF, and the pmos gates take a divider between their replicas and the sensed common mode. In `signoff sim signoff/aubclk.toml osc --corner tt` the tank draws 1.87 mA averaged over the bands' hold points, and no core device carries a tenth of its peak current for more than 44.3% of the period.

One scratch result was wrong at first for a reason worth noting: a resistor left in a deck as an open (res_high_po 100 mm long) put about 3.5 pF of substrate capacitance on the pmos gates and cut their swing to a third. Long res_high_po bias resistors are not free capacitance-wise, so the common-mode divider resistors (165 and 282 um) are counted in the gate coupling ratio.
