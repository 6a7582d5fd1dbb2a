# Well junction diode and the CI time

## Symptom
The `.ci/run` of the tank and pump revision took 3119 s, over the 45 minutes that CI may take. The loop bench alone took 32 minutes at tt, against 21.5 minutes in the CI run of the first isolated-well tank, and the osc and pump benches at ff ran past their 20-minute time-outs. The loop bench's tank tuning runs had doubled their CPU between the two.

## Cause
The one change to the tank between those CI runs was the instance line of the varactors' p-well junction to the deep n-well, which became the kit's pw2dn diode subcircuit with its area (300 um2) and perimeter (70 um). Run both ways on the same deck at tt (scratch, same load):

| Deck | with the diode | without |
|---|---|---|
| loop bench tank tuning run (fit_0, 180 ns) | 268 s CPU | 197 s CPU |
| loop bench ten-cycle run of the whole pll, leading | 780 s CPU | 519 s CPU |

The diode took about a third of the CPU of every transient that holds the tank, with nearly the same number of time points (42600 against 41450 in the tuning run), so each step needed more work. Its electrical effect was below what the benches resolve. The tuning run's frequencies agreed within 0.1 MHz at every level from 0.40 to 1.38 V, and the ten-cycle run's feedback edges within 0.7 ps.

## Fix
The junction never conducts: vb sits at 0.36 to 0.50 V and the deep n-well at vdd, a reverse bias of 1.2 to 1.4 V. spice/tank.sp keeps only its capacitance, as a fixed 96 fF from vb to vdd, the kit diode's capacitance at tt by .ac at 1 GHz (117 fF at ss and 72 fF at ff). This was an estimate of the same kind as the wire loads. The drawn tank's schematic cannot hold it, because LVS refuses an ideal element, and Magic extracts no device for the junction of a p-well to its deep n-well, so the drawn tank leaves it out: 96 fF on vb, which also carries xcb's 0.8 pF to vss and its follower.

The model bench now also runs its two measured bands side by side, so that it frees its slot sooner and the loop bench starts earlier.
