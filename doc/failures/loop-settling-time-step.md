# Settling run offset moved with the time step

The first settling runs at tt (band 8, vctrl preset to 0.9 V, oscillator and divider fitted, 160 reference cycles) gave a mean phase error over the last 32 cycles of -26.6 ps with a largest step of 20 ps and -30.5 ps with a largest step of 50 ps, although both runs met the 2 ps drift bound. The 50 ps step leaves the edges of the fitted feedback source (about 50 ps from 10 to 90 %) and the pump pulses with two or three points each, so the charge of each correction pulse is integrated coarsely. The settling run keeps a largest step of 20 ps, which costs about 200 s of CPU for 160 cycles at tt against 126 s at 50 ps.
