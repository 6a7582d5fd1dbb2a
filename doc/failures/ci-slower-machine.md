# CI timed out on a slower machine

A clean-clone CI run of commit cdd289d on an 8-core machine about 2 to 2.7 times slower per process than the one of the README's run ended SIGNOFF FAIL after 79 minutes and 379 minutes of CPU. The osc bench timed out at every corner, the pump bench at two corners and the model bench at ff, so 27 of 44 items had no value. The benches declared their minutes close to their CPU on the faster machine. The osc bench ran its sixteen bands in one deck of 664 to 765 s of CPU against 30 minutes, and the pump bench, whose decks run one after another, took up to 623 s against 30 minutes in the run of cdd289d on this machine. A bench's minutes is a wall-clock time-out, and a deck that shares the cores with a dozen others takes 1.2 to 1.6 times its CPU in wall time.

Every bench now declares at least three times the CPU of its slowest corner in the CI run that the README quotes, and prints that CPU as cpu_s (its own and its ngspice runs', from getrusage). The osc bench runs its sweep in two decks of eight bands side by side, beside the tank-at-rest run, and its two supply-pushing runs side by side, each deck in a folder of its own.

The sweep could not be cut further without moving its figures. Each deck starts from rest, and the core-gate filter nodes (40 kohm into 5 pF and 26 kohm into 7.6 pF, about 200 ns) carry the start-up disturbance into the first bands of a deck. The offset grows with the band that the deck starts at. Three cuts were run at tt, ss and ff (`signoff sim signoff/aubclk.toml osc --corner CORNER`, extracted tank) against the osc bench of the run of cdd289d:

| Cut | Result |
|---|---|
| four decks of four bands, each from rest at its first band | at ss the first windows of bands 12, 13 and 15 sat 10.1 to 10.4 mV off on xtank.gp2 against a tolerance of 10 mV, so the frequency figures were withheld; at tt fmin_ghz moved from 3.578 to 3.579 and kvco_mhz_per_v from 171.6 to 171.0 |
| four decks, each starting at band 0 and stepping to its first band at 50 ns | worse: band 12's first window sat 13.7 mV off at tt, and at ss band 8's tuning curve did not rise |
| two decks of eight bands (kept) | every settle window within tolerance at every corner; fmin_ghz, fmax_ghz, overlap_pct, reach_min_below_steps, the amplitude, stress and start-up figures as printed before; reach_min_above_steps 1.744, 1.585 and 1.978 against 1.743, 1.588 and 1.98, kvco_mhz_per_v 171.4, 164.8 and 184.1 against 171.6, 165.6 and 184.2, and kvco_ratio 5.056, 4.812 and 5.802 against 5.095, 4.879 and 5.844 at tt, ss and ff |

The figures that still move come from bands 14 and 15, which the second deck reaches about 340 ns after its start against about 680 ns in one deck. The longer history was not a settled one either: in one deck the first windows of bands 12 to 15 still sat 4 to 8 mV off their operating point at ss. The two decks add about 7 % of simulated time.
