# Settling run offset moved with the time step

The first settling runs at tt (band 8, vctrl preset to 0.9 V, oscillator and divider fitted, 160 reference cycles) gave a mean phase error over the last 32 cycles of -26.6 ps with a largest step of 20 ps and -30.5 ps with a largest step of 50 ps, although both runs met the 2 ps drift bound. The 50 ps step leaves the edges of the fitted feedback source (about 50 ps from 10 to 90 %) and the pump pulses with two or three points each, so the charge of each correction pulse is integrated coarsely. The settling run keeps a largest step of 20 ps, which costs about 200 s of CPU for 160 cycles at tt against 126 s at 50 ps.

The truncation-error tolerance turned out to matter more than the largest step. Scratch copies of the centre settling deck at tt (commit cd05ee5, 160 cycles) were run with a largest step of 100 ps. With ngspice's default trtol of 7 the largest error over the last 32 cycles was 13 ps off the 20 ps run, and with trtol = 1 it was 27.9 ps against 27.1 ps for a 20 ps run at the same tolerance, with at most 4 ps between the two runs anywhere in the transient. That run took 137 s of CPU against 274 s at 20 ps. The settling run now uses trtol = 1 with a largest step of 100 ps.
