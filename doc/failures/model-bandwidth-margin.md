# Bandwidth and margin over the lock range

The loop's bandwidth is proportional to Icp R Kvco, and the trim can only scale it by one factor for each band. Every band is evaluated at each reference it locks to and at both ends of its lock range, so the oscillator gain over the whole vmon window counts.

With the tank as it stood before its class-C redesign, Kvco at the lock cases ran from about 70 to 200 MHz/V at tt, highest near vctrl 0.7 to 0.9 V and lowest at the trips. The model gave 1.48 to 3.91 MHz with trim 8 in every band and 1.79 to 4.48 MHz with the trim centring each band, so no table can meet both 2 MHz and 4 MHz. The margin was 60.2 degrees at tt and 55.1 degrees at ss, the latter with the largest vctrl load (1.15 pF at the low trip) taken for every case. The bench now takes c2 at each case's own vctrl.

With the redesigned tank (three varactor slices a side) the tuning curve flattens above about 1.2 V at tt, where Kvco falls to 10 to 20 MHz/V, and the vctrl load grows to 2.44 pF at the low trip (0.77 pF at the high trip). At tt the model gives 0.43 to 5.00 MHz and a least margin of 37.1 degrees, the margin being lowest where the bandwidth falls near the filter zero. Neither is fixed. The oscillator gain must stay within about a 2:1 range over 0.35 to 1.45 V for any trim table to hold 2 to 4 MHz, and the filter keeps C1/C2 near 26 only while the vctrl load stays near 0.5 pF; a larger load needs a larger C1 at the same R, which the filter will take once the tank's varactor is settled.

At ff the redesigned tank's curve turns over near the high trip (band 3 reads 4.4590 GHz at 1.375 V and 4.4586 GHz at 1.590 V, band 12 4.0233 and 4.0230 GHz), so Kvco at a lock case at the high trip is negative and the loop would have positive feedback there. The model bench stops with that message rather than print a bandwidth for it (run build/sim/model-ff3).

The class-C attempt was withdrawn (vco-class-c-third-attempt.md), so the committed tank is the one of the first paragraph.
