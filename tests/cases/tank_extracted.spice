* Written from the tank's schematic in the format of signoff's extracted netlists, not extracted by Magic:
* every finger a device of its own with drain and source exchanged on odd fingers, devices renumbered
* in a shuffled order, long resistors in two segments and made-up wiring capacitors.
* tank, case in the extracted format
.subckt tank vdd vss outp outn vctrl ibias t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
X0 net_r37_ tb14 vss sky130_fd_pr__res_high_po_0p35 l=50
X1 ba4 net_r17_ vss sky130_fd_pr__res_high_po_0p35 l=50
X2 vss gn2 outn vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X3 outp ba13 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
X4 outp ba10 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
X5 ba5 t5 bb5 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X6 vb vbg vdd vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X7 vss vsh vr vr sky130_fd_pr__pfet_01v8 ad=6.96 pd=48.58 as=6.96 ps=48.58 w=24 l=0.25
X8 fp gp2 vss sky130_fd_pr__res_high_po_0p35 l=20
X9 vdd vpb vref vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X10 net_r30_ tb10 vss sky130_fd_pr__res_high_po_0p35 l=50
X11 outn gp2 vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X12 vdd vbg vb vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X13 vss gn1 outp vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X14 vss vsh vr vr sky130_fd_pr__pfet_01v8 ad=6.96 pd=48.58 as=6.96 ps=48.58 w=24 l=0.25
X15 bb3 net_r16_ vss sky130_fd_pr__res_high_po_0p35 l=50
X16 vv gv1 vv vb sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.5
X17 outn bb14 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
X18 outp gn1 vss vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X19 outn bb5 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
X20 bb14 t14 ba14 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X21 vr vsh vss vr sky130_fd_pr__pfet_01v8 ad=6.96 pd=48.58 as=6.96 ps=48.58 w=24 l=0.25
X22 ba5 net_r19_ vss sky130_fd_pr__res_high_po_0p35 l=50
X23 bb9 net_r28_ vss sky130_fd_pr__res_high_po_0p35 l=50
X24 net_r3_ vsh vss sky130_fd_pr__res_high_po_0p35 l=40
X25 vdd vbg vb vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X26 dn1 dn1 vss vss sky130_fd_pr__nfet_01v8 ad=0.464 pd=3.78 as=0.464 ps=3.78 w=1.6 l=0.15
X27 outp ba9 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
X28 dp1 dp1 vdd vdd sky130_fd_pr__pfet_01v8 ad=0.928 pd=6.98 as=0.928 ps=6.98 w=3.2 l=0.15
X29 outn gp2 vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X30 vss nb vb vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X31 outp gn1 vss vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X32 tb14 t14 vmid vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X33 vss vsh vr vr sky130_fd_pr__pfet_01v8 ad=6.96 pd=48.58 as=6.96 ps=48.58 w=24 l=0.25
X34 vdd gp1 outp vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X35 vsl nb vss vss sky130_fd_pr__nfet_01v8 ad=0.812 pd=6.18 as=0.812 ps=6.18 w=2.8 l=8
X36 vss nb vpr vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=1
X37 vss gn1 outp vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X38 vr gv1 vss sky130_fd_pr__res_high_po_0p69 l=0.51
X39 outn gp1 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
X40 vref ibias vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=2
X41 vsl net_r3_ vss sky130_fd_pr__res_high_po_0p35 l=40
X42 vmid vpb vdd vdd sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=1
X43 ba12 net_r33_ vss sky130_fd_pr__res_high_po_0p35 l=50
X44 vv gv1 vv vb sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.5
X45 outp gn1 vss vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X46 tb9 t9 vmid vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X47 ba7 t7 bb7 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X48 vss vsh vr vr sky130_fd_pr__pfet_01v8 ad=6.96 pd=48.58 as=6.96 ps=48.58 w=24 l=0.25
X49 vdd gp2 outn vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X50 ba0 t0 bb0 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X51 vdd net_r5_ vss sky130_fd_pr__res_high_po_0p35 l=36
X52 outn gn2 vss vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X53 ba10 net_r29_ vss sky130_fd_pr__res_high_po_0p35 l=50
X54 vss vsh vr vr sky130_fd_pr__pfet_01v8 ad=6.96 pd=48.58 as=6.96 ps=48.58 w=24 l=0.25
X55 net_r35_ tb13 vss sky130_fd_pr__res_high_po_0p35 l=50
X56 fn vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
X57 tb2 t2 vss vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.15
X58 vpb vpb vdd vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X59 bb13 t13 ba13 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X60 bb10 t10 ba10 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X61 vdd gp2 outn vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X62 bb7 net_r24_ vss sky130_fd_pr__res_high_po_0p35 l=50
X63 bb11 t11 ba11 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X64 dp2 dp2 vdd vdd sky130_fd_pr__pfet_01v8 ad=0.928 pd=6.98 as=0.928 ps=6.98 w=3.2 l=0.15
X65 outn gp2 vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X66 net_r32_ tb11 vss sky130_fd_pr__res_high_po_0p35 l=50
X67 vtap vss vss sky130_fd_pr__res_high_po_0p35 l=39
X68 vdd gp2 outn vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X69 tb3 t3 vss vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.15
X70 fn gn1 vss sky130_fd_pr__res_high_po_0p35 l=20
X71 outp gn1 vss vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X72 vref vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
X73 outn gp2 vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X74 tb13 t13 vmid vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X75 fn vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
X76 outp gn1 vss vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X77 bb1 net_r12_ vss sky130_fd_pr__res_high_po_0p35 l=50
X78 ba13 t13 bb13 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X79 bb14 t14 ba14 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X80 vml nb vss vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=4
X81 outn bb1 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
X82 vr vsh vss vr sky130_fd_pr__pfet_01v8 ad=6.96 pd=48.58 as=6.96 ps=48.58 w=24 l=0.25
X83 vb nb vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X84 vb vbg vdd vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X85 outn bb0 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
X86 tb8 t8 vss vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.15
X87 bb11 net_r32_ vss sky130_fd_pr__res_high_po_0p35 l=50
X88 vdd gp2 outn vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X89 vv gv2 vv vb sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.5
X90 net_r38_ tb14 vss sky130_fd_pr__res_high_po_0p35 l=50
X91 ba12 t12 bb12 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X92 vss gn1 outp vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X93 vv gv2 vv vb sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.5
X94 vdd gp2 outn vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X95 tb7 t7 vss vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.15
X96 outn gn2 vss vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X97 tb6 t6 vmid vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X98 fn gn2 vss sky130_fd_pr__res_high_po_0p35 l=20
X99 vv gv2 vv vb sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.5
X100 vb vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
X101 net_r25_ tb8 vss sky130_fd_pr__res_high_po_0p35 l=50
X102 vr vsh vss vr sky130_fd_pr__pfet_01v8 ad=6.96 pd=48.58 as=6.96 ps=48.58 w=24 l=0.25
X103 ba6 t6 bb6 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X104 bb0 t0 ba0 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X105 vdd gp2 outn vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X106 vdd gp2 outn vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X107 ba13 net_r35_ vss sky130_fd_pr__res_high_po_0p35 l=50
X108 ba11 t11 bb11 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X109 ba8 net_r25_ vss sky130_fd_pr__res_high_po_0p35 l=50
X110 dp2 nb vss vss sky130_fd_pr__nfet_01v8 ad=0.377 pd=3.18 as=0.377 ps=3.18 w=1.3 l=1
X111 net_r29_ tb10 vss sky130_fd_pr__res_high_po_0p35 l=50
X112 vdd ibias ibias vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X113 bb8 t8 ba8 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X114 dn2 dn2 vss vss sky130_fd_pr__nfet_01v8 ad=0.464 pd=3.78 as=0.464 ps=3.78 w=1.6 l=0.15
X115 nb nb vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X116 vdd vpf vr vdd sky130_fd_pr__pfet_01v8 ad=7.424 pd=51.78 as=7.424 ps=51.78 w=25.6 l=1
X117 ba1 net_r11_ vss sky130_fd_pr__res_high_po_0p35 l=50
X118 tb10 t10 vss vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.15
X119 vr vsh vss vr sky130_fd_pr__pfet_01v8 ad=6.96 pd=48.58 as=6.96 ps=48.58 w=24 l=0.25
X120 outn gp2 vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X121 dp2 fp vss sky130_fd_pr__res_high_po_0p35 l=53
X122 vr gv2 vss sky130_fd_pr__res_high_po_0p69 l=0.51
X123 outn gn2 vss vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X124 outp ba0 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
X125 tb6 t6 vss vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.15
X126 vdd gp2 outn vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X127 vdd vpr vpr vdd sky130_fd_pr__pfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=1
X128 outp ba6 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
X129 vr vpf vdd vdd sky130_fd_pr__pfet_01v8 ad=7.424 pd=51.78 as=7.424 ps=51.78 w=25.6 l=1
X130 tb2 t2 vmid vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X131 ba0 t0 bb0 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X132 vv gv1 vv vb sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.5
X133 vmid vpb vdd vdd sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=1
X134 vsh vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
X135 outp gp1 vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X136 vdd vpf vr vdd sky130_fd_pr__pfet_01v8 ad=7.424 pd=51.78 as=7.424 ps=51.78 w=25.6 l=1
X137 vdd vpb vmid vdd sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=1
X138 ba5 t5 bb5 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X139 outn bb7 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
X140 vss vsh vr vr sky130_fd_pr__pfet_01v8 ad=6.96 pd=48.58 as=6.96 ps=48.58 w=24 l=0.25
X141 vss gn1 outp vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X142 vb vbg vdd vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X143 bb4 net_r18_ vss sky130_fd_pr__res_high_po_0p35 l=50
X144 outp ba4 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
X145 vtap vref vref vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.5
X146 outn bb6 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
X147 vpr nb vss vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=1
X148 vdd fp sky130_fd_pr__cap_mim_m3_1 w=25 l=25
X149 ba10 t10 bb10 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X150 ba9 t9 bb9 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X151 outp gp1 vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X152 vpr net_r4_ vss sky130_fd_pr__res_high_po_0p35 l=40
X153 net_r27_ tb9 vss sky130_fd_pr__res_high_po_0p35 l=50
X154 bb13 net_r36_ vss sky130_fd_pr__res_high_po_0p35 l=50
X155 outp gp1 vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X156 vss vsh vr vr sky130_fd_pr__pfet_01v8 ad=6.96 pd=48.58 as=6.96 ps=48.58 w=24 l=0.25
X157 vr vpf vdd vdd sky130_fd_pr__pfet_01v8 ad=7.424 pd=51.78 as=7.424 ps=51.78 w=25.6 l=1
X158 tb1 t1 vss vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.15
X159 dn1 net_r0_ vss sky130_fd_pr__res_high_po_0p35 l=40
X160 outn gn2 vss vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X161 ba2 t2 bb2 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X162 tb9 t9 vss vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.15
X163 tb4 t4 vmid vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X164 vdd gp1 outp vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X165 vdd net_r7_ vss sky130_fd_pr__res_high_po_0p35 l=50
X166 outn bb8 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
X167 outp gp2 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
X168 outn bb3 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
X169 vr vsh vss vr sky130_fd_pr__pfet_01v8 ad=6.96 pd=48.58 as=6.96 ps=48.58 w=24 l=0.25
X170 vss gn2 outn vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X171 vv gv1 vv vb sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.5
X172 vss nb vpr vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=1
X173 vr vsh vss vr sky130_fd_pr__pfet_01v8 ad=6.96 pd=48.58 as=6.96 ps=48.58 w=24 l=0.25
X174 ba2 net_r13_ vss sky130_fd_pr__res_high_po_0p35 l=50
X175 bb12 net_r34_ vss sky130_fd_pr__res_high_po_0p35 l=50
X176 vv gv1 vv vb sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.5
X177 vbg net_r6_ vss sky130_fd_pr__res_high_po_0p35 l=64
X178 outn bb13 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
X179 bb0 net_r10_ vss sky130_fd_pr__res_high_po_0p35 l=50
X180 bb3 t3 ba3 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X181 outp gp1 vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X182 vpr vpr vdd vdd sky130_fd_pr__pfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=1
X183 vdd vpf vr vdd sky130_fd_pr__pfet_01v8 ad=7.424 pd=51.78 as=7.424 ps=51.78 w=25.6 l=1
X184 tb13 t13 vss vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.15
X185 net_r7_ vmtap vss sky130_fd_pr__res_high_po_0p35 l=50
X186 bb6 t6 ba6 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X187 bb5 net_r20_ vss sky130_fd_pr__res_high_po_0p35 l=50
X188 vdd gp2 outn vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X189 bb8 t8 ba8 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X190 bb12 t12 ba12 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X191 outn gp2 vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X192 vss vsh vr vr sky130_fd_pr__pfet_01v8 ad=6.96 pd=48.58 as=6.96 ps=48.58 w=24 l=0.25
X193 ba3 t3 bb3 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X194 ba7 net_r23_ vss sky130_fd_pr__res_high_po_0p35 l=50
X195 vv gv1 vv vb sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.5
X196 vdd fp sky130_fd_pr__cap_mim_m3_1 w=25 l=25
X197 vdd gp2 outn vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X198 outn gv2 sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
X199 vss gn1 outp vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X200 outp ba14 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
X201 vv gv1 vv vb sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.5
X202 net_r14_ tb2 vss sky130_fd_pr__res_high_po_0p35 l=50
X203 ba14 net_r37_ vss sky130_fd_pr__res_high_po_0p35 l=50
X204 vb nb vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X205 outp gp1 vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X206 vml vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X207 tb0 t0 vss vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.15
X208 net_r0_ fn vss sky130_fd_pr__res_high_po_0p35 l=40
X209 vdd vpf vr vdd sky130_fd_pr__pfet_01v8 ad=7.424 pd=51.78 as=7.424 ps=51.78 w=25.6 l=1
X210 vdd gp1 outp vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X211 vr vpf vdd vdd sky130_fd_pr__pfet_01v8 ad=7.424 pd=51.78 as=7.424 ps=51.78 w=25.6 l=1
X212 tb10 t10 vmid vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X213 net_r9_ tb0 vss sky130_fd_pr__res_high_po_0p35 l=50
X214 outp ba8 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
X215 vdd vpf vr vdd sky130_fd_pr__pfet_01v8 ad=7.424 pd=51.78 as=7.424 ps=51.78 w=25.6 l=1
X216 vss vsh vr vr sky130_fd_pr__pfet_01v8 ad=6.96 pd=48.58 as=6.96 ps=48.58 w=24 l=0.25
X217 vv gv1 vv vb sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.5
X218 vss vsh vr vr sky130_fd_pr__pfet_01v8 ad=6.96 pd=48.58 as=6.96 ps=48.58 w=24 l=0.25
X219 bb6 net_r22_ vss sky130_fd_pr__res_high_po_0p35 l=50
X220 nb ibias vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X221 net_r4_ vpf vss sky130_fd_pr__res_high_po_0p35 l=40
X222 outp ba5 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
X223 net_r2_ vtap vss sky130_fd_pr__res_high_po_0p35 l=30.5
X224 vdd gp1 outp vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X225 tb4 t4 vss vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.15
X226 vdd gp2 outn vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X227 ba1 t1 bb1 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X228 ba3 t3 bb3 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X229 bb6 t6 ba6 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X230 net_r18_ tb4 vss sky130_fd_pr__res_high_po_0p35 l=50
X231 vr vpf vdd vdd sky130_fd_pr__pfet_01v8 ad=7.424 pd=51.78 as=7.424 ps=51.78 w=25.6 l=1
X232 vss vsh vr vr sky130_fd_pr__pfet_01v8 ad=6.96 pd=48.58 as=6.96 ps=48.58 w=24 l=0.25
X233 net_r31_ tb11 vss sky130_fd_pr__res_high_po_0p35 l=50
X234 vdd vpf vr vdd sky130_fd_pr__pfet_01v8 ad=7.424 pd=51.78 as=7.424 ps=51.78 w=25.6 l=1
X235 vss vsh vr vr sky130_fd_pr__pfet_01v8 ad=6.96 pd=48.58 as=6.96 ps=48.58 w=24 l=0.25
X236 vb nb vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X237 tb7 t7 vmid vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X238 bb1 t1 ba1 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X239 net_r10_ tb0 vss sky130_fd_pr__res_high_po_0p35 l=50
X240 vv gv1 vv vb sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.5
X241 vref vref vtap vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.5
X242 vss vsh vr vr sky130_fd_pr__pfet_01v8 ad=6.96 pd=48.58 as=6.96 ps=48.58 w=24 l=0.25
X243 outp ba7 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
X244 ba8 t8 bb8 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X245 vv gv2 vv vb sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.5
X246 net_r6_ vss vss sky130_fd_pr__res_high_po_0p35 l=64
X247 vv gv2 vv vb sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.5
X248 vv gv2 vv vb sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.5
X249 vss gn1 outp vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X250 dp1 nb vss vss sky130_fd_pr__nfet_01v8 ad=0.377 pd=3.18 as=0.377 ps=3.18 w=1.3 l=1
X251 bb2 t2 ba2 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X252 vdd vbg vb vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X253 net_r11_ tb1 vss sky130_fd_pr__res_high_po_0p35 l=50
X254 vdd fp sky130_fd_pr__cap_mim_m3_1 w=25 l=25
X255 vdd net_r2_ vss sky130_fd_pr__res_high_po_0p35 l=30.5
X256 net_r21_ tb6 vss sky130_fd_pr__res_high_po_0p35 l=50
X257 outn bb10 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
X258 bb11 t11 ba11 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X259 vdd gp1 outp vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X260 vr vsh vss vr sky130_fd_pr__pfet_01v8 ad=6.96 pd=48.58 as=6.96 ps=48.58 w=24 l=0.25
X261 vv gv2 vv vb sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.5
X262 vv gv2 vv vb sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.5
X263 bb8 net_r26_ vss sky130_fd_pr__res_high_po_0p35 l=50
X264 vv gv2 vv vb sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.5
X265 bb3 t3 ba3 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X266 outp gp1 vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X267 tb5 t5 vss vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.15
X268 outp ba11 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
X269 net_r16_ tb3 vss sky130_fd_pr__res_high_po_0p35 l=50
X270 vdd ibias nb vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X271 outn gp2 vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X272 vpr nb vss vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=1
X273 vmtap vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
X274 outp gp1 vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X275 vss gn1 outp vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X276 vpr nb vss vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=1
X277 vdd gp1 outp vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X278 ba14 t14 bb14 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X279 outp ba1 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
X280 outp gn1 vss vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X281 ba10 t10 bb10 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X282 outn gn2 vss vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X283 net_r20_ tb5 vss sky130_fd_pr__res_high_po_0p35 l=50
X284 outp gp1 vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X285 vdd gp2 outn vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X286 vv gv1 vv vb sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.5
X287 net_r1_ fn vss sky130_fd_pr__res_high_po_0p35 l=40
X288 outp gp1 vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X289 outp gn2 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
X290 net_r17_ tb4 vss sky130_fd_pr__res_high_po_0p35 l=50
X291 ba2 t2 bb2 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X292 vv gv2 vv vb sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.5
X293 vdd gp1 outp vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X294 vdd vpf sky130_fd_pr__cap_mim_m3_1 w=25 l=25
X295 vr vpf vdd vdd sky130_fd_pr__pfet_01v8 ad=7.424 pd=51.78 as=7.424 ps=51.78 w=25.6 l=1
X296 bb2 net_r14_ vss sky130_fd_pr__res_high_po_0p35 l=50
X297 net_r13_ tb2 vss sky130_fd_pr__res_high_po_0p35 l=50
X298 bb10 net_r30_ vss sky130_fd_pr__res_high_po_0p35 l=50
X299 bb5 t5 ba5 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X300 vss gn2 outn vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X301 vdd vbg vb vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X302 outn gp2 vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X303 vr vsh vss vr sky130_fd_pr__pfet_01v8 ad=6.96 pd=48.58 as=6.96 ps=48.58 w=24 l=0.25
X304 net_r33_ tb12 vss sky130_fd_pr__res_high_po_0p35 l=50
X305 vss nb vpr vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=1
X306 vb nb vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X307 net_r22_ tb6 vss sky130_fd_pr__res_high_po_0p35 l=50
X308 outn gp2 vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X309 outp gn1 vss vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X310 vdd vpb vpb vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X311 vtap nb vss vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=2
X312 vdd gp2 outn vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X313 vdd vpb vmid vdd sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=1
X314 vv gv2 vv vb sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.5
X315 outp gn1 vss vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X316 vdd fp sky130_fd_pr__cap_mim_m3_1 w=25 l=25
X317 ba12 t12 bb12 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X318 bb12 t12 ba12 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X319 outn gp2 vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X320 outp gp1 vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X321 ba6 net_r21_ vss sky130_fd_pr__res_high_po_0p35 l=50
X322 vdd fp sky130_fd_pr__cap_mim_m3_1 w=25 l=25
X323 vpr vpr vdd vdd sky130_fd_pr__pfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=1
X324 vr vsh vss vr sky130_fd_pr__pfet_01v8 ad=6.96 pd=48.58 as=6.96 ps=48.58 w=24 l=0.25
X325 vr vpf vdd vdd sky130_fd_pr__pfet_01v8 ad=7.424 pd=51.78 as=7.424 ps=51.78 w=25.6 l=1
X326 outp ba2 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
X327 ba4 t4 bb4 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X328 vr vpf vdd vdd sky130_fd_pr__pfet_01v8 ad=7.424 pd=51.78 as=7.424 ps=51.78 w=25.6 l=1
X329 outn gp2 vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X330 vpb nb vss vss sky130_fd_pr__nfet_01v8 ad=0.812 pd=6.18 as=0.812 ps=6.18 w=2.8 l=8
X331 outp vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
X332 vdd vpf vr vdd sky130_fd_pr__pfet_01v8 ad=7.424 pd=51.78 as=7.424 ps=51.78 w=25.6 l=1
X333 bb7 t7 ba7 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X334 vdd gp2 outn vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X335 tb8 t8 vmid vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X336 bb5 t5 ba5 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X337 vdd vpf sky130_fd_pr__cap_mim_m3_1 w=25 l=25
X338 tb12 t12 vmid vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X339 dn1 ibias vdd vdd sky130_fd_pr__pfet_01v8 ad=0.754 pd=5.78 as=0.754 ps=5.78 w=2.6 l=1
X340 outn gp2 vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X341 ba7 t7 bb7 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X342 fn vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
X343 bb9 t9 ba9 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X344 vv gv2 vv vb sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.5
X345 vdd gp1 outp vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X346 ba0 net_r9_ vss sky130_fd_pr__res_high_po_0p35 l=50
X347 outn gp2 vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X348 vr vsh vss vr sky130_fd_pr__pfet_01v8 ad=6.96 pd=48.58 as=6.96 ps=48.58 w=24 l=0.25
X349 vv gv1 vv vb sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.5
X350 vss gn1 outp vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X351 vr vsh vss vr sky130_fd_pr__pfet_01v8 ad=6.96 pd=48.58 as=6.96 ps=48.58 w=24 l=0.25
X352 ba6 t6 bb6 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X353 vdd vpr vpr vdd sky130_fd_pr__pfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=1
X354 vref vpb vdd vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X355 vv gv1 vv vb sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.5
X356 outn bb9 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
X357 outp ba12 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
X358 outn bb2 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
X359 vss vsh vr vr sky130_fd_pr__pfet_01v8 ad=6.96 pd=48.58 as=6.96 ps=48.58 w=24 l=0.25
X360 bb4 t4 ba4 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X361 outn bb12 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
X362 vdd gp1 outp vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X363 tb3 t3 vmid vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X364 ba4 t4 bb4 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X365 vv gv2 vv vb sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.5
X366 vtap vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
X367 vdd gp1 outp vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X368 ba13 t13 bb13 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X369 vv gv1 vv vb sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.5
X370 vss vml vmid vmid sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=0.15
X371 ba9 t9 bb9 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X372 tb0 t0 vmid vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X373 vr vsh vss vr sky130_fd_pr__pfet_01v8 ad=6.96 pd=48.58 as=6.96 ps=48.58 w=24 l=0.25
X374 outn bb4 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
X375 vss vsh vr vr sky130_fd_pr__pfet_01v8 ad=6.96 pd=48.58 as=6.96 ps=48.58 w=24 l=0.25
X376 net_r26_ tb8 vss sky130_fd_pr__res_high_po_0p35 l=50
X377 vmid vml vss vmid sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=0.15
X378 ba11 net_r31_ vss sky130_fd_pr__res_high_po_0p35 l=50
X379 vdd gp1 outp vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X380 outp ba3 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
X381 outn gn2 vss vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X382 vdd vpf vr vdd sky130_fd_pr__pfet_01v8 ad=7.424 pd=51.78 as=7.424 ps=51.78 w=25.6 l=1
X383 vv gv2 vv vb sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.5
X384 bb14 net_r38_ vss sky130_fd_pr__res_high_po_0p35 l=50
X385 bb7 t7 ba7 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X386 outn gp2 vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X387 ba11 t11 bb11 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X388 vbg vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X389 tb11 t11 vss vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.15
X390 ba14 t14 bb14 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X391 bb0 t0 ba0 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X392 vsl vsl vref vref sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.25
X393 vv gv1 vv vb sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.5
X394 net_r19_ tb5 vss sky130_fd_pr__res_high_po_0p35 l=50
X395 vr vsh vss vr sky130_fd_pr__pfet_01v8 ad=6.96 pd=48.58 as=6.96 ps=48.58 w=24 l=0.25
X396 vv gv2 vv vb sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.5
X397 vb vbg vdd vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X398 ba8 t8 bb8 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X399 vss vml vmid vmid sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=0.15
X400 vdd gp1 outp vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X401 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X402 net_r24_ tb7 vss sky130_fd_pr__res_high_po_0p35 l=50
X403 bb4 t4 ba4 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X404 bb10 t10 ba10 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X405 dn2 ibias vdd vdd sky130_fd_pr__pfet_01v8 ad=0.754 pd=5.78 as=0.754 ps=5.78 w=2.6 l=1
X406 vsh vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
X407 vr vsh vss vr sky130_fd_pr__pfet_01v8 ad=6.96 pd=48.58 as=6.96 ps=48.58 w=24 l=0.25
X408 vv gv1 vv vb sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.5
X409 tb12 t12 vss vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.15
X410 vv gv1 vv vb sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.5
X411 vss vsh vr vr sky130_fd_pr__pfet_01v8 ad=6.96 pd=48.58 as=6.96 ps=48.58 w=24 l=0.25
X412 net_r23_ tb7 vss sky130_fd_pr__res_high_po_0p35 l=50
X413 vr vpf vdd vdd sky130_fd_pr__pfet_01v8 ad=7.424 pd=51.78 as=7.424 ps=51.78 w=25.6 l=1
X414 vss nb vb vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X415 ba3 net_r15_ vss sky130_fd_pr__res_high_po_0p35 l=50
X416 vv gv2 vv vb sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.5
X417 dn2 net_r1_ vss sky130_fd_pr__res_high_po_0p35 l=40
X418 tb1 t1 vmid vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X419 net_r34_ tb12 vss sky130_fd_pr__res_high_po_0p35 l=50
X420 vmtap vpb vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X421 outp gp1 vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X422 tb5 t5 vmid vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X423 vctrl vv vss sky130_fd_pr__res_high_po_1p41 l=1
X424 vdd gp1 outp vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X425 vpr nb vss vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=1
X426 outn gn1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
X427 net_r12_ tb1 vss sky130_fd_pr__res_high_po_0p35 l=50
X428 tb11 t11 vmid vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X429 vmid vml vss vmid sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=0.15
X430 outp gp1 vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X431 outn gp2 vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X432 net_r15_ tb3 vss sky130_fd_pr__res_high_po_0p35 l=50
X433 bb9 t9 ba9 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X434 net_r8_ vss vss sky130_fd_pr__res_high_po_0p35 l=50
X435 vr vsh vss vr sky130_fd_pr__pfet_01v8 ad=6.96 pd=48.58 as=6.96 ps=48.58 w=24 l=0.25
X436 vss vml vmid vmid sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=0.15
X437 outp gp1 vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X438 vss nb vb vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X439 vdd gp2 outn vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X440 net_r36_ tb13 vss sky130_fd_pr__res_high_po_0p35 l=50
X441 vref vsl vsl vref sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.25
X442 outn gp2 vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X443 outn bb11 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
X444 vmtap net_r8_ vss sky130_fd_pr__res_high_po_0p35 l=50
X445 vss gn2 outn vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X446 dp1 fp vss sky130_fd_pr__res_high_po_0p35 l=53
X447 vss gn2 outn vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X448 vdd vpf vr vdd sky130_fd_pr__pfet_01v8 ad=7.424 pd=51.78 as=7.424 ps=51.78 w=25.6 l=1
X449 vmid vml vss vmid sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=0.15
X450 vmid vml vss vmid sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=0.15
X451 vss gn2 outn vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X452 tb14 t14 vss vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.15
X453 bb1 t1 ba1 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X454 ba1 t1 bb1 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X455 fp gp1 vss sky130_fd_pr__res_high_po_0p35 l=20
X456 vdd gp1 outp vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X457 vml vml vmtap vmtap sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
X458 net_r28_ tb9 vss sky130_fd_pr__res_high_po_0p35 l=50
X459 outn gn2 vss vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X460 vdd vpf vr vdd sky130_fd_pr__pfet_01v8 ad=7.424 pd=51.78 as=7.424 ps=51.78 w=25.6 l=1
X461 outn vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
X462 outp gp1 vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X463 vdd fp sky130_fd_pr__cap_mim_m3_1 w=25 l=25
X464 vdd gp1 outp vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X465 vr vpf vdd vdd sky130_fd_pr__pfet_01v8 ad=7.424 pd=51.78 as=7.424 ps=51.78 w=25.6 l=1
X466 outp gv1 sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
X467 outp gp1 vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X468 vss gn2 outn vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X469 fn vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
X470 net_r5_ vbg vss sky130_fd_pr__res_high_po_0p35 l=36
X471 bb13 t13 ba13 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X472 vss gn2 outn vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X473 vss vml vmid vmid sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=0.15
X474 vss nb vpr vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=1
X475 outp gp1 vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X476 vss nb vb vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X477 ba9 net_r27_ vss sky130_fd_pr__res_high_po_0p35 l=50
X478 vdd gp1 outp vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X479 outn gn2 vss vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X480 bb2 t2 ba2 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X481 vr vpf vdd vdd sky130_fd_pr__pfet_01v8 ad=7.424 pd=51.78 as=7.424 ps=51.78 w=25.6 l=1
X482 vdd gp2 outn vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X483 vr vsh vss vr sky130_fd_pr__pfet_01v8 ad=6.96 pd=48.58 as=6.96 ps=48.58 w=24 l=0.25
Cw0 ba0 ba14 3.46782e-15
Cw1 ba0 fn 9.96751e-16
Cw2 ba1 gn2 6.09659e-16
Cw3 ba1 outn 1.48503e-16
Cw4 ba10 bb0 4.9281e-16
Cw5 ba10 bb6 3.38308e-16
Cw6 ba11 ba13 5.5754e-15
Cw7 ba11 ba9 7.01516e-16
Cw8 ba11 bb10 2.69981e-15
Cw9 ba11 bb7 1.72489e-16
Cw10 ba11 gp1 3.17788e-17
Cw11 ba11 ibias 9.30703e-17
Cw12 ba12 gn1 6.40557e-16
Cw13 ba12 ibias 9.91651e-17
Cw14 ba13 ba4 4.80511e-17
Cw15 ba14 vpf 6.13381e-17
Cw16 ba3 bb6 1.9156e-16
Cw17 ba4 vb 1.25688e-16
Cw18 ba4 vr 4.61944e-16
Cw19 ba5 vss 1.3009e-14
Cw20 ba6 bb5 6.53262e-16
Cw21 ba6 vr 5.8486e-15
Cw22 ba6 vsh 9.50611e-16
Cw23 ba6 vv 1.74737e-15
Cw24 ba7 fp 1.2588e-16
Cw25 ba7 vctrl 2.73139e-15
Cw26 ba8 outp 3.8688e-17
Cw27 bb10 bb4 9.61291e-15
Cw28 bb11 vdd 1.14146e-15
Cw29 bb12 vmid 6.65898e-15
Cw30 bb12 vss 2.08822e-15
Cw31 bb13 vsh 2.16735e-15
Cw32 bb14 gv2 1.42173e-15
Cw33 bb2 gp2 6.23598e-15
Cw34 bb3 vr 3.6708e-15
Cw35 bb4 gp1 3.05316e-15
Cw36 bb4 ibias 3.65024e-17
Cw37 bb4 outn 5.9462e-16
Cw38 bb6 gv1 1.79158e-16
Cw39 bb7 vdd 8.28103e-16
Cw40 bb8 gn2 1.72445e-16
Cw41 bb8 nb 3.63328e-15
Cw42 bb8 vmid 2.13116e-16
Cw43 bb9 fp 2.49129e-15
Cw44 bb9 vpf 1.15872e-14
Cw45 fn gp1 2.41465e-16
Cw46 fn gv1 2.14324e-16
Cw47 gn1 vdd 1.4018e-15
Cw48 gn1 vss 1.55692e-15
Cw49 gn2 gp2 9.09222e-16
Cw50 gn2 vdd 9.15108e-17
Cw51 gp1 vss 1.41397e-14
Cw52 gp2 vdd 3.10522e-15
Cw53 gp2 vss 2.87091e-16
Cw54 gv2 vdd 5.93756e-16
Cw55 gv2 vv 5.41936e-16
Cw56 nb outn 1.2e-16
Cw57 net_fill_0 vss 3e-16
Cw58 outn outp 3.94049e-16
Cw59 outn vss 1.4e-14
Cw60 outp vr 3.1176e-16
Cw61 outp vsh 2.1e-16
Cw62 outp vss 1.4e-14
Cw63 vpf vsh 1.27086e-15
Cw64 vsh vss 6.42398e-16
Rfloat0 net_fill_0 0 1e15
.ends tank
