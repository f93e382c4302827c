* cut-down comparator core for the sensitivity tests
.subckt vtc_pair ina inb clk v1a v1b outa outb vdd vss
X1 fa ina vdd vss sky130_fd_pr__nfet_01v8 ad=3.3 pd=20.33 as=3.3 ps=20.33 w=20 l=0.15
X2 vdd ina fa vss sky130_fd_pr__nfet_01v8 ad=3.3 pd=20.33 as=3.3 ps=20.33 w=20 l=0.15
X3 fb inb vdd vss sky130_fd_pr__nfet_01v8 ad=3.3 pd=20.33 as=3.3 ps=20.33 w=20 l=0.15
X4 rampa fa v1a v1a sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=1
X5 rampb fb v1b v1b sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=1
X6 net_a1 v1a vss sky130_fd_pr__res_high_po_1p41 l=28.82
X7 net_a1 vdd vss sky130_fd_pr__res_high_po_1p41 l=28.82
X8 net_b1 v1b vss sky130_fd_pr__res_high_po_1p41 l=28.82
X9 net_b1 vdd vss sky130_fd_pr__res_high_po_1p41 l=28.82
X10 fa net_a2 vss sky130_fd_pr__res_high_po_1p41 l=104.78
X11 net_a2 vss vss sky130_fd_pr__res_high_po_1p41 l=0.10478k
X12 fb vss vss sky130_fd_pr__res_high_po_1p41 l=2.5k
X13 rampa vss sky130_fd_pr__cap_mim_m3_1 l=11.98 w=11.98
X14 rampb vss sky130_fd_pr__cap_mim_m3_1 l=11.98 w=11.98
X15 xa rampa vss vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=8
X16 xb rampb vss vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=8
X17 xa vss sky130_fd_pr__cap_mim_m3_1 l=4 w=4
C1 rampa vss 12.5f
.ends vtc_pair

.subckt saff clk d db q qb vdd vss
X1 tail d sn vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X2 sp db tail vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
.ends saff

.subckt trimdac trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 cal outa outb vdd vss
X0 cell7 bias vss vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.58 as=0.435 ps=3.58 w=1.5 l=14 mult=128 m=128
X1 bias bias vss vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.58 as=0.435 ps=3.58 w=1.5 l=14 mult=64 m=64
.ends trimdac
