# Pump up and down currents apart by 19%

The first pump drew 413 uA up and 499 uA down at vctrl = 0.9 V in a DC operating point at tt (scratch deck, switches held static, trim code 8). The down diode and its sink had different finger widths (3 um against 4 um), and every mirror ran at l = 0.5, where the difference between the diode and output drain voltages moved each copy by a few percent in the same direction for the up path.

The mirrors now share one finger width per type, run at l = 1, and the leg that feeds the up diode is 2.5% wider to make up for its lower drain voltage and that of the up source. The pump bench reports -0.40% at tt, 1.63% at ss and -1.35% at ff, the largest over the 16 trim codes at vctrl = vdd/2.
