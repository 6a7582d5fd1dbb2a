* pll
.subckt pll vdd vss ref clk_out_p clk_out_n vco_en cp_en hold d0 d1 d2 d3 tr0 tr1 tr2 tr3 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 fb2 ref2 vlow vhigh vnear_low vnear_high

* oscillator and outputs
xvco vdd vss outp outn vctrl vco_en d0 d1 d2 d3 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 vco
xoutp vdd vss outp clk_out_p outbuf
xoutn vdd vss outn clk_out_n outbuf
cw_outp outp vss 4f ; 40 um m3
cw_outn outn vss 4f ; 40 um m3

* feedback
xdivider vdd vss vco_en outp outn fb fb2 divider

* reference
xpfd vdd vss ref fb up upb dn dnb pfd
xref2 vdd vss ref ref2 div_tspc
cw_ref ref vss 10f ; 100 um m2

* pump, filter and monitors
xcp vdd vss cp_en hold up upb dn dnb tr0 tr1 tr2 tr3 vctrl cp
xlf vctrl vss lf
xvmon vdd vss vctrl vlow vhigh vmon
xvnear vdd vss vctrl vnear_low vnear_high vnear
.ends pll
