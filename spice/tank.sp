* tank
.subckt tank vdd vss outp outn vctrl ibias t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14

* core
xmn1 outp gn1 tail vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=34.8 as=34.8 pd=133.92 ps=133.92 ; class c: about 40% of the period at 1.2 V differential
xmn2 outn gn2 tail vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=34.8 as=34.8 pd=133.92 ps=133.92
xmp1 outp gp1 vdd vdd sky130_fd_pr__pfet_01v8 w=320 l=0.15 nf=64 ad=92.8 as=92.8 pd=357.12 ps=357.12 ; carries the tail current in pulses as narrow as the nmos pair
xmp2 outn gp2 vdd vdd sky130_fd_pr__pfet_01v8 w=320 l=0.15 nf=64 ad=92.8 as=92.8 pd=357.12 ps=357.12
xccn1 outn gn1 sky130_fd_pr__cap_mim_m3_1 w=14 l=14 ; gate swing about 0.7 of the drain swing
xccn2 outp gn2 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xccp1 outn gp1 sky130_fd_pr__cap_mim_m3_1 w=19 l=19
xccp2 outp gp2 sky130_fd_pr__cap_mim_m3_1 w=19 l=19

* tail
* The tail limits the core current and its capacitor feeds each pulse, so the amplitude settles
* within a few cycles where the fundamental of a fixed current meets the tank loss. With the gates
* alone setting the current the class-c core squegged (vco-class-c-self-bias.md).
xmpt nt ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
xmtd nt nt vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
xmt tail nt vss vss sky130_fd_pr__nfet_01v8 w=300 l=0.5 nf=60 ad=87.0 as=87.0 pd=334.8 ps=334.8 ; 1.7 ma at code 8 in band 0, in saturation above 0.12 V
xct tail vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; 0.8 pf holds the common source through a pulse; 2 pf rang at -40 c (vco-tail-cap-ringing.md)
xmtx0 tail nt sx0 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=9.16 ps=9.16 ; adds 1/37 of the tail a band, for the lower coil q in the low bands
xmsx0 sx0 t0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
xmtx1 tail nt sx1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=9.16 ps=9.16
xmsx1 sx1 t1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
xmtx2 tail nt sx2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=9.16 ps=9.16
xmsx2 sx2 t2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
xmtx3 tail nt sx3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=9.16 ps=9.16
xmsx3 sx3 t3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
xmtx4 tail nt sx4 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=9.16 ps=9.16
xmsx4 sx4 t4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
xmtx5 tail nt sx5 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=9.16 ps=9.16
xmsx5 sx5 t5 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
xmtx6 tail nt sx6 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=9.16 ps=9.16
xmsx6 sx6 t6 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
xmtx7 tail nt sx7 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=9.16 ps=9.16
xmsx7 sx7 t7 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
xmtx8 tail nt sx8 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=9.16 ps=9.16
xmsx8 sx8 t8 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
xmtx9 tail nt sx9 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=9.16 ps=9.16
xmsx9 sx9 t9 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
xmtx10 tail nt sx10 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=9.16 ps=9.16
xmsx10 sx10 t10 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
xmtx11 tail nt sx11 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=9.16 ps=9.16
xmsx11 sx11 t11 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
xmtx12 tail nt sx12 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=9.16 ps=9.16
xmsx12 sx12 t12 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
xmtx13 tail nt sx13 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=9.16 ps=9.16
xmsx13 sx13 t13 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
xmtx14 tail nt sx14 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=9.16 ps=9.16
xmsx14 sx14 t14 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58

* reference
xmpb ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
xmpn nb ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
xmnb nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58

* nmos replicas
xmpr1 dn1 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=9.16 ps=9.16 ; twice ibias
xmrn1 dn1 dn1 vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 nf=1 ad=0.928 as=0.928 pd=3.78 ps=3.78
xcbn1 dn1 vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xrbn1 dn1 gn1 vss sky130_fd_pr__res_high_po w=0.35 l=10 ; 10 kohm, settles within 5 ns of a step
xmpr2 dn2 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=9.16 ps=9.16
xmrn2 dn2 dn2 vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 nf=1 ad=0.928 as=0.928 pd=3.78 ps=3.78
xcbn2 dn2 vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xrbn2 dn2 gn2 vss sky130_fd_pr__res_high_po w=0.35 l=10

