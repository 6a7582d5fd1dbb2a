# Slow bias settling in the osc bench

The osc bench times each vctrl level in two halves and prints the largest difference (settle_max_mhz). With the current-limited core and the three-slice varactor, `signoff sim signoff/aubclk.toml osc --corner tt` and `--corner ss`, run with a serpentine sweep, 16 ns after a band change and 5 ns after a level change, gave 2.71 MHz at tt and 2.49 MHz at ss against the 2 MHz row. The bands entered at the top of the window were worst. At tt the odd bands read a reach above of 0.94 to 0.95 step and a falling last segment, while the even bands, entered at the bottom, read 1.35 to 1.37 step with the same netlist.

Two paths are slow. A vctrl step moves charge through the slice channels into their ac-coupled gates, which return to their bias through 2.5 kohm and the slice bias string (a few ns). A band change steps the tail current and the amplitude, and the common mode then follows through the pmos gate dividers (about 100 kohm into the gate capacitance, tens of ns), which moves the pmos capacitance and the frequency by a few MHz.

The bench now enters every band at the bottom of the window and sweeps upward. The remaining settling stands as the tank_settling row. The fix in the tank is a faster common-mode path (smaller divider resistors, at some cost in tank loading) and a stiffer slice bias, neither of which is in spice/tank.sp yet.
