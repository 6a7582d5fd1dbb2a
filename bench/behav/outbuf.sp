* behavioural output buffer for the loop bench
.subckt outbuf vdd vss in out
ccouple in coupled 100f
bhalf half vss v = 0.5*v(vdd,vss)
rbias coupled half 20k
bout drive vss v = 0.5*v(vdd,vss)*(1 + tanh(8*(v(coupled,vss) - 0.5*v(vdd,vss))))
rout drive out 50
.ends outbuf
