# PFD reset delay of 0.85 ns

The first PFD delayed its reset through four inverters at l = 0.5. With the reference leading the feedback by 0.3 ns at tt, the down pulse lasted 0.85 ns and the up pulse 1.14 ns, so both sources conducted for about a tenth of the reference period. An earlier version of this note recorded a change to minimum-length inverters and a 154 ps down pulse, but that change was never made in the netlist.

Shortening the chain alone was not enough. With four minimum-length inverters the overlap at the switch gates was still 400 ps, because the drivers of the steering switches had weak edges of 0.42 and 1 um driving 8 and 24 um gates. With two inverters and stronger drivers the PFD left a dead zone and gave no pulses at all with the inputs in phase.

The PFD now has four minimum-length inverters in its reset chain, the last one wider because it drives both latches and both output gates. The output switch drivers have strong edges, except for a somewhat weaker falling edge of dn that evens the down charge with the up charge. The dump switch drivers keep a weak edge, so that a dump switch turns off after its output switch turns on. The pump bench prints the overlap at the pump's output switch gates (overlap_ps, reference 25 ps ahead, vctrl at vdd/2): 195 ps at tt, 235 ps at ss and 164 ps at ff (signoff sim signoff/aubclk.toml pump, schematic).
