# Bench settling on the extracted tank

## Symptom
The first `.ci/run` with the extracted tank in every bench (commit c4d4011) failed two ways. The osc bench at ss withheld its frequency figures, because in one of its 112 windows (band 15, vctrl 1.357 V) the core gate gp2 sat 10.20 mV from its operating point against a bound of 10 mV; several other windows were above 9 mV on gp2 and gv2. The loop bench at ff gave no figures, because its settling run at the lock point 50 mV under the high vmon trip still drifted by 2.69 ps between its last two 32-cycle spans after 448 cycles, against a bound of 2 ps.

## Cause
The extraction adds 25 to 66 fF of wiring to each core and varactor gate node, so the gates return more slowly after each vctrl step, and at ss the osc bench's 2 ns settle per level no longer covered them. At the high trip at ff the tank's Kvco is at its lowest, and with the extracted tank the loop there rings with a period of some 300 reference cycles (its errors over 32-cycle spans ran 175, -100, +6.5 and -8.1 ps), which 448 cycles do not cover.

## Fix
The osc bench waits 3 ns at each level instead of 2 (worst offset at ss 8.98 mV, in a scratch run of `signoff sim signoff/aubclk.toml osc --corner ss`), and the loop bench's settling run may double twice instead of once (the ff high point settles to 0.09 ps drift at 896 cycles with 5.6 ps of error, scratch run of the loop bench at ff). Neither bound moved. Two more 25 um plates on fp, tried in the same scratch run, left the worst offset at 9.78 mV and were not taken.
