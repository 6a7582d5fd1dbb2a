# Tank kick moves vctrl

With the transistor oscillator and the behavioural filter at tt, the tank kick preset by .ic (0.4 V differential) pushed vctrl from the 0.900 V preset to about 0.93 V within the first nanosecond, and it relaxed to 0.907 to 0.911 V over 20 ns as the charge spread from C2 into C1. The charge comes through the varactor, whose channel sits on vctrl. A first fix solved the lock point against the preset, but the disabled pump then moved vctrl by far more (see loop-disabled-pump-charge-sharing.md). The free-running sweeps now fit frequency against the vctrl measured over the last 8 ns of each run, and a sweep fails if that is more than 0.15 V from the preset. The closed-loop run is preset to the fitted vctrl, and the loop takes up the few millivolts that the kick adds.
