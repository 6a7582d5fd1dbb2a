* behavioural loop filter for the loop bench, vctrl load included in c2
.subckt lf vctrl vss
r1 vctrl mid 10k
c1 mid vss 30p
c2 vctrl vss 1.15p
.ends lf
