# Hold misses 10 mV at ss, -40 C

At ss with res and cap high, 1.71 V and -40 C the pump bench's hold run left vctrl 11.88 mV above vdd/2 after the 1.05 us start-up wait from vctrl and c1 at vdd, and 8.97 mV below it from 0, against the hold_settling limit of 10 mV (`signoff sim crossings/aubclk.toml pump --samples 0 -j 1 --corner ss --at temp=-40`, schematic, netlists of commits 5f36a13 and 551ee36). Both errors were still falling at the end of the wait, by a factor of 0.72 from vdd and 0.82 from 0 over the last 106 ns. The switched divider and the filter's c1 had not finished settling, so this is not an offset. The sign-off ss corner (125 C) gives 5.8 mV, and tt with res and cap high 4.73 mV. At 283 MHz/V the miss is about 0.07 band step at the search's first count.

Not fixed.
