# Gates on the tank nodes above 1.95 V

The osc bench takes the largest voltage across any terminal pair of every fet with a terminal on a node that swings with the tank (core, varactors, bank switches, div_cml clock gates and the outbuf first stage) in every band at both vmon window edges. The varactor gates and the open bank plates are referred to their bias node's operating point, because the sweep leaves vr and vmid off it (see the varactor bias settling note).

| Device, largest pair | tt | ss | ff |
|---|---|---|---|
| varactor, gate to bulk | 2.173 | 2.03 | 2.281 |
| div_cml clock gate, gate to bulk | 2.046 | 1.918 | 2.154 |
| core | 1.817 | 1.696 | 1.932 |
| bank switch | 1.829 | 1.745 | 1.92 |
| outbuf first stage | 1.788 | 1.67 | 1.89 |

Figures in volts from `signoff sim signoff/aubclk.toml osc --corner C` (schematic), worst in band 0 at the high vmon edge. The varactor gate rests at vr, about 1.47 V at tt, and swings about 0.7 V above it. The div_cml inputs rest at its vclk bias of 1.27 V and take the full tank swing through their coupling capacitors.

Not fixed. A lower vr (the varactor replica source at 0.41 vdd lifts it) or a smaller coupling ratio onto the varactor gate would bring the varactor under 1.95 V, and a lower vclk or a capacitive divider at the div_cml inputs would do the same for the clock gates.
