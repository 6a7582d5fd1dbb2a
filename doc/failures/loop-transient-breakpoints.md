# Whole-pll transient stopped at the reference source's breakpoints

## Symptom
Once the tank carried its well follower and the vctrl filter, the loop bench's ten-cycle transistor runs of the whole pll (trap, 5 ps steps) stopped with "timestep too small" in three CI runs on the tank and pump revision: the ff lagging run of the first, runs at every corner of the second, and the tt and ff runs of the third (with trap damped by xmu = 0.45). ngspice named a different node each time (the branch of the t14 source, the body and source of the pump's down source, the pump's run_s node and the drain of xmrp1). The step had fallen to 6.25e-24 s.

## Cause
Every one of these stops came at a time equal to a corner of the reference source's pwl: the start of a 100 ps falling edge of the reference. That holds for all nine stopped runs in the three CI runs and for the two scratch reruns that stopped, checked against each deck's pwl list. ngspice sets a breakpoint at every pwl corner and restarts integration there at first order with a cut step. After one of these restarts the Newton iteration of the whole pll did not converge at any step. Which corner did it depends on the run's exact trajectory, so the node and time changed from run to run. The netlists before the revision ran through the same breakpoints without stopping. Why the revised tank and pump made the restarts fail was not found.

## What was tried, on the tt leading deck that stopped at 31.8 ns (netlists of the tank and pump revision)
| change | result |
|---|---|
| trap, xmu = 0.45 (the committed workaround) | stopped at 31.76 ns, the start of a reference fall |
| the same with itl4 = 100 | stopped at the same time: more iterations do not help |
| pure trap, itl4 = 100 | stopped at 55.68 ns, the start of a later fall |
| pure trap, rshunt = 1e12 | ran to the end |
| gear, 5 ps | ran to the end, but see below |
| pure trap, the same pwl in a behavioural source (no breakpoints) | ran to the end |

Damping and gear change the oscillator, so neither was taken. An oscillator-only deck at tt (band 4, vctrl 0.8 V, 40 ns, frequency over the last 15 ns) gave 4.0085 GHz with trap at 2.5 ps and with gear at 1.25 ps. Against that:
- trap at 5 ps: 3.8 MHz low, amplitude unchanged;
- gear at 5 ps: 18.6 MHz low (-0.47 %), which moved the feedback edges of the loop deck by 15 to 110 ps against trap;
- trap with xmu = 0.45: amplitude 2.8 % lower, which moved the feedback edges by up to 14 ps.

## Fix
The ten-cycle runs drive the reference buffer from a behavioural source, bsource ref_source 0 v=pwl(time, ...), with the same corners as before. A behavioural source sets no breakpoints, and trap steps through the edges under its own error control. In the tt deck that also ran with the pwl source and rshunt = 1e12, the feedback edges of the two runs agreed within 0.2 ps and vctrl ended at the same 0.8250 V. Scratch reruns of the five decks that had stopped (tt leading and lagging, ss leading, ff leading and lagging) ran to the end with pure trap. The settling runs, the pre-run and the whole-loop make target still use pulse sources and have not stopped.
