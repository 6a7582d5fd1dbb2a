# outbuf: lock to a third of the tank frequency

In the first cut, with the coupling capacitor cut to 2 x 2 um, and again with a five-stage chain, the buffer ran at one third of the tank frequency while the clkbuf_16 output still showed a plausible duty cycle (48.5% at tt). The chain and its bias resistor, returned from the block output, formed a ring that a weak input injection-locked. The bias resistor now closes around the first inverter alone, so no ring is left, and the buffer bench fails when an output does not run at the tank frequency within 1%.
