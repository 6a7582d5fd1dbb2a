* coil
.subckt coil p n vss
* 2.0 nH differential, series r for q = 10 at 4 ghz (2 pi 4g 2n / 10)
l1 p mid 2n
r1 mid n 5.03
* substrate path at each end
cp p sp 30f
rp sp vss 300
cn n sn 30f
rn sn vss 300
* wiring from the drawn tank's edge
cw_p p vss 10f ; 100 um m4
cw_n n vss 10f ; 100 um m4
.ends coil
