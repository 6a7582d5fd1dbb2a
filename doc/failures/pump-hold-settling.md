# Hold too slow for the start-up wait

The hold path put vdd/2 on vctrl from a 40 k + 40 k divider through a small transmission gate, about 50 k in all into the 30 pF of c1, a time constant of 0.93 us at tt and 1.2 us at ss against the 1.05 us start-up wait of the sequencer. The band search then counted with vctrl still moving.

Even a perfect source on vctrl leaves c1 behind its 10 k resistor, so vctrl only settles if the hold source is far stiffer than that resistor. The divider is now two res_high_po of about 0.87 k each between an lvt pfet and an nfet switch, both on only while hold is high (1.0 mA at tt while held), and vctrl is joined to it by a 48 um nfet with a 20 um pfet. A first version with resistors of about 1.5 k left 9.4 mV at the end of the wait at ss, and one whose top switch dropped 57 mV against 27 mV at the bottom held vctrl 7.7 mV under vdd/2. Both switches are now sized for equal drops. The pump bench starts vctrl and c1 at 0 and at vdd with the filter and vmon attached and prints the worst distance from vdd/2 at the end of the wait as hold_error_mv: 2.5 mV at tt, 5.2 mV at ss and 2.7 mV at ff (signoff sim signoff/aubclk.toml pump, schematic).