* pmos replicas and common mode
* Each pmos gate sits a third of the way from its replica to the sensed common mode. The pmos pair
* must carry the tail current, so the common mode settles where the divider gives it that current.
xrs1 outp cm vss sky130_fd_pr__res_high_po w=0.35 l=103 ; 100 kohm, a 0.5% load on the tank
xrs2 outn cm vss sky130_fd_pr__res_high_po w=0.35 l=103
xccm cm vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xmrp1 dp1 dp1 vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8 ; weak inversion, about 0.45 V below vdd
xmns1 dp1 nb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.0 ps=1.0 ; about 1 ua from the dac
xcbp1 vdd dp1 sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xrt1 dp1 gp1 vss sky130_fd_pr__res_high_po w=0.35 l=165
xrb1 gp1 cm vss sky130_fd_pr__res_high_po w=0.35 l=282
xmrp2 dp2 dp2 vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
xmns2 dp2 nb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.0 ps=1.0
xcbp2 vdd dp2 sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xrt2 dp2 gp2 vss sky130_fd_pr__res_high_po w=0.35 l=165
xrb2 gp2 cm vss sky130_fd_pr__res_high_po w=0.35 l=282

* varactor bias
* Slice gates from a ground-referenced string: a replica diode plus i*r, 0.4 V apart. A vdd divider
* would push the frequency with the supply.
xmpv vb3 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=1 nf=5 ad=7.25 as=7.25 pd=27.9 ps=27.9 ; 6.25 ibias, 150 ua, so a vctrl step leaves the slice biases within a few ns
xrvs3 vb3 vb2 vss sky130_fd_pr__res_high_po w=0.35 l=2.7
xrvs2 vb2 vb1 vss sky130_fd_pr__res_high_po w=0.35 l=2.7
xmrv vb1 vb1 vs0 vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=1 ad=11.6 as=11.6 pd=40.58 ps=40.58 ; tracks the varactor threshold
xrv0 vs0 vss vss sky130_fd_pr__res_high_po w=0.35 l=0.2
xcvb1 vb1 vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xcvb2 vb2 vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xcvb3 vb3 vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* varactor
* Three slices with staggered gate biases spread the c-v step over the vmon window. Source and
* drain sit on vcv behind a small resistor, so the slices' 2f current returns through their own
* channel capacitance rather than through the loop filter.
xrf vctrl vcv vss sky130_fd_pr__res_high_po w=2 l=1 ; with the channel capacitance a pole near 300 MHz, far above the loop, that keeps the 2f ripple off vctrl
xcv1p outp gv1p sky130_fd_pr__cap_mim_m3_1 w=9.1 l=9.1 ; gate swing about 0.6 of the tank swing, so the top gate stays below 1.95 V to the body
xrv1p vb1 gv1p vss sky130_fd_pr__res_high_po w=0.35 l=2.5 ; 2.5 kohm: the gate follows its bias within 1 ns of a vctrl step
xmv1p vcv gv1p vcv vss sky130_fd_pr__nfet_01v8 w=62 l=0.5 nf=8 ad=17.98 as=17.98 pd=66.64 ps=66.64
xcv1n outn gv1n sky130_fd_pr__cap_mim_m3_1 w=9.1 l=9.1
xrv1n vb1 gv1n vss sky130_fd_pr__res_high_po w=0.35 l=2.5
xmv1n vcv gv1n vcv vss sky130_fd_pr__nfet_01v8 w=62 l=0.5 nf=8 ad=17.98 as=17.98 pd=66.64 ps=66.64
xcv2p outp gv2p sky130_fd_pr__cap_mim_m3_1 w=9.1 l=9.1
xrv2p vb2 gv2p vss sky130_fd_pr__res_high_po w=0.35 l=2.5
xmv2p vcv gv2p vcv vss sky130_fd_pr__nfet_01v8 w=73 l=0.5 nf=8 ad=21.17 as=21.17 pd=77.64 ps=77.64
xcv2n outn gv2n sky130_fd_pr__cap_mim_m3_1 w=9.1 l=9.1
xrv2n vb2 gv2n vss sky130_fd_pr__res_high_po w=0.35 l=2.5
xmv2n vcv gv2n vcv vss sky130_fd_pr__nfet_01v8 w=73 l=0.5 nf=8 ad=21.17 as=21.17 pd=77.64 ps=77.64
xcv3p outp gv3p sky130_fd_pr__cap_mim_m3_1 w=9.1 l=9.1
xrv3p vb3 gv3p vss sky130_fd_pr__res_high_po w=0.35 l=2.5
xmv3p vcv gv3p vcv vss sky130_fd_pr__nfet_01v8 w=94 l=0.5 nf=10 ad=27.26 as=27.26 pd=99.8 ps=99.8 ; widest slice on top, where the body effect flattens the c-v step
xcv3n outn gv3n sky130_fd_pr__cap_mim_m3_1 w=9.1 l=9.1
xrv3n vb3 gv3n vss sky130_fd_pr__res_high_po w=0.35 l=2.5
xmv3n vcv gv3n vcv vss sky130_fd_pr__nfet_01v8 w=94 l=0.5 nf=10 ad=27.26 as=27.26 pd=99.8 ps=99.8

