# outbuf: duty cycle at the slow corner

The first cut measured the duty cycle at the output of the lane clkbuf_16 and read 44.0% at ss, 50.2% at tt and 54.9% at ff (`signoff sim signoff/aubclk.toml buffer --corner ss`). The clkbuf_16 at 4 GHz gives 59 to 62% from a clean 50% square at every corner and multiplies a change of its input duty cycle by 1.3 (ff) to 2.6 (ss), because its internal node does not settle within a half period. To pull the spread back, that cut returned the bias resistor from the buffer output, which made the chain a ring oscillator at about 1.2 GHz when the tank stopped.

The figure was measured at the wrong place. The duty cycle of the IP is that of clk_out_p and clk_out_n, with the clkbuf_16 as their load, so the bench now measures there. The bias resistor is back around the first inverter and the chain has four stages. The second cut reads 49.2 to 50.1% at tt, ss and ff.
