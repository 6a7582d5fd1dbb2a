# outbuf: slow self-bias after the oscillator kick

With a 92 kohm feedback resistor (w=0.35, l=100) the two outputs read 48.87% and 50.06% at tt and 47.63% and 50.16% at ss in the buffer bench (`signoff sim signoff/aubclk.toml buffer --corner tt`, then `--corner ss`). The bench starts the tank from an initial condition of vdd/2 ± 0.1 V, and the tank common mode then settles about 50 mV lower, so the two coupling capacitors start with opposite offsets. The gate bias recovered with a time constant of a few nanoseconds and had not settled when the measurement began at 4 ns. Duty cycles taken over 2 ns windows showed the two sides converging later in the run.

The resistor was cut to 28 kohm (l=30), which does not move the settled duty cycle by more than 0.2 point from a 0.7 V sine at any corner, and the measurement now starts at 6 ns. Both outputs then agree within 0.1 point at tt, ss and ff.
