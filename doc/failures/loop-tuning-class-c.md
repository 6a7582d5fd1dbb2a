# Tuning run with the class-C tank

With the current-limited class-C tank the loop bench stops in its tuning run at ss and ff (`signoff sim signoff/aubclk.toml loop --corner ss` and `--corner ff`). At ss, band 1 held vctrl at 0.5533 V while its source sat at 0.5865 V behind 1 kohm, so the oscillating tank draws about 33 uA from vctrl, beyond the 20 mV that the run allows between vctrl and its source. At ff, band 11 at 0.622 V still moved by 2.6 MHz within its 3 ns window, 10 ns after the band and level changed. With the earlier tank the same run passed at tt with vctrl within 5 mV of its source. The current drawn from vctrl would appear in the loop as a static pump current and so as a phase offset, and the slower settling bears on the band search's wait. It is not fixed, and no loop figure exists at ss or ff.
