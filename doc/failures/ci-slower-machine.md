# CI timed out on a slower machine

A clean-clone CI run of commit cdd289d on an 8-core machine about 2 to 2.7 times slower per process than the one of the README's run ended SIGNOFF FAIL after 79 minutes and 379 minutes of CPU. The osc bench timed out at every corner, the pump bench at two corners and the model bench at ff, so 27 of 44 items had no value. A bench's minutes is a wall-clock time-out, and the benches had declared little more than their CPU on the faster machine. The osc bench ran its sixteen bands in one deck of 664 to 765 s of CPU against 30 minutes. The pump bench runs its decks one after another, and took 623 s of CPU at ff in a clean-clone `.ci/run` of cdd289d on this session's machine, so about 1250 to 1700 s on the slower one. A deck that shares the cores with a dozen others takes 1.2 to 1.6 times its CPU in wall time, which put both past 30 minutes.

Every bench now declares at least three times the CPU of its slowest corner in the CI run that the README quotes, and prints that CPU as cpu_s (its own and its child processes', from getrusage). The osc bench runs its sweep in two decks of eight bands side by side, beside the tank-at-rest run, and its two supply-pushing runs side by side. Each deck has a folder of its own.

The sweep could not be cut further without moving its figures. Each deck starts from rest, and the core gates' shared filter nodes fn and fp (40 kohm into 5 pF and 26 kohm into 7.6 pF, about 200 ns) carry the start-up disturbance into the first bands of a deck. The disturbance grows with the band that the deck starts at. A deck's windows are judged against its own operating point, which on every settle node is the same as the first deck's, because the bank codes do not move the bias nodes at DC (0.0 mV apart at tt for decks starting at bands 0 and 12). Three cuts were run at tt, ss and ff (`signoff sim signoff/aubclk.toml osc --corner CORNER`, extracted tank) and compared with the osc bench of the `.ci/run` of cdd289d.

| Cut | Result |
|---|---|
| Four decks of four bands, each from rest at its first band | At ss the first windows of bands 12, 13 and 15 sat 10.1 to 10.4 mV off on xtank.gp2 against a tolerance of 10 mV, so the frequency figures were withheld. At tt fmin_ghz moved from 3.578 to 3.579 and kvco_mhz_per_v from 171.6 to 171.0. |
| Four decks, each starting at band 0 and stepping to its first band at 50 ns | Worse. Band 12's first window sat 13.7 mV off at tt, and at ss the tuning curve of band 8 did not rise. |
| Two decks of eight bands (kept) | Every settle window is within tolerance at every corner. fmin_ghz, fmax_ghz, overlap_pct, reach_min_below_steps and the amplitude, stress and start-up figures print as before. reach_min_above_steps reads 1.744, 1.585 and 1.978 against 1.743, 1.588 and 1.98, kvco_mhz_per_v 171.4, 164.8 and 184.1 against 171.6, 165.6 and 184.2, and kvco_ratio 5.056, 4.812 and 5.802 against 5.095, 4.879 and 5.844 at tt, ss and ff. |

The figures that still move come from bands 14 and 15, which the second deck reaches about 340 ns after its start against about 680 ns in one deck. The longer history was not a settled one either, since in one deck the first windows of bands 12 to 15 still sat 4 to 8 mV off their operating point at ss. The step from band 7 to band 8 across the cut stays within 0.7 MHz of the one-deck step at every corner (design failure note, band step between the two osc decks). The two decks add about 7 % of simulated time.
