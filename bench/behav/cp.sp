* behavioural charge pump for the loop bench
.subckt cp vdd vss en hold up upb dn dnb tr0 tr1 tr2 tr3 vctrl
* 430 uA at trim 8, 5% a trim step
bcode code vss v = (v(tr0,vss) + 2*v(tr1,vss) + 4*v(tr2,vss) + 8*v(tr3,vss))/v(vdd,vss)
bcurrent current vss v = 430e-6*(1 + 0.05*(v(code,vss) - 8))*min(max(v(en,vss)/v(vdd,vss), 0), 1)
bup level_up vss v = min(max(v(up,vss)/v(vdd,vss), 0), 1)
bdn level_dn vss v = min(max(v(dn,vss)/v(vdd,vss), 0), 1)
bpump vss vctrl i = v(current,vss)*(v(level_up,vss) - v(level_dn,vss))

* hold pulls vctrl to vdd/2 through 2 kohm
bhold vctrl vss i = min(max(v(hold,vss)/v(vdd,vss), 0), 1)*(v(vctrl,vss) - 0.5*v(vdd,vss))/2e3
.ends cp
