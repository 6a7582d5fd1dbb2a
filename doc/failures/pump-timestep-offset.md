# Transient abort with fb leading by 50 ps

A scratch transient of the PFD, pump and filter at tt with fb leading ref by 50 ps stopped at 133 ns with "timestep too small", reported on the branch of the tr3 source. The same deck ran to the end in phase and with fb leading by 20 ps and 35 ps. The cause has not been found. The pump bench itself runs with the inputs in phase and has not hit it at tt, ss or ff.
