# Closed-loop run over its CPU budget

The 1.4 us closed-loop run of the loop bench took 1692 s of CPU at tt, 1853 s at ss and 2081 s at ff (`signoff sim signoff/aubclk.toml loop --corner tt`, `ss` and `ff`, every block as transistors, about 282 thousand time steps of at most 5 ps). The whole bench took 1859 s, 2050 s and 2391 s. This is over the 20 minutes at which the two-run scheme is meant to take over, and ff comes within 5 minutes of the 45 minutes given to the bench. Two changes were tried. KLU ran a 40 ns pre-run deck in 64 s, against about 33 s for the default solver on a like deck, so the default solver is kept. Three plls in one deck cost five times as much a step as three decks of one pll, so the free-running sweeps now run one pll a deck. A 1.0 us run would take about 20 minutes, but at 1.0 us the static phase offset was still moving by 3.5 ps every 0.2 us at tt, so the run was left at 1.4 us. On the extracted tank KLU is the faster solver on the same deck, and the benches now take it (ci-time.md).
