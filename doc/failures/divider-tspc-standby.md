# div_tspc draws current when its clock stops

With en low the clock of the first div_tspc stops, and so do all the clocks behind it. Each TSPC stage keeps one node dynamic in either clock phase (state while the clock is low, y while it is high), and the operating point of a stopped chain places these nodes between the rails. The output latch and output inverter then conduct, about 19 uA for each stage at tt. The divider bench prints this as div_off_ua: 95 uA at tt, 86 uA at ss and 136 uA at ff, all in the five div_tspc, since div_cml and cml2cmos draw below 1 nA at tt. The outputs fb and fb2 stayed at a rail and did not toggle in those runs. This is not fixed. A weak keeper on the state node and a clocked keeper on y would hold both phases, at some cost in speed at 2.3 GHz.
