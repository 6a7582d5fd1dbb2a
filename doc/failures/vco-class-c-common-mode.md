# Class-C core without a defined common mode

Two routes to a current-limited core were tried in scratch transients of band 0 at tt (vctrl at vdd/2, the osc bench loads).

A pmos tail source mirrored 75 times from ibias, with 1.8 pF on the tail node, was placed under the first-cut core with both pairs still biased from fixed diode replicas. It never reached its current. The nmos pair at its fixed gate bias set the current on its own, the tail sat in triode at 1.6 V, and the common mode fell from 0.69 V to 0.35 V within 30 ns while the amplitude decayed from 1.27 V to 0.50 V. Raising the pmos replica current only slowed the fall.

A core scaled to a third of the first-cut width, with the same fixed-bias replicas, ran at 0.9 to 1.3 V differential and 1.7 to 1.9 mA, but the common mode again drifted down (0.77 V to 0.55 V in 24 ns) until the nmos pair was in triode at the crests. A 10 kohm resistor from each node to a vdd/2 divider did not stop the drift. With the nmos gate bias mixed with a common-mode sense, the small core no longer started.

With both pairs ac-coupled and biased at fixed voltages, nothing ties the common mode, so it settles where one pair leaves saturation. A scheme that works in scratch puts a replica directly on each nmos gate, so the rectified gate swing sets the core mean current, and biases the pmos gates from a divider between the sensed common mode and vdd. At tt it gave 1.84 mA, a least saturation margin of +0.155 V and 0.81 to 1.08 V differential over the bands. It is not in spice/tank.sp yet because of the varactor problem in vco-class-c-varactor.md.
