* vco
.subckt vco vdd vss outp outn vctrl vco_en d0 d1 d2 d3 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
xtank vdd vss outp outn vctrl ibias t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 tank
xcoil outp outn vss coil
xdac vdd vss vco_en d0 d1 d2 d3 ibias vco_dac
cw_ibias ibias vss 10f ; 100 um m2 from the dac
.ends vco
