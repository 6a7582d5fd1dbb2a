# Correction sign confounded by the start state

The first ten-cycle transistor runs at tt (`make lock`, reference 50 ps leading and lagging the lock offset of the settling run) gave correction_sign = 0. The leading run started at +48.1 ps and drew +201 fC from the pump, the right sign. The lagging run started at -51.9 ps and drew +6.3 fC, the wrong sign, although its error moved steadily from -51.9 to +25.3 ps. Both runs drifted towards about +20 ps whatever their start, so the whole pll did not sit at the settling run's offset. That offset came from a settling run in a limit cycle (see loop-settling-limit-cycle.md), and the reference period was taken from a pre-run with the pump off, in which the first feedback edge latches dn and the disabled pump shares charge with vctrl. Whatever the two runs had in common was then taken out, by judging each run's first error and pump charge against the mean of the two runs, so that only the response to the preset error of either sign was tested. From the printed figures of that tt run this gives +50.0 ps against +97.5 fC and -50.0 ps against -97.5 fC, both opposing. The bench then gave correction_sign = 1 at tt with the revised PFD (+104.5 fC against -104.5 fC) and at ss with the first-cut PFD and pump (+79.6 fC against -79.6 fC), from `signoff sim signoff/aubclk.toml loop --corner C`.

That judgement reduced the row to one differential test and left the wrong-sign charge unexplained. It was replaced by a control run with no preset error, whose own lock offset each preset run's error is judged against. The cause was a frequency error of the reference period (loop-ten-cycle-frequency-error.md).
