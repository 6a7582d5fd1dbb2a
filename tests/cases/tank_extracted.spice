* Written from the tank's schematic in the format of signoff's extracted netlists, not extracted by Magic:
* every finger a device of its own with drain and source exchanged on odd fingers, devices renumbered
* in a shuffled order, long resistors in two segments and made-up wiring capacitors.
* tank, case in the extracted format
.subckt tank vdd vss outp outn vctrl ibias t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
X0 bb10 t10 ba10 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X1 fn gn1 vss sky130_fd_pr__res_high_po_0p35 l=20
X2 vss gn2 outn vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X3 tb11 t11 vss vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.15
X4 vdd gp2 outn vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X5 bb8 t8 ba8 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X6 outn bb13 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
X7 vpr nb vss vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=1
X8 tb10 t10 vmid vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X9 vsl net_r3_ vss sky130_fd_pr__res_high_po_0p35 l=40
X10 outn gp1 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
X11 outp gn1 vss vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X12 vv gv2 vv vb sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.5
X13 vss gn1 outp vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X14 ba10 t10 bb10 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X15 outn bb4 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
X16 ba10 t10 bb10 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X17 outn gp2 vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X18 outp gn1 vss vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X19 fn gn2 vss sky130_fd_pr__res_high_po_0p35 l=20
X20 vdd gp1 outp vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X21 bb4 t4 ba4 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X22 ba5 t5 bb5 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X23 net_r36_ tb13 vss sky130_fd_pr__res_high_po_0p35 l=50
X24 vr vsh vss vr sky130_fd_pr__pfet_01v8 ad=9.28 pd=64.58 as=9.28 ps=64.58 w=32 l=0.25
X25 vv gv2 vv vb sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.5
X26 tb8 t8 vss vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.15
X27 bb4 t4 ba4 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X28 outn gp2 vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X29 tb13 t13 vss vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.15
X30 bb11 t11 ba11 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X31 tb14 t14 vmid vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X32 vv gv1 vv vb sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.5
X33 nb nb vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X34 net_r15_ tb3 vss sky130_fd_pr__res_high_po_0p35 l=50
X35 dn1 dn1 vss vss sky130_fd_pr__nfet_01v8 ad=0.464 pd=3.78 as=0.464 ps=3.78 w=1.6 l=0.15
X36 vss gn1 outp vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X37 outn bb14 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
X38 outp ba13 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
X39 outn gp2 vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X40 vdd ibias ibias vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X41 ba6 t6 bb6 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X42 net_r33_ tb12 vss sky130_fd_pr__res_high_po_0p35 l=50
X43 bb10 net_r30_ vss sky130_fd_pr__res_high_po_0p35 l=50
X44 outp gn1 vss vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X45 tb2 t2 vss vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.15
X46 vsl nb vss vss sky130_fd_pr__nfet_01v8 ad=0.812 pd=6.18 as=0.812 ps=6.18 w=2.8 l=8
X47 outn bb10 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
X48 outn gp2 vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X49 vv gv2 vv vb sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.5
X50 bb12 t12 ba12 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X51 outn gn2 vss vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X52 vdd gp2 outn vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X53 outn bb6 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
X54 fn vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
X55 net_r23_ tb7 vss sky130_fd_pr__res_high_po_0p35 l=50
X56 ba13 net_r35_ vss sky130_fd_pr__res_high_po_0p35 l=50
X57 vr vpf vdd vdd sky130_fd_pr__pfet_01v8 ad=9.28 pd=64.58 as=9.28 ps=64.58 w=32 l=1
X58 vss nb vb vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X59 vss vsh vr vr sky130_fd_pr__pfet_01v8 ad=9.28 pd=64.58 as=9.28 ps=64.58 w=32 l=0.25
X60 vss vsh vr vr sky130_fd_pr__pfet_01v8 ad=9.28 pd=64.58 as=9.28 ps=64.58 w=32 l=0.25
X61 ba2 t2 bb2 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X62 vsh vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
X63 bb11 t11 ba11 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X64 tb5 t5 vmid vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X65 tb12 t12 vmid vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X66 net_r32_ tb11 vss sky130_fd_pr__res_high_po_0p35 l=50
X67 fp gp2 vss sky130_fd_pr__res_high_po_0p35 l=20
X68 vr vsh vss vr sky130_fd_pr__pfet_01v8 ad=9.28 pd=64.58 as=9.28 ps=64.58 w=32 l=0.25
X69 vr vsh vss vr sky130_fd_pr__pfet_01v8 ad=9.28 pd=64.58 as=9.28 ps=64.58 w=32 l=0.25
X70 outp gn1 vss vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X71 vpb vpb vdd vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X72 vdd gp2 outn vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X73 vr gv1 vss sky130_fd_pr__res_high_po_0p69 l=0.5
X74 bb13 net_r36_ vss sky130_fd_pr__res_high_po_0p35 l=50
X75 outp gn1 vss vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X76 vref vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
X77 vtap vss vss sky130_fd_pr__res_high_po_0p35 l=39
X78 bb14 t14 ba14 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X79 vmid vml vss vmid sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=0.15
X80 vdd vpb vref vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X81 dp2 dp2 vdd vdd sky130_fd_pr__pfet_01v8 ad=0.928 pd=6.98 as=0.928 ps=6.98 w=3.2 l=0.15
X82 outp vss sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
X83 vss nb vb vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X84 net_r16_ tb3 vss sky130_fd_pr__res_high_po_0p35 l=50
X85 fn vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
X86 dp1 dp1 vdd vdd sky130_fd_pr__pfet_01v8 ad=0.928 pd=6.98 as=0.928 ps=6.98 w=3.2 l=0.15
X87 vb vbg vdd vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X88 vv gv2 vv vb sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.5
X89 ba3 t3 bb3 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X90 vdd vpf vr vdd sky130_fd_pr__pfet_01v8 ad=9.28 pd=64.58 as=9.28 ps=64.58 w=32 l=1
X91 vss gn1 outp vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X92 vdd vbg vb vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X93 tb3 t3 vss vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.15
X94 ba7 t7 bb7 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X95 outn gn2 vss vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X96 ba11 t11 bb11 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X97 tb7 t7 vmid vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X98 vss vsh vr vr sky130_fd_pr__pfet_01v8 ad=9.28 pd=64.58 as=9.28 ps=64.58 w=32 l=0.25
X99 ba9 t9 bb9 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X100 vv gv1 vv vb sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.5
X101 net_r38_ tb14 vss sky130_fd_pr__res_high_po_0p35 l=50
X102 vpr nb vss vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=1
X103 bb0 net_r10_ vss sky130_fd_pr__res_high_po_0p35 l=50
X104 vdd gp2 outn vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X105 vdd vbg vb vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X106 net_r35_ tb13 vss sky130_fd_pr__res_high_po_0p35 l=50
X107 ba11 net_r31_ vss sky130_fd_pr__res_high_po_0p35 l=50
X108 net_r19_ tb5 vss sky130_fd_pr__res_high_po_0p35 l=50
X109 vmid vpb vdd vdd sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=1
X110 bb9 t9 ba9 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X111 ba8 t8 bb8 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X112 vss nb vb vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X113 dn2 dn2 vss vss sky130_fd_pr__nfet_01v8 ad=0.464 pd=3.78 as=0.464 ps=3.78 w=1.6 l=0.15
X114 vref ibias vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=2
X115 vv gv1 vv vb sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.5
X116 vpr nb vss vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=1
X117 vv gv1 vv vb sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.5
X118 vb vbg vdd vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X119 outn gp2 vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X120 dp2 fp vss sky130_fd_pr__res_high_po_0p35 l=53
X121 dp2 nb vss vss sky130_fd_pr__nfet_01v8 ad=0.377 pd=3.18 as=0.377 ps=3.18 w=1.3 l=1
X122 outn gn2 vss vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X123 vb vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
X124 vdd vpb vmid vdd sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=1
X125 vdd gp2 outn vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X126 outn bb2 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
X127 vml nb vss vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=4
X128 vss vml vmid vmid sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=0.15
X129 ba0 net_r9_ vss sky130_fd_pr__res_high_po_0p35 l=50
X130 outp ba1 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
X131 vml vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X132 bb4 net_r18_ vss sky130_fd_pr__res_high_po_0p35 l=50
X133 net_r3_ vsh vss sky130_fd_pr__res_high_po_0p35 l=40
X134 outp gp1 vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X135 bb6 net_r22_ vss sky130_fd_pr__res_high_po_0p35 l=50
X136 vr vsh vss vr sky130_fd_pr__pfet_01v8 ad=9.28 pd=64.58 as=9.28 ps=64.58 w=32 l=0.25
X137 bb5 t5 ba5 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X138 net_r20_ tb5 vss sky130_fd_pr__res_high_po_0p35 l=50
X139 tb4 t4 vss vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.15
X140 vss gn1 outp vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X141 vv gv2 vv vb sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.5
X142 outp ba5 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
X143 net_r10_ tb0 vss sky130_fd_pr__res_high_po_0p35 l=50
X144 vtap vref vref vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.5
X145 ba6 t6 bb6 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X146 outn bb7 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
X147 vdd fp sky130_fd_pr__cap_mim_m3_1 w=25 l=25
X148 vv gv2 vv vb sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.5
X149 bb1 t1 ba1 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X150 outp gp1 vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X151 vdd vpf vr vdd sky130_fd_pr__pfet_01v8 ad=9.28 pd=64.58 as=9.28 ps=64.58 w=32 l=1
X152 net_r28_ tb9 vss sky130_fd_pr__res_high_po_0p35 l=50
X153 vdd gp1 outp vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X154 outp gp1 vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X155 vss vsh vr vr sky130_fd_pr__pfet_01v8 ad=9.28 pd=64.58 as=9.28 ps=64.58 w=32 l=0.25
X156 bb9 net_r28_ vss sky130_fd_pr__res_high_po_0p35 l=50
X157 ba1 t1 bb1 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X158 dn1 net_r0_ vss sky130_fd_pr__res_high_po_0p35 l=40
X159 outn gn2 vss vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X160 net_r34_ tb12 vss sky130_fd_pr__res_high_po_0p35 l=50
X161 bb3 t3 ba3 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X162 vdd gp1 outp vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X163 vr vsh vss vr sky130_fd_pr__pfet_01v8 ad=9.28 pd=64.58 as=9.28 ps=64.58 w=32 l=0.25
X164 vr vpf vdd vdd sky130_fd_pr__pfet_01v8 ad=9.28 pd=64.58 as=9.28 ps=64.58 w=32 l=1
X165 outp gp2 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
X166 ba3 net_r15_ vss sky130_fd_pr__res_high_po_0p35 l=50
X167 net_r24_ tb7 vss sky130_fd_pr__res_high_po_0p35 l=50
X168 bb2 net_r14_ vss sky130_fd_pr__res_high_po_0p35 l=50
X169 vpr vpr vdd vdd sky130_fd_pr__pfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=1
X170 vr vsh vss vr sky130_fd_pr__pfet_01v8 ad=9.28 pd=64.58 as=9.28 ps=64.58 w=32 l=0.25
X171 bb6 t6 ba6 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X172 net_r26_ tb8 vss sky130_fd_pr__res_high_po_0p35 l=50
X173 outp gv1 sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
X174 vr vsh vss vr sky130_fd_pr__pfet_01v8 ad=9.28 pd=64.58 as=9.28 ps=64.58 w=32 l=0.25
X175 ba13 t13 bb13 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X176 vv gv2 vv vb sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.5
X177 tb6 t6 vss vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.15
X178 outp gp1 vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X179 vdd vpf sky130_fd_pr__cap_mim_m3_1 w=25 l=25
X180 net_r37_ tb14 vss sky130_fd_pr__res_high_po_0p35 l=50
X181 vdd vbg vb vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X182 vml vml vmtap vmtap sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
X183 ba6 net_r21_ vss sky130_fd_pr__res_high_po_0p35 l=50
X184 bb13 t13 ba13 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X185 vdd gp2 outn vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X186 outp ba9 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
X187 ba12 net_r33_ vss sky130_fd_pr__res_high_po_0p35 l=50
X188 outn gp2 vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X189 vss vsh vr vr sky130_fd_pr__pfet_01v8 ad=9.28 pd=64.58 as=9.28 ps=64.58 w=32 l=0.25
X190 vv gv2 vv vb sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.5
X191 vr vpf vdd vdd sky130_fd_pr__pfet_01v8 ad=9.28 pd=64.58 as=9.28 ps=64.58 w=32 l=1
X192 vv gv1 vv vb sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.5
X193 vdd fp sky130_fd_pr__cap_mim_m3_1 w=25 l=25
X194 vdd gp2 outn vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X195 vr vpf vdd vdd sky130_fd_pr__pfet_01v8 ad=9.28 pd=64.58 as=9.28 ps=64.58 w=32 l=1
X196 vss gn1 outp vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X197 outp ba14 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
X198 ba12 t12 bb12 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X199 ba3 t3 bb3 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X200 vv gv1 vv vb sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.5
X201 vdd net_r7_ vss sky130_fd_pr__res_high_po_0p35 l=50
X202 outp gp1 vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X203 outn bb1 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
X204 net_r0_ fn vss sky130_fd_pr__res_high_po_0p35 l=40
X205 vdd gp1 outp vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X206 outp ba10 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
X207 bb8 net_r26_ vss sky130_fd_pr__res_high_po_0p35 l=50
X208 vmid vml vss vmid sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=0.15
X209 vdd vpf vr vdd sky130_fd_pr__pfet_01v8 ad=9.28 pd=64.58 as=9.28 ps=64.58 w=32 l=1
X210 vss vsh vr vr sky130_fd_pr__pfet_01v8 ad=9.28 pd=64.58 as=9.28 ps=64.58 w=32 l=0.25
X211 outn bb9 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
X212 vss vsh vr vr sky130_fd_pr__pfet_01v8 ad=9.28 pd=64.58 as=9.28 ps=64.58 w=32 l=0.25
X213 tb7 t7 vss vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.15
X214 nb ibias vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X215 vdd vpf vr vdd sky130_fd_pr__pfet_01v8 ad=9.28 pd=64.58 as=9.28 ps=64.58 w=32 l=1
X216 bb8 t8 ba8 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X217 net_r2_ vtap vss sky130_fd_pr__res_high_po_0p35 l=30.5
X218 vdd gp1 outp vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X219 ba4 t4 bb4 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X220 vdd gp2 outn vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X221 net_r11_ tb1 vss sky130_fd_pr__res_high_po_0p35 l=50
X222 tb1 t1 vss vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.15
X223 vb nb vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X224 ba14 net_r37_ vss sky130_fd_pr__res_high_po_0p35 l=50
X225 vv gv1 vv vb sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.5
X226 vpr nb vss vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=1
X227 bb11 net_r32_ vss sky130_fd_pr__res_high_po_0p35 l=50
X228 vv gv1 vv vb sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.5
X229 vss vsh vr vr sky130_fd_pr__pfet_01v8 ad=9.28 pd=64.58 as=9.28 ps=64.58 w=32 l=0.25
X230 vb nb vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X231 vv gv2 vv vb sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.5
X232 ba9 net_r27_ vss sky130_fd_pr__res_high_po_0p35 l=50
X233 ba1 t1 bb1 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X234 vv gv2 vv vb sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.5
X235 vref vref vtap vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.5
X236 vss vsh vr vr sky130_fd_pr__pfet_01v8 ad=9.28 pd=64.58 as=9.28 ps=64.58 w=32 l=0.25
X237 bb7 t7 ba7 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X238 ba8 t8 bb8 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X239 vdd net_r2_ vss sky130_fd_pr__res_high_po_0p35 l=30.5
X240 ba14 t14 bb14 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X241 vss gn1 outp vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X242 dp1 nb vss vss sky130_fd_pr__nfet_01v8 ad=0.377 pd=3.18 as=0.377 ps=3.18 w=1.3 l=1
X243 tb3 t3 vmid vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X244 outp ba8 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
X245 outp ba2 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
X246 vdd fp sky130_fd_pr__cap_mim_m3_1 w=25 l=25
X247 vdd gp2 outn vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X248 bb12 t12 ba12 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X249 vdd gp2 outn vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X250 net_r4_ vpf vss sky130_fd_pr__res_high_po_0p35 l=40
X251 vmtap vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
X252 tb8 t8 vmid vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X253 vss gn2 outn vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X254 vdd gp2 outn vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X255 net_r5_ vbg vss sky130_fd_pr__res_high_po_0p35 l=36
X256 vv gv2 vv vb sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.5
X257 tb9 t9 vmid vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X258 net_r6_ vss vss sky130_fd_pr__res_high_po_0p35 l=64
X259 bb3 net_r16_ vss sky130_fd_pr__res_high_po_0p35 l=50
X260 outp gp1 vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X261 ba5 t5 bb5 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X262 outn vss sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
X263 ba4 t4 bb4 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X264 vdd ibias nb vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X265 outn gp2 vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X266 vdd vpf sky130_fd_pr__cap_mim_m3_1 w=25 l=25
X267 tb10 t10 vss vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.15
X268 outp gp1 vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X269 vss gn1 outp vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X270 vpr vpr vdd vdd sky130_fd_pr__pfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=1
X271 vdd gp1 outp vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X272 ba7 t7 bb7 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X273 outp gn1 vss vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X274 bb14 t14 ba14 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X275 outn gn2 vss vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X276 outp ba6 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
X277 outp gp1 vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X278 vdd gp2 outn vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X279 vv gv1 vv vb sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.5
X280 net_r1_ fn vss sky130_fd_pr__res_high_po_0p35 l=40
X281 outp gp1 vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X282 outp gn2 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
X283 tb5 t5 vss vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.15
X284 net_r13_ tb2 vss sky130_fd_pr__res_high_po_0p35 l=50
X285 vdd net_r5_ vss sky130_fd_pr__res_high_po_0p35 l=36
X286 vdd gp1 outp vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X287 vdd vpf vr vdd sky130_fd_pr__pfet_01v8 ad=9.28 pd=64.58 as=9.28 ps=64.58 w=32 l=1
X288 vr vpf vdd vdd sky130_fd_pr__pfet_01v8 ad=9.28 pd=64.58 as=9.28 ps=64.58 w=32 l=1
X289 net_r18_ tb4 vss sky130_fd_pr__res_high_po_0p35 l=50
X290 outp ba3 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
X291 tb11 t11 vmid vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X292 ba5 net_r19_ vss sky130_fd_pr__res_high_po_0p35 l=50
X293 vss gn2 outn vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X294 vb nb vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X295 outn gp2 vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X296 vr vsh vss vr sky130_fd_pr__pfet_01v8 ad=9.28 pd=64.58 as=9.28 ps=64.58 w=32 l=0.25
X297 bb12 net_r34_ vss sky130_fd_pr__res_high_po_0p35 l=50
X298 vdd vpr vpr vdd sky130_fd_pr__pfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=1
X299 vmtap net_r8_ vss sky130_fd_pr__res_high_po_0p35 l=50
X300 outp ba7 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
X301 outn gp2 vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X302 outp gn1 vss vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X303 vdd vpb vpb vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X304 vtap nb vss vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=2
X305 vdd gp2 outn vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X306 net_r9_ tb0 vss sky130_fd_pr__res_high_po_0p35 l=50
X307 vbg net_r6_ vss sky130_fd_pr__res_high_po_0p35 l=64
X308 outp gn1 vss vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X309 vdd fp sky130_fd_pr__cap_mim_m3_1 w=25 l=25
X310 net_r12_ tb1 vss sky130_fd_pr__res_high_po_0p35 l=50
X311 bb1 net_r12_ vss sky130_fd_pr__res_high_po_0p35 l=50
X312 outn gp2 vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X313 outp gp1 vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X314 net_r22_ tb6 vss sky130_fd_pr__res_high_po_0p35 l=50
X315 vdd fp sky130_fd_pr__cap_mim_m3_1 w=25 l=25
X316 vr vpf vdd vdd sky130_fd_pr__pfet_01v8 ad=9.28 pd=64.58 as=9.28 ps=64.58 w=32 l=1
X317 vss nb vpr vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=1
X318 vv gv1 vv vb sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.5
X319 bb2 t2 ba2 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X320 ba2 net_r13_ vss sky130_fd_pr__res_high_po_0p35 l=50
X321 vv gv1 vv vb sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.5
X322 outn gp2 vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X323 vpb nb vss vss sky130_fd_pr__nfet_01v8 ad=0.812 pd=6.18 as=0.812 ps=6.18 w=2.8 l=8
X324 vmid vml vss vmid sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=0.15
X325 vdd vpf vr vdd sky130_fd_pr__pfet_01v8 ad=9.28 pd=64.58 as=9.28 ps=64.58 w=32 l=1
X326 ba7 net_r23_ vss sky130_fd_pr__res_high_po_0p35 l=50
X327 vdd gp2 outn vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X328 outn bb8 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
X329 bb5 net_r20_ vss sky130_fd_pr__res_high_po_0p35 l=50
X330 vr vpf vdd vdd sky130_fd_pr__pfet_01v8 ad=9.28 pd=64.58 as=9.28 ps=64.58 w=32 l=1
X331 tb12 t12 vss vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.15
X332 dn1 ibias vdd vdd sky130_fd_pr__pfet_01v8 ad=0.754 pd=5.78 as=0.754 ps=5.78 w=2.6 l=1
X333 outn gp2 vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X334 bb7 t7 ba7 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X335 fn vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
X336 net_r27_ tb9 vss sky130_fd_pr__res_high_po_0p35 l=50
X337 vb vbg vdd vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X338 vdd gp1 outp vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X339 ba1 net_r11_ vss sky130_fd_pr__res_high_po_0p35 l=50
X340 outn gp2 vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X341 vss nb vpr vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=1
X342 vv gv2 vv vb sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.5
X343 vss gn1 outp vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X344 vr vsh vss vr sky130_fd_pr__pfet_01v8 ad=9.28 pd=64.58 as=9.28 ps=64.58 w=32 l=0.25
X345 bb6 t6 ba6 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X346 vdd vpf vr vdd sky130_fd_pr__pfet_01v8 ad=9.28 pd=64.58 as=9.28 ps=64.58 w=32 l=1
X347 vref vpb vdd vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X348 outn gv2 sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
X349 bb9 t9 ba9 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X350 outn bb12 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
X351 outn bb3 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
X352 vss vsh vr vr sky130_fd_pr__pfet_01v8 ad=9.28 pd=64.58 as=9.28 ps=64.58 w=32 l=0.25
X353 ba12 t12 bb12 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X354 vdd gp1 outp vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X355 tb4 t4 vmid vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X356 vv gv2 vv vb sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.5
X357 vtap vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
X358 vdd gp1 outp vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X359 bb13 t13 ba13 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X360 vv gv2 vv vb sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.5
X361 ba0 t0 bb0 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X362 ba9 t9 bb9 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X363 tb1 t1 vmid vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X364 vss nb vpr vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=1
X365 outn bb5 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
X366 vss vsh vr vr sky130_fd_pr__pfet_01v8 ad=9.28 pd=64.58 as=9.28 ps=64.58 w=32 l=0.25
X367 tb9 t9 vss vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.15
X368 tb0 t0 vss vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.15
X369 net_r31_ tb11 vss sky130_fd_pr__res_high_po_0p35 l=50
X370 vdd gp1 outp vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X371 outp ba4 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
X372 outn gn2 vss vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X373 vv gv1 vv vb sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.5
X374 vbg vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X375 bb14 net_r38_ vss sky130_fd_pr__res_high_po_0p35 l=50
X376 bb7 net_r24_ vss sky130_fd_pr__res_high_po_0p35 l=50
X377 outn gp2 vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X378 ba11 t11 bb11 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X379 vss nb vb vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X380 outn bb11 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
X381 ba14 t14 bb14 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X382 bb1 t1 ba1 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X383 vsl vsl vref vref sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.25
X384 vr gv2 vss sky130_fd_pr__res_high_po_0p69 l=0.5
X385 net_r21_ tb6 vss sky130_fd_pr__res_high_po_0p35 l=50
X386 vr vsh vss vr sky130_fd_pr__pfet_01v8 ad=9.28 pd=64.58 as=9.28 ps=64.58 w=32 l=0.25
X387 vdd vbg vb vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X388 vctrl vv vss sky130_fd_pr__res_high_po_1p41 l=1
X389 ba8 net_r25_ vss sky130_fd_pr__res_high_po_0p35 l=50
X390 outp ba0 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
X391 vdd gp1 outp vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X392 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X393 bb5 t5 ba5 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X394 net_r29_ tb10 vss sky130_fd_pr__res_high_po_0p35 l=50
X395 dn2 ibias vdd vdd sky130_fd_pr__pfet_01v8 ad=0.754 pd=5.78 as=0.754 ps=5.78 w=2.6 l=1
X396 vsh vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
X397 vss nb vpr vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=1
X398 vv gv2 vv vb sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.5
X399 outp ba12 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
X400 vv gv2 vv vb sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.5
X401 vss vsh vr vr sky130_fd_pr__pfet_01v8 ad=9.28 pd=64.58 as=9.28 ps=64.58 w=32 l=0.25
X402 net_r25_ tb8 vss sky130_fd_pr__res_high_po_0p35 l=50
X403 vv gv1 vv vb sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.5
X404 net_r7_ vmtap vss sky130_fd_pr__res_high_po_0p35 l=50
X405 ba4 net_r17_ vss sky130_fd_pr__res_high_po_0p35 l=50
X406 vb vbg vdd vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X407 dn2 net_r1_ vss sky130_fd_pr__res_high_po_0p35 l=40
X408 tb2 t2 vmid vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X409 tb13 t13 vmid vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X410 vmid vpb vdd vdd sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=1
X411 outp gp1 vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X412 tb6 t6 vmid vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X413 vss vml vmid vmid sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=0.15
X414 vdd gp1 outp vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X415 vpr net_r4_ vss sky130_fd_pr__res_high_po_0p35 l=40
X416 outn gn1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
X417 net_r14_ tb2 vss sky130_fd_pr__res_high_po_0p35 l=50
X418 outp ba11 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
X419 bb0 t0 ba0 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X420 outp gp1 vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X421 outn gp2 vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X422 net_r17_ tb4 vss sky130_fd_pr__res_high_po_0p35 l=50
X423 bb10 t10 ba10 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X424 vss vml vmid vmid sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=0.15
X425 vr vsh vss vr sky130_fd_pr__pfet_01v8 ad=9.28 pd=64.58 as=9.28 ps=64.58 w=32 l=0.25
X426 tb0 t0 vmid vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X427 outp gp1 vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X428 vmtap vpb vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X429 vdd gp2 outn vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X430 ba13 t13 bb13 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X431 vref vsl vsl vref sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.25
X432 outn gp2 vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X433 vmid vml vss vmid sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=0.15
X434 vss gn2 outn vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X435 dp1 fp vss sky130_fd_pr__res_high_po_0p35 l=53
X436 vss gn2 outn vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X437 vdd vpf vr vdd sky130_fd_pr__pfet_01v8 ad=9.28 pd=64.58 as=9.28 ps=64.58 w=32 l=1
X438 bb0 t0 ba0 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X439 outn bb0 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
X440 vss gn2 outn vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X441 tb14 t14 vss vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.15
X442 bb2 t2 ba2 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X443 ba2 t2 bb2 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X444 fp gp1 vss sky130_fd_pr__res_high_po_0p35 l=20
X445 vdd gp1 outp vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X446 vdd vpb vmid vdd sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=1
X447 net_r30_ tb10 vss sky130_fd_pr__res_high_po_0p35 l=50
X448 outn gn2 vss vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X449 vv gv1 vv vb sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.5
X450 vss vml vmid vmid sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=0.15
X451 outp gp1 vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X452 vdd fp sky130_fd_pr__cap_mim_m3_1 w=25 l=25
X453 vdd gp1 outp vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X454 vv gv1 vv vb sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.5
X455 vv gv1 vv vb sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.5
X456 outp gp1 vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X457 vss gn2 outn vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X458 fn vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
X459 vb nb vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X460 vss gn2 outn vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X461 ba0 t0 bb0 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X462 vdd vpr vpr vdd sky130_fd_pr__pfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=1
X463 outp gp1 vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X464 net_r8_ vss vss sky130_fd_pr__res_high_po_0p35 l=50
X465 ba10 net_r29_ vss sky130_fd_pr__res_high_po_0p35 l=50
X466 vdd gp1 outp vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X467 outn gn2 vss vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X468 bb3 t3 ba3 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X469 vr vpf vdd vdd sky130_fd_pr__pfet_01v8 ad=9.28 pd=64.58 as=9.28 ps=64.58 w=32 l=1
X470 vdd gp2 outn vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X471 vr vsh vss vr sky130_fd_pr__pfet_01v8 ad=9.28 pd=64.58 as=9.28 ps=64.58 w=32 l=0.25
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
