# Lock point lost by a polynomial tuning fit

The pump bench finds the lock points from two bands measured at five levels of vctrl. It first fitted each band's curve with the polynomial through all five points. When the tank's curve flattened at the top of the window (4.4576 GHz at 1.175 V and 4.4758 GHz at 1.450 V for band 0 at tt), the quartic turned over between the points, every band was rejected as not monotonic, and the bench stopped at tt and ss with no band reaching 4.0 GHz. The curves are now interpolated by a monotone cubic (PCHIP), which keeps the direction of the measured points, and the gain is its slope at the lock point. Its bench tests check it against a tank with a known varactor law in both directions of the curve.
