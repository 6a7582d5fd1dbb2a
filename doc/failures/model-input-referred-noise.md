# Input-referred noise through a coupling capacitor

The first jitter estimate took the noise of the divider's cml2cmos converter and of the output buffer as input-referred noise at the cell's input port, integrated from 1 MHz, over the input slope. Both cells take their input through a coupling capacitor into a self-biased gate, so below the coupling corner (tens of MHz) the input-referred density grows without bound, and the converter came out at 534 ps of edge jitter.

The noise is now taken where the decision is made: the noise voltage on the input gate behind the coupling capacitor (across the two gates for the converter) at the cell's own dc point, integrated from 1 MHz to the clock frequency, over the slope of the same gate in the oscillator transient. The gates are found from the flattened cell as the gate nodes that the inputs reach through a capacitor. At tt this gives 271 uV and 16 fs for the converter and 212 uV and 12 fs for the buffer.
