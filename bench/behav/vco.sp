* behavioural vco for the loop bench
.subckt vco vdd vss outp outn vctrl vco_en d0 d1 d2 d3 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
* tuning: 3.70 to 4.35 GHz over 15 bank units, 130 MHz/V about vdd/2
bband band vss v = (v(t0,vss)+v(t1,vss)+v(t2,vss)+v(t3,vss)+v(t4,vss)+v(t5,vss)+v(t6,vss)+v(t7,vss)+v(t8,vss)+v(t9,vss)+v(t10,vss)+v(t11,vss)+v(t12,vss)+v(t13,vss)+v(t14,vss))/v(vdd,vss)
bfreq freq vss v = (4.35 - 0.04333*v(band,vss) + 0.130*(v(vctrl,vss) - 0.9))*(v(vco_en,vss) > 0.5*v(vdd,vss) ? 1 : 0)

* phase in cycles, the 1 pF integrator takes 1 mA per GHz
* the integrator is held at zero in the operating point, which has no dc path for it otherwise
bphase vss phase i = time > 0 ? 1e-12*1e9*v(freq,vss) : 0
cphase phase vss 1p
rphase phase vss 1e12

boutp outp vss v = 0.5*v(vdd,vss) + 0.55*sin(2*pi*v(phase,vss))
boutn outn vss v = 0.5*v(vdd,vss) - 0.55*sin(2*pi*v(phase,vss))
rvctrl vctrl vss 1e12
.ends vco
