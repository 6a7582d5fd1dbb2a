# Bank too fine for the fast corner

With 4.3 um bank units the band step was 36.6 MHz at tt and 35.4 MHz at ff. The ff corner (cap low, 1.89 V, -40 C) lifts every band by about 4.5%, so the lowest band reached only 3.913 GHz and range_low (at most 3.90 GHz) was missed in `signoff sim signoff/aubclk.toml osc --corner ff`. The tt and ss runs of the same netlist met all three rows.

The bank units were enlarged to 4.8 um and the fixed capacitance was adjusted to keep band 0 near 4.32 GHz at tt. The step is now about 46 MHz at tt and 45 MHz at ff, and the same ff run gives 3.763 GHz for the lowest band.
