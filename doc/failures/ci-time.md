# CI past its 45 minutes

The `.ci/run` of commit a8326e3 on a clean clone took 56 minutes (3371 s) on 8 cores against a bound of 45, and ended in SIGNOFF FAIL on a spec row; its run folder was lost with the machine before the row was read, and the run of the next code commit (below) failed no row that signoff/pending does not hold. The time came from what that revision added: the model bench's six charge curves a corner and its jitter at several lock cases, with the oscillator's own noise simulated at three lock points (near both vmon trips and vdd/2, about 280 s of ngspice CPU each under load), two more window levels in the osc bench, the loop bench's control run, the drift bench at three corners and the divider's sweep out to 1 and 16 GHz. With every core busy a deck takes more CPU than alone: the model bench took 2073 s of ngspice CPU at tt in that run.

Three changes, none to a circuit or a limit:

- The oscillator's own noise, and its bias network's noise and sensitivities, are simulated at one lock point, the one nearest the high trip, where the narrowest loops lie and where the worst jitter case fell at tt, ss and ff; every lock case takes them from there with its own Kvco and loop. For the other cases this is an approximation: their totals in the run of 16a9fe7 were 0.29 to 0.63 ps against the worst case's 0.66 to 1.06 ps.
- The divider sweep runs between 2 and 8 GHz, half and twice the centre, in at most 8 count runs; a side that reaches its bound prints it as a bound.
- The decks take ngspice's KLU solver. Run side by side on the same decks, KLU took 42.8 s against 53.6 s for the default sparse solver on the loop bench's whole-pll pre-run and 78 s against 92 s on a model-bench tuning deck of the extracted tank, with the same time points, edges within 0.02 fs and the tank swing within 16 uV. ngspice 45 refuses a noise analysis with KLU ("Noise simulation is not (yet) supported with 'option KLU'"), so a deck with one keeps the sparse solver (bench/spice.py, with tests). An earlier trial (loop-cpu-time.md) found KLU slower, on a different deck of the schematic tank; the extracted tank's many fingers make the matrix larger.

The `.ci/run` of commit 16a9fe7 on a clean clone then took 30.4 minutes (1823 s; spec 1701 s, faults 57 s) and ended SIGNOFF OPEN, with the model bench at 612 to 687 s of ngspice CPU a corner and the loop bench at 1243 to 1824 s.
