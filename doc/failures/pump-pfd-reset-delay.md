# PFD reset delay of 840 ps

The first PFD used a delay chain of four inverters at l = 0.5. With the reference leading the feedback by 0.3 ns in a scratch transient at tt, the down pulse lasted 840 ps instead of about 150 ps, which would put a large share of the pump noise and mismatch into every cycle. The chain is now four minimum-length inverters, and the same transient gives a 154 ps down pulse.
