# Band step between the two osc decks

The first osc bench ran bands 0 to 7 and bands 8 to 15 as two decks. In `signoff sim signoff/aubclk.toml osc --corner tt` with the first-cut tank the hold points of bands 7, 8 and 9 were 3.956, 3.899 and 3.860 GHz, so the step across the deck boundary read 57 MHz against about 45 MHz elsewhere. Bands 7 and 8 also had the worst kvco_ratio of the corner (1.38 and 1.37).

The varactor bias (vr) and the tank common mode creep for well over 100 ns after the start. In a 70 ns scratch transient of band 8 at tt, vr rose by 20 mV and the common mode fell by 22 mV between 10 ns and 68 ns, and the frequency moved by 4 MHz. Band 7 was measured after about 180 ns of oscillation and band 8 after about 20 ns, so the two sides of the boundary saw different bias states.

All 16 bands then ran in one deck, and every band followed its neighbour with the same history. The same tt run then gave 3.956, 3.908 and 3.866 GHz for bands 7 to 9 (steps of 48 and 42 MHz). The creep itself is a property of the tank and remains. It still tilts each band's curve by a few MHz in the direction of the serpentine sweep, which is why the kvco_ratio of the odd bands from 9 to 15 reads 1.32 to 1.37 at tt.

The sweep was cut at band 8 again to bring CI's time down (design failure note, CI timed out on a slower machine). With the 50 ns start and the bias filters of the extracted tank, the step from band 7 to band 8 at vdd/2 reads 42.12, 44.54 and 39.63 MHz at tt, ss and ff in two decks against 42.31, 44.46 and 40.28 MHz in one deck, beside steps of 40.05, 40.78 and 39.03 MHz from band 6 to band 7 (osc bench, tuning.csv of `signoff sim signoff/aubclk.toml osc --corner CORNER` on the two-deck sweep, against the `.ci/run` of cdd289d).
