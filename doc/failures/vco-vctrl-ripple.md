# vctrl ripple at twice the oscillator frequency

The varactors hang their source and drain on vctrl, and their channel charge follows the gate swing nonlinearly. The two varactors swing in opposite phase, so their charge cancels at the oscillator frequency and adds at twice it. Before the tank carried a filter, vctrl took that charge directly, and the loop filter's own capacitance was all that held it.

The ripple was measured in a scratch transient of the osc bench's oscillator lines (tank, coil, vco_dac, both outbufs into their lane drivers, div_cml and cml2cmos) with vctrl on the lf subcircuit and vmon and no source, both filter nodes preset to the level, 40 ns, signoff's ngspice settings. The ripple is the peak to peak of vctrl over the last 6 ns after a straight line is taken out, and its part at twice the oscillator frequency is a Fourier coefficient over whole cycles. In band 8 at tt it was 115.0 mV peak to peak at vctrl 0.9 V (55.4 mV amplitude at 7.84 GHz) and 31.7 mV at 0.4 V. The loop's transistor run at tt saw 98 mV on the same net, which vmon and the pump share.

## Fix

xrf (0.5 kohm of res_high_po, 1.41 by 1 um) now sits between the vctrl port and the varactors' source and drain (vv). At twice the oscillator frequency it works against the port's own capacitance, and its pole with the varactors lies near 500 MHz at tt, so it adds about 0.5 degrees of lag at 4 MHz (.ac of the vctrl port with the oscillator at rest, scratch deck). The same scratch transient gave these figures in band 8 at tt on the candidates that were tried, all on an earlier netlist of this revision (varactors in their well, longer gate resistors than now):

| Filter | vctrl ripple, mV peak to peak | vv ripple, mV peak to peak |
|---|---|---|
| none (first cut) | 115.0 | |
| 0.5 kohm | 18.4 | 240 |
| 0.5 kohm, 0.2 pF at vv | 12.4 | 164 |
| 1.0 kohm | 9.6 | 243 |
| 0.5 kohm, 0.2 pF, 0.5 kohm | 3.3 | 239 |

The two-section filter was built first and left vv about 22 mV behind vctrl at the osc bench's read time at ss (`signoff sim signoff/aubclk.toml osc --corner ss`, run tank-c2-ss), because its delay with the varactors' capacitance is near 1.3 ns there. The bench could only wait longer at a cost in CPU that it does not have, so the single 0.5 kohm section was kept.

With the netlist as committed, at the band nearest 4.0 GHz at each corner, vctrl at both ends of the vmon window and at vdd/2, in mV peak to peak (scratch transients as above):

| Corner, band | vctrl | before | after | vv after |
|---|---|---|---|---|
| tt, band 6 | 0.373 V | 28.3 | 3.2 | 39 |
| tt, band 6 | 0.900 V | 116.6 | 17.5 | 231 |
| tt, band 6 | 1.411 V | 25.4 | 5.6 | 73 |
| ss, band 2 | 0.357 V | 25.5 | 2.3 | 39 |
| ss, band 2 | 0.855 V | 88.3 | 10.8 | 185 |
| ss, band 2 | 1.375 V | 21.9 | 4.0 | 70 |
| ff, band 10 | 0.391 V | 36.5 | 5.3 | 51 |
| ff, band 10 | 0.945 V | 147.3 | 27.1 | 275 |
| ff, band 10 | 1.451 V | 32.7 | 8.5 | 84 |

The ripple is largest in the middle of the window, where the varactor's capacitance changes fastest with its gate voltage.

The tank's vctrl load grows with the wider varactors and the higher vr, by 0.14, 0.15 and 0.14 pF at tt, ss and ff (0.374, 0.455 and 0.295 pF before, 0.515, 0.603 and 0.436 pF after, .ac at 1 MHz with the oscillator at rest and vctrl at vdd/2, scratch deck). The loop filter's c2 plate was cut from 0.50 to 0.36 pF to keep c2 near 1.15 pF in all.

In the whole pll the loop bench's transistor run measures vctrl between pump pulses at the centre lock point (vctrl_ripple_mv): 15.56, 10.78 and 25.64 mV peak to peak at tt, ss and ff (`.ci/run` of commit a36c9e5, schematic), against 98 mV at tt before the filter.

Not fixed: in the middle of the window the ripple stays at 11 to 27 mV, above the few millivolts aimed at.
