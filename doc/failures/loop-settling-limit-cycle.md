# Settling run in a limit cycle with the revised pfd and pump

With the pfd and pump of the tree before the revision of the pfd reset chain, the settling run at tt (band 8, 125 MHz, vctrl preset to 0.9 V, 160 reference cycles) settled to a mean phase error of -26.6 ps with a 0.65 ns overlap of up and dn. After the revision (pfd output pull-ups and buffers widened, the reset chain shortened) the same bench in a clean clone (`make lock`, which runs `signoff sim signoff/aubclk.toml loop --corner tt`) never settles at the centre lock point. vctrl swings between about 0.80 and 1.10 V with a period near 60 ns, and the phase error runs between -37 and +91 ps, so phase_error_ps is 91.35 ps against the 50 ps limit. The mean of each 32-cycle span still moves by only 0.51 ps, so the drift bound alone does not show the cycle. At the low-edge point the up output peaks at only 0.56 V while dn reaches 1.58 V, and the run settles to +13.9 ps. At ss the centre run cycles between -93 and +216 ps. The fitted oscillator and the filter are the same in both runs, so the cause is in the pfd or the pump. It is not fixed.

The revision was withdrawn (pump-revision-withdrawn.md).

A later revision kept the first-cut current sources and dump buffer, shortened the reset chain to two minimum-length inverters and drove every switch gate to full swing through tapered drivers. With it the settling runs settle at the centre and both edge lock points at tt, ss and ff (`signoff sim bench/full_loop.toml settling --corner C`), so the cause was most likely the runt pulse on the up dump gate, or the unfiltered servo of the withdrawn pump, and not the shorter overlap itself.
