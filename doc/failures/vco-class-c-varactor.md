# Varactor curve with a class-C amplitude

The first-cut varactor relied on a gate swing of about 0.5 V to smear its c-v step over the vctrl window. With a class-C amplitude of 0.8 to 1.1 V differential the step sharpened. The osc bench run on that scratch netlist at tt gave a Kvco of 196 to 302 MHz/V and a kvco_ratio of 1.86 (first cut 136 to 219 MHz/V and 1.37). Three slices whose gates were nominally 0.25 V and then 0.41 V apart on a resistor string from a vdd-referenced current did not flatten it either, because the top node sat 0.14 V below vdd at tt and the string current fell from 12 to 7.5 uA.

The varactor is now three slices on each tank node, source and drain on an internal vctrl node, body on vss. Their gates are ac-coupled through 9 um MIM plates and biased from a ground-referenced string (a diode replica of the varactor plus i*r, 150 uA from the bias DAC), about 0.4 V apart from 0.8 V. The stress limit bounds the top gate: its bias plus its swing must stay below 1.95 V to the body, and with the body effect a gate at 1.6 V centres its c-v step near 0.9 V of vctrl. The curve therefore rises steeply up to about 1.2 V and only slowly above it, so kvco_flatness stays unmet. In `signoff sim signoff/aubclk.toml osc --corner tt` the worst band reads 1.76, and at ff the slope above 1.2 V falls to about 15 MHz/V and then slightly below zero up to vdd - 0.35 V, so the bands there reach only about 0.9 step above their hold points and the flatness cannot be taken. This is unfixed.

Two further effects were met on the way. A vctrl step moves charge through the slice channels into their gates, and with 20 kohm gate resistors and a 6 uA string the slice biases took 20 ns or more to return, so the osc bench's window halves differed by up to 6 MHz. The string now carries 150 uA and the gate resistors are 2.5 kohm, which brings the gates back within a few ns. The 2f ripple resistor between vctrl and the slices first had a MIM plate on its inner node; the slices' own channel capacitance (about 1.5 pF) already serves, so the plate was dropped and the resistor made wide (about 200 ohm) to keep the pole near 300 MHz.

An isolated-well slice with its body on vctrl would avoid the body effect and could centre higher, but with the lowest gate near 1.1 V its gate-to-body voltage reaches -0.8 V at the top of the window, near flat band, where the slice would leave depletion and its capacitance would rise again. It was not pursued.