* fixed capacitance
xcfp outp vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; band 0 near 4.37 ghz at tt
xcfn outn vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* bank supply
xrm1 vdd vmid vss sky130_fd_pr__res_high_po w=0.35 l=100
xrm2 vmid vss vss sky130_fd_pr__res_high_po w=0.35 l=100
xcm vmid vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* bank
* An open switch rests at vmid rather than vdd, so its drain stays below 1.95 V to the gate while the
* tank swings it and no junction is forward-biased on the low crest.
xmbp0 tb0 t0 vmid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
xmbn0 tb0 t0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.08 ps=1.08
xcba0 outp ba0 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8 ; about 45 mhz a step at tt
xcbb0 outn bb0 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
xmsw0 ba0 t0 bb0 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=22.32 ps=22.32
xrba0 ba0 tb0 vss sky130_fd_pr__res_high_po w=0.35 l=80 ; 80 kohm keeps the bank bias off the tank q
xrbb0 bb0 tb0 vss sky130_fd_pr__res_high_po w=0.35 l=80
xmbp1 tb1 t1 vmid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
xmbn1 tb1 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.08 ps=1.08
xcba1 outp ba1 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
xcbb1 outn bb1 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
xmsw1 ba1 t1 bb1 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=22.32 ps=22.32
xrba1 ba1 tb1 vss sky130_fd_pr__res_high_po w=0.35 l=80
xrbb1 bb1 tb1 vss sky130_fd_pr__res_high_po w=0.35 l=80
xmbp2 tb2 t2 vmid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
xmbn2 tb2 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.08 ps=1.08
xcba2 outp ba2 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
xcbb2 outn bb2 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
xmsw2 ba2 t2 bb2 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=22.32 ps=22.32
xrba2 ba2 tb2 vss sky130_fd_pr__res_high_po w=0.35 l=80
xrbb2 bb2 tb2 vss sky130_fd_pr__res_high_po w=0.35 l=80
xmbp3 tb3 t3 vmid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
xmbn3 tb3 t3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.08 ps=1.08
xcba3 outp ba3 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
xcbb3 outn bb3 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
xmsw3 ba3 t3 bb3 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=22.32 ps=22.32
xrba3 ba3 tb3 vss sky130_fd_pr__res_high_po w=0.35 l=80
xrbb3 bb3 tb3 vss sky130_fd_pr__res_high_po w=0.35 l=80
xmbp4 tb4 t4 vmid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
xmbn4 tb4 t4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.08 ps=1.08
xcba4 outp ba4 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
xcbb4 outn bb4 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
xmsw4 ba4 t4 bb4 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=22.32 ps=22.32
xrba4 ba4 tb4 vss sky130_fd_pr__res_high_po w=0.35 l=80
xrbb4 bb4 tb4 vss sky130_fd_pr__res_high_po w=0.35 l=80
xmbp5 tb5 t5 vmid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
xmbn5 tb5 t5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.08 ps=1.08
xcba5 outp ba5 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
xcbb5 outn bb5 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
xmsw5 ba5 t5 bb5 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=22.32 ps=22.32
xrba5 ba5 tb5 vss sky130_fd_pr__res_high_po w=0.35 l=80
xrbb5 bb5 tb5 vss sky130_fd_pr__res_high_po w=0.35 l=80
xmbp6 tb6 t6 vmid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
xmbn6 tb6 t6 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.08 ps=1.08
xcba6 outp ba6 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
xcbb6 outn bb6 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
xmsw6 ba6 t6 bb6 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=22.32 ps=22.32
xrba6 ba6 tb6 vss sky130_fd_pr__res_high_po w=0.35 l=80
xrbb6 bb6 tb6 vss sky130_fd_pr__res_high_po w=0.35 l=80
xmbp7 tb7 t7 vmid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
xmbn7 tb7 t7 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.08 ps=1.08
xcba7 outp ba7 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
xcbb7 outn bb7 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
xmsw7 ba7 t7 bb7 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=22.32 ps=22.32
xrba7 ba7 tb7 vss sky130_fd_pr__res_high_po w=0.35 l=80
xrbb7 bb7 tb7 vss sky130_fd_pr__res_high_po w=0.35 l=80
xmbp8 tb8 t8 vmid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
xmbn8 tb8 t8 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.08 ps=1.08
xcba8 outp ba8 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
xcbb8 outn bb8 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
xmsw8 ba8 t8 bb8 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=22.32 ps=22.32
xrba8 ba8 tb8 vss sky130_fd_pr__res_high_po w=0.35 l=80
xrbb8 bb8 tb8 vss sky130_fd_pr__res_high_po w=0.35 l=80
xmbp9 tb9 t9 vmid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
xmbn9 tb9 t9 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.08 ps=1.08
xcba9 outp ba9 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
xcbb9 outn bb9 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
xmsw9 ba9 t9 bb9 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=22.32 ps=22.32
xrba9 ba9 tb9 vss sky130_fd_pr__res_high_po w=0.35 l=80
xrbb9 bb9 tb9 vss sky130_fd_pr__res_high_po w=0.35 l=80
xmbp10 tb10 t10 vmid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
xmbn10 tb10 t10 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.08 ps=1.08
xcba10 outp ba10 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
xcbb10 outn bb10 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
xmsw10 ba10 t10 bb10 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=22.32 ps=22.32
xrba10 ba10 tb10 vss sky130_fd_pr__res_high_po w=0.35 l=80
xrbb10 bb10 tb10 vss sky130_fd_pr__res_high_po w=0.35 l=80
xmbp11 tb11 t11 vmid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
xmbn11 tb11 t11 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.08 ps=1.08
xcba11 outp ba11 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
xcbb11 outn bb11 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
xmsw11 ba11 t11 bb11 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=22.32 ps=22.32
xrba11 ba11 tb11 vss sky130_fd_pr__res_high_po w=0.35 l=80
xrbb11 bb11 tb11 vss sky130_fd_pr__res_high_po w=0.35 l=80
xmbp12 tb12 t12 vmid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
xmbn12 tb12 t12 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.08 ps=1.08
xcba12 outp ba12 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
xcbb12 outn bb12 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
xmsw12 ba12 t12 bb12 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=22.32 ps=22.32
xrba12 ba12 tb12 vss sky130_fd_pr__res_high_po w=0.35 l=80
xrbb12 bb12 tb12 vss sky130_fd_pr__res_high_po w=0.35 l=80
xmbp13 tb13 t13 vmid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
xmbn13 tb13 t13 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.08 ps=1.08
xcba13 outp ba13 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
xcbb13 outn bb13 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
xmsw13 ba13 t13 bb13 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=22.32 ps=22.32
xrba13 ba13 tb13 vss sky130_fd_pr__res_high_po w=0.35 l=80
xrbb13 bb13 tb13 vss sky130_fd_pr__res_high_po w=0.35 l=80
xmbp14 tb14 t14 vmid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
xmbn14 tb14 t14 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.08 ps=1.08
xcba14 outp ba14 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
xcbb14 outn bb14 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
xmsw14 ba14 t14 bb14 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=22.32 ps=22.32
xrba14 ba14 tb14 vss sky130_fd_pr__res_high_po w=0.35 l=80
xrbb14 bb14 tb14 vss sky130_fd_pr__res_high_po w=0.35 l=80

* wires
cw_outp outp vss 10f ; 100 um m4 to the coil
cw_outn outn vss 10f ; 100 um m4 to the coil
cw_tail tail vss 5f ; 50 um m2 under the core
cw_vcv vcv vss 5f ; 50 um m2 along the varactor slices
.ends tank
