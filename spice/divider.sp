.subckt divider vdd vss en inp inn fb fb2
xcml vdd vss en inp inn cmlp cmln div_cml
xconv vdd vss en cmlp cmln clk2g cml2cmos
xdiv1 vdd vss clk2g clk1g div_tspc
xdiv2 vdd vss clk1g clk500m div_tspc
xdiv3 vdd vss clk500m clk250m div_tspc
xdiv4 vdd vss clk250m fb div_tspc
xdiv5 vdd vss fb fb2 div_tspc

cw_cmlp cmlp vss 3f ; 30 um m2
cw_cmln cmln vss 3f ; 30 um m2
cw_clk2g clk2g vss 2f ; 20 um m1
cw_clk1g clk1g vss 2f ; 20 um m1
cw_clk500m clk500m vss 2f ; 20 um m1
cw_clk250m clk250m vss 2f ; 20 um m1
cw_fb fb vss 5f ; 50 um m2 to the pfd and div_tspc
.ends divider
