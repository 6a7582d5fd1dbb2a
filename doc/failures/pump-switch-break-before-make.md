# Reference ripple from the pfet steering pair

The first run of the pump bench at tt gave a vctrl ripple of 9.6 mV peak at the reference frequency and a net charge of about 35 fC a cycle with ref and fb in phase. The pfet switches have their sources near 1.2 V and a threshold near 1 V, so each turns on only when its gate is close to vss. With symmetric drivers both pfet switches (and in the same way both nfet switches) were off around each crossing. The current sources then charged their own drain nodes (up_src rose to 1.45 V) and dumped that charge into vctrl.

The first fix made the output switch drivers fall fast and rise slowly (and the down drivers the opposite), which kept a switch of each pair on at every moment but stretched the pulses at the switch gates to about 1 ns (see the note on the PFD reset delay). When the reset chain was shortened, the same weak edges no longer completed within a pulse and the dump switch of the up source turned off before its output switch turned on, which again pushed the charge of up_src into vctrl (808 uA peaks in a scratch transient at tt).

The PFD now drives the output switch gates (through the pump's parking gates, so_gate and do_gate) with strong edges, and only the dump switch gates keep a weak edge, so that a dump switch turns off after its output switch has turned on. The falling edge of dn is kept somewhat weaker (1.25 um) to even the down charge with the up charge with the inputs in phase. The pump bench measures the net charge a cycle in phase and with the reference 25 ps ahead at three values of vctrl and prints the lock offset from them (offset_low_ps, offset_mid_ps, offset_high_ps and static_offset_ps).
