# Two-run loop bench over its CPU target

The two-run loop bench took 2519 s of CPU at tt (`make lock` in a clean clone, which runs `signoff sim signoff/aubclk.toml loop --corner tt`) against a target of 15 minutes a corner. The block runs took 529 s, mostly the two tuning runs of the vco parent with its loads (a band search at vdd/2 and five bands at four vctrl levels) and the two-frequency divider delay run. The three settling runs took 911 s, about 300 s each for 160 reference cycles with a largest step of 20 ps (see loop-settling-time-step.md). The transistor part took 1078 s for a 44 ns pre-run and two runs of 36 ns plus ten reference cycles of the whole pll, against 559 s for the same decks with the pfd and pump before their revision. Nothing has been cut yet. The settling runs can share one deck only if their ngspice time steps stay as short, so the cheaper changes are fewer tuning points and a shorter pre-run.
