# Tuning run disturbed by a falling band code

The first loop bench run at tt (`signoff sim signoff/aubclk.toml loop --corner tt`) stopped in its band search. The search deck measured bands 0, 8 and 15 at vdd/2 and then band 0 again to check that nothing had drifted over the run. Band 0 read 4.337 GHz after its 30 ns start but only 4.17 GHz 2 ns after the return from band 15, still 4.243 GHz 13 ns later and climbing. Turning bank switches on (band 0 to 8, band 8 to 15) settled within 4 ns. Turning fifteen switches off at once drags the bank's shared bias node, which recovers through its divider over tens of nanoseconds. The tuning runs now visit bands in rising order only. The check of the start-up creep (R3-8) is made on the first point itself, measured again 10 ns before its window. With the class-C tank the first point still fell by 0.11 MHz/ns at ss and 0.22 MHz/ns at ff after a 60 ns start (time constant near 90 ns), so it now settles for 200 ns. A band search in the logic that steps the code downwards meets the same settling, which bears on its wait after a band change.
