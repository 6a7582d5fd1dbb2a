# outbuf: mismatch tail at tt

In the first cut's 30-sample mismatch run at tt (`signoff sim signoff/aubclk.toml buffer --corner tt --samples 30`), one of the 60 outputs read 44.94% (sample 14, clkp), with a mean of 50.1% and a standard deviation of 1.87 points. About half of that spread belonged to the clkbuf_16, because the figure was taken at its output. Measured at the outbuf outputs with the four-stage second cut, the 60 values lie between 49.05% and 51.01% with a standard deviation of 0.51 point.
