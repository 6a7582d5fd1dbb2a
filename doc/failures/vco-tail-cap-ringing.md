# Envelope ringing with a large tail capacitor

With 2 pF on the tail node, a hold-point deck of the osc bench at -40 C (tt process, 1.8 V, band 0) showed the differential peak moving between 1.02 and 1.08 V with a period near 6 ns, and the frequency moving by 1 MHz with it. The window halves then disagreed by up to 2.3 MHz and the bench stopped on its settling check. At 27 C the same tank settled.

The tail capacitor and the rectified pulse current form a second pole beside the tank envelope. When the capacitor is large the tail node lags the amplitude, and the loop rings, which is the mild form of the squegging that a class-C tail is known for. With 0.8 pF the tail node still holds through a pulse (20 ohm at twice the carrier) and the same deck settles to within 0.1 MHz in 8 ns, so the tail capacitor is now 0.8 pF.
