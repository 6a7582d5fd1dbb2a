# Disabled pump still switched onto vctrl

With cp_en low the pump turned its current sources off, but the PFD still drove the steering switches, so every up or dn pulse joined the floating source nodes (a few hundred femtofarads each) to vctrl. The loop bench saw vctrl fall by 80 mV within 4 ns at tt with the pump disabled.

The pump now passes upb and dn to its output switches through transmission gates that are open unless the pump runs (en high and hold low). A small pfet parks the up output switch gate at vdd and a small nfet parks the down output switch gate at vss while it does not run. The dump switches still follow the PFD, but they only join the source nodes to the dump node. The pump bench runs the PFD with a 1 ns lead and the pump disabled, once with en low and once with hold high, and prints the largest move of vctrl on the filter (disabled_en_mv, disabled_hold_mv and disabled_mv).
