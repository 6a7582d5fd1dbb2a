# Lock offset at the top of the vmon window

With the PFD of about 160 ps overlap, the loop's settling runs lock with the reference 25 to 37 ps ahead at the lock point 50 mV inside the high vmon trip (32.0, 36.6 and 24.6 ps at tt, ss and ff), against 7 to 27 ps at the centre and low points (`signoff sim bench/full_loop.toml settling --corner tt`, and ss, ff, run folders build/sim/pump-s23-tt, -ss and -ff). The pump bench gives the same picture with vctrl held at vdd - 0.35 V: offsets of 34.0, 24.1 and 37.3 ps at tt, ss and ff, with in-phase charges of -21.2, -12.9 and -27.8 fC a period (`signoff sim signoff/aubclk.toml pump`, run folders build/sim/pump-final-tt, -ss and -ff). With the first-cut pump the high points gave 46.3, 44.1 and 46.6 ps.

The up and down mismatch explains little of it (-5.3 % at 1.45 V at tt, about 9 ps over a 163 ps overlap). The larger part comes from the dump buffer, which does not follow vctrl at the ends of the window. In a deck of the first-cut pump and this PFD with vctrl held at 1.45 V at tt, the dump node sits at 1.273 V between pulses, and at 0.420 V with vctrl at 0.35 V. Between pulses the up source's node then rests about 0.18 V below where it must be when the output switch conducts, and vctrl recharges it at every up pulse. In a deck with 0 V ammeters in the output switches, the up pulse delivered 29.4 fC at 1.45 V against 49.9 fC at 0.9 V, while the down pulse stayed near 57 fC.

The buffer's nfet-input pair has pfet mirror loads at l = 1 that leave the saturation region near the top of the window, and its tail of 45 uA must also carry the up and down mismatch. Lvt loads and a lvt pfet pair (as in the withdrawn revision) widen its range. A rail-to-rail dump buffer and matched currents over the window are the fix for R3-1. It is not fixed.
