# Feedback edge ahead of the first reference edge

The first behavioural closed-loop run at tt (`signoff sim signoff/aubclk.toml loop --corner tt` with every block but outbuf a stand-in) started with a phase error of 515 ps that grew to 4 ns, and vctrl fell from 0.87 V to -2.7 V. The divider stages started at zero, so fb rose on the first oscillator edge at 0.22 ns, long before the first reference edge at 8.0 ns, and dn stayed on for a whole reference period. The divider is now preset so that fb first rises 8 ns into the run on the behavioural divider and after 8 clk2g edges (about 4 ns) on the transistor divider, and the bench stops with an error when the pre-run shows a feedback edge too early to place the reference 0.2 ns ahead of it. The next behavioural run started at 199.5 ps and settled to 3.9 ps.
