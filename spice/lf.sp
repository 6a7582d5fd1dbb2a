.subckt lf vctrl vss
* zero resistor, 10 k
xr1 vctrl mid vss sky130_fd_pr__res_high_po w=0.35 l=9.08

* c1, 37.5 pF in five plates
* The zero sits a quarter lower than the first cut's 30 pF put it, for the lock points at the vmon high
* trip at ff, where Kvco falls to about 30 MHz/V with the pump trim at its top code and the crossover comes
* within a factor of two of the zero.
xc1a mid vss sky130_fd_pr__cap_mim_m3_1 w=61.1 l=61.1
xc1b mid vss sky130_fd_pr__cap_mim_m3_1 w=61.1 l=61.1
xc1c mid vss sky130_fd_pr__cap_mim_m3_1 w=61.1 l=61.1
xc1d mid vss sky130_fd_pr__cap_mim_m3_1 w=61.1 l=61.1
xc1e mid vss sky130_fd_pr__cap_mim_m3_1 w=61.1 l=61.1

* c2, 0.36 pF of mim
* The varactor, pump and vmon put 0.6 to 0.8 pF on vctrl (pump bench, cvctrl_pf over corners), so the
* plate is only the rest of the 1.15 pF that keeps c1/c2 near 26.
xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=13.3 l=13.3

cw_vctrl vctrl vss 6f ; 60 um m2
cw_mid mid vss 4f ; 40 um m2
.ends lf
