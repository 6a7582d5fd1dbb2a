# Class-C tank dies at ss cold and squegs in a mismatch sample

With the current-limited class-C core, the buffer bench (band 8, DAC code 8, vctrl at vdd/2) found two tank failures that the osc bench at tt, ss and ff does not show.

At ss, 1.71 V and -40 C with res and cap high (`signoff sim crossings/aubclk.toml buffer --corner ss --at temp=-40`), the differential peak decays from 1.64 V after the kick to 0.05 V at 16 ns, with the common mode falling from 0.87 to 0.71 V, and grows again only slowly (0.063 V at 20 ns). Both buffer outputs stay low, and duty_pct prints 0 for each.

At tt, mismatch sample 6 of the buffer bench's 30 (seed as signoff sets it), the amplitude squegs. A 40 ns copy of that deck gives a peak of 1.28, 0.90, 0.51, 0.42, 0.78, 1.08, 0.78, 0.51, 0.56 and 0.95 V every 4 ns, while the nominal deck settles at 1.07 V after about 14 ns. The buffer's duty cycle follows the amplitude, from 38 to 51 %, so that sample read 44.73 % between 6 and 12 ns. The bench now measures from 16 to 22 ns, after the tank has settled at tt, ss and ff.

Neither is fixed. The tank is being redesigned.
