# Core gate wiring in the first drawn tank

## Symptom
The first extraction of the drawn tank that passed DRC and LVS did not oscillate at ss. The bench tank_osc (band 0, vctrl at vdd - 0.35 V, ss) saw the kick of its initial condition die away to 0.27 mV peak within 50 ns, where the schematic ran at 4.181 GHz.

## Cause
The four 20 kohm gate resistors (xrgn1, xrgn2, xrgp1, xrgp2) sat with the other resistors in the bias network, about 200 um below the core. Each core gate node then ran from its pad down through the outn bus band to a channel track, along it to a riser and down to the resistor band, and Magic put 118 to 137 fF of wiring on gn1, gn2, gp1 and gp2. Against the 8 and 11 um coupling capacitors and the core's gate capacitance, that cut the coupling ratio by about a quarter, and the start-up gain at ss, 1.15 on the schematic, fell below one.

## Fix
The gate resistors are drawn beside each core pair, as straight 20 um strips next to the gate lines, so only the filter nodes fn and fp (5 and 7.6 pF of their own) run to the bias network. The gate nodes now carry 18 fF (gn1, gn2) and 30 fF (gp1, gp2) of wiring, and tank_osc at ss runs at 3.903 GHz with 1.49 V differential peak on the same netlists otherwise (scratch run of the layout before the fixed capacitors were cut).
