# Tank collapse on a bank step

With the current-limited core, a step of eight bank units at once (band 0 to band 8 with 0.1 ns edges on the thermometer code) collapsed the oscillation in a scratch run of the osc bench schedule at tt. The tail node fell from 0.25 V to 0.05 V, the differential peak fell from 1.36 V to 0.34 V within 2 ns, and the core took about 8 ns to recover. The osc bench allowed only 2 ns after a band change, so the first levels of each band were measured on a recovering tank and band 9 read as a falling tuning curve.

The switch gates couple the code edge into the bank nodes, and the charge they move is taken from the tail capacitor. In use the band search waits 8 ref2 cycles (131 ns) after each code change, so the recovery costs nothing. The osc bench now waits 16 ns after each band change and tests the start-up of every band in a run of its own from the bias point.
