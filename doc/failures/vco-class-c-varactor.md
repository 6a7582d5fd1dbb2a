# Varactor curve with a class-C amplitude

The first-cut varactor relies on a gate swing of about 0.5 V to smear its c-v step over the vctrl window. With the class-C core of vco-class-c-common-mode.md the differential amplitude fell to 0.8 to 1.1 V and the step sharpened. The osc bench run on that scratch netlist at tt gave a Kvco of 196 to 302 MHz/V and a kvco_ratio of 1.86 (first cut 136 to 219 MHz/V and 1.37).

Splitting the varactor into three slices whose gates were nominally 0.25 V and then 0.41 V apart on a resistor string did not flatten it. With the 0.41 V string the top node sat at 1.66 V at tt, 0.14 V below vdd, so the string current fell from 12 to 7.5 uA and the slices ended only 0.25 V apart. In that case the slope of band 8 at tt was 196 MHz/V at 0.8 V and 56 MHz/V at 1.35 V, and kvco_ratio was 2.8 at tt, 4.0 at ss and 2.2 at ff.

The committed tank shows the same effect at ss, where the low bands run at about 1.1 V differential. In `signoff sim signoff/aubclk.toml osc --corner ss` band 15 has a slope of 148 MHz/V at 0.75 V and 41 MHz/V at 1.32 V, and its kvco_ratio is 2.06.

The tank was left as committed. An nmos varactor with its source and drain on vctrl cannot centre a slice above about 1.1 V of vctrl while its gate stays below vdd. A pfet varactor with its gate ac-coupled to the tank and fed from vctrl, and its source, drain and well slices held at 1.2, 1.5 and 1.8 V, keeps a positive Kvco and can place its steps across the whole window. It has not been tried.
