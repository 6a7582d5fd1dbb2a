# vmon low output inverted

The first DC sweep of vmon at tt showed vlow high above 0.35 V and low below it. The pfet pair of the low comparator had vctrl on the side of the output rather than on the side of the mirror diode, which inverts the output for the three inverters behind it. The inputs of that pair were swapped, and the sweep now trips at 0.354 V with vlow high below the threshold.
