* behavioural vctrl window comparator for the loop bench
.subckt vmon vdd vss vctrl vlow vhigh
blow vlow vss v = v(vctrl,vss) < 0.35 ? v(vdd,vss) : 0
bhigh vhigh vss v = v(vctrl,vss) > v(vdd,vss) - 0.35 ? v(vdd,vss) : 0
.ends vmon
