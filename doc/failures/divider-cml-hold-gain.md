# div_cml latches did not hold their state

The first cut of div_cml had 650 ohm loads, a hold pair of w=3 and about 0.46 mA in each tail. It did not divide at tt at 3.5 or 4.6 GHz in a scratch deck: the differential output preset to 0.4 V decayed to zero within one input cycle while the slave was holding. The regenerative gain of the hold pair (gm times the load) was about 1, and the tail dropped into triode on every crest of the common-mode ripple. The loads were raised to 900 ohm (0.5 V swing), the hold pair to w=4 and the reference to 75 uA with the clock bias lifted to about 1.27 V. The divider bench then counts correctly from 3.2 to 5.0 GHz at tt, ss and ff.
