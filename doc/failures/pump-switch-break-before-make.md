# Reference ripple from the pfet steering pair

The first run of the pump bench at tt gave a vctrl ripple of 9.6 mV peak at the reference frequency and a net charge of about 35 fC a cycle with ref and fb in phase. The pfet switches have their sources near 1.2 V and a threshold near 1 V, so each turns on only when its gate is close to vss. With symmetric drivers both pfet switches (and in the same way both nfet switches) were off around each crossing. The current sources then charged their own drain nodes (up_src rose to 1.45 V) and dumped that charge into vctrl.

The final up and upb drivers now fall fast and rise slowly, and the dn and dnb drivers do the opposite, so each pair turns one switch on before it turns the other off. A scratch run of the PFD, pump and filter alone then gave 3.1 mV of ripple at tt, and the pump bench gives 3.7 mV. The rest is a net up charge of about 15 fC a cycle. A loop would cancel it with a static phase offset of about 35 ps (fb leading), and in the scratch run that offset brought the ripple to 0.34 mV. The bench still measures with the inputs in phase.
