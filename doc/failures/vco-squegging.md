# Tank bias loop squegging

The first tank had its replicas on the core gates, as in the reference technique (Chicco et al., "Power-Optimized Digitally Controlled Oscillator in 28-nm CMOS for Low-Power FMCW Radars", section II-A). Each replica saw the gate swing and pulled its filtered node down until its mean current matched the mirrored reference, which holds the core current in class C.

In a 60 ns transient of band 0 at tt (vctrl at 0.9 V, real outbuf and div_cml loads) the amplitude rose, died and restarted with a period near 25 ns when the filter capacitors were 1 pF. With 34 fF filters and 2.5 kohm gate resistors the period fell to about 10 ns but never settled. The first osc bench run at tt then showed the differential peak moving between 0.24 and 1.35 V from one vctrl level to the next, with frequency errors of 20 MHz, and was stopped after its first deck.

The loop has the amplitude as an integrator, the filter node slewing at the reference current over its capacitor in one direction only, and a common mode held only by the output conductance of both halves, so it relaxes instead of settling. The replicas are now plain diodes whose filtered voltage reaches the core gates through res_high_po. The amplitude is then set by the rails rather than by the reference current, which is the cost of the fix.
