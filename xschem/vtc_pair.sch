v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -1300 0 0 {name=p_ina lab=ina}
C {devices/ipin.sym} -400 -1280 0 0 {name=p_inb lab=inb}
C {devices/ipin.sym} -400 -1260 0 0 {name=p_clk lab=clk}
C {devices/iopin.sym} -400 -1240 0 0 {name=p_v1a lab=v1a}
C {devices/iopin.sym} -400 -1220 0 0 {name=p_v1b lab=v1b}
C {devices/opin.sym} -400 -1200 0 0 {name=p_outa lab=outa}
C {devices/opin.sym} -400 -1180 0 0 {name=p_outb lab=outb}
C {devices/iopin.sym} -400 -1160 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -400 -1140 0 0 {name=p_vss lab=vss}
T {converter a} -200 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN3a
L=0.15
W=200
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=fa}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=ina}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {weak inversion, so that vgs falls fast with temperature} 40 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 700 0 0 {name=R2a1
L=104.78
model=res_high_po_1p41
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 0 670 0 0 {name=l5 sig_type=std_logic lab=fa}
C {devices/lab_pin.sym} 0 730 0 0 {name=l6 sig_type=std_logic lab=r2a1}
C {devices/lab_pin.sym} -20 700 0 0 {name=l7 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 100 700 0 0 {name=R2a2
L=104.78
model=res_high_po_1p41
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 100 670 0 0 {name=l8 sig_type=std_logic lab=r2a1}
C {devices/lab_pin.sym} 100 730 0 0 {name=l9 sig_type=std_logic lab=r2a2}
C {devices/lab_pin.sym} 80 700 0 0 {name=l10 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 700 0 0 {name=R2a3
L=104.78
model=res_high_po_1p41
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 200 670 0 0 {name=l11 sig_type=std_logic lab=r2a2}
C {devices/lab_pin.sym} 200 730 0 0 {name=l12 sig_type=std_logic lab=r2a3}
C {devices/lab_pin.sym} 180 700 0 0 {name=l13 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 300 700 0 0 {name=R2a4
L=104.78
model=res_high_po_1p41
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 300 670 0 0 {name=l14 sig_type=std_logic lab=r2a3}
C {devices/lab_pin.sym} 300 730 0 0 {name=l15 sig_type=std_logic lab=r2a4}
C {devices/lab_pin.sym} 280 700 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 700 0 0 {name=R2a5
L=104.78
model=res_high_po_1p41
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 400 670 0 0 {name=l17 sig_type=std_logic lab=r2a4}
C {devices/lab_pin.sym} 400 730 0 0 {name=l18 sig_type=std_logic lab=r2a5}
C {devices/lab_pin.sym} 380 700 0 0 {name=l19 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 500 700 0 0 {name=R2a6
L=104.78
model=res_high_po_1p41
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 500 670 0 0 {name=l20 sig_type=std_logic lab=r2a5}
C {devices/lab_pin.sym} 500 730 0 0 {name=l21 sig_type=std_logic lab=r2a6}
C {devices/lab_pin.sym} 480 700 0 0 {name=l22 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 700 0 0 {name=R2a7
L=104.78
model=res_high_po_1p41
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 600 670 0 0 {name=l23 sig_type=std_logic lab=r2a6}
C {devices/lab_pin.sym} 600 730 0 0 {name=l24 sig_type=std_logic lab=r2a7}
C {devices/lab_pin.sym} 580 700 0 0 {name=l25 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 700 700 0 0 {name=R2a8
L=104.78
model=res_high_po_1p41
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 700 670 0 0 {name=l26 sig_type=std_logic lab=r2a7}
C {devices/lab_pin.sym} 700 730 0 0 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 700 0 0 {name=l28 sig_type=std_logic lab=vss}
T {follower load, about 2 uA, settles in under 12 ns. Eight 1.41 um segments, interleaved with the other side, give 195 kOhm at twice the area of a 1 um wide body} 0 750 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 -300 0 0 {name=R1a1
L=28.82
model=res_high_po_1p41
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 0 -330 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 -270 0 0 {name=l30 sig_type=std_logic lab=r1a1}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l31 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 100 -300 0 0 {name=R1a2
L=28.82
model=res_high_po_1p41
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 100 -330 0 0 {name=l32 sig_type=std_logic lab=r1a1}
C {devices/lab_pin.sym} 100 -270 0 0 {name=l33 sig_type=std_logic lab=r1a2}
C {devices/lab_pin.sym} 80 -300 0 0 {name=l34 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 -300 0 0 {name=R1a3
L=28.82
model=res_high_po_1p41
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 200 -330 0 0 {name=l35 sig_type=std_logic lab=r1a2}
C {devices/lab_pin.sym} 200 -270 0 0 {name=l36 sig_type=std_logic lab=r1a3}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l37 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 300 -300 0 0 {name=R1a4
L=28.82
model=res_high_po_1p41
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 300 -330 0 0 {name=l38 sig_type=std_logic lab=r1a3}
C {devices/lab_pin.sym} 300 -270 0 0 {name=l39 sig_type=std_logic lab=v1a}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l40 sig_type=std_logic lab=vss}
T {sets the charging current and the delay. Four 1.41 um segments, interleaved with the other side, give 27.7 kOhm at twice the area of a 1 um wide body} 0 -250 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP3a
L=1
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 30 0 1 {name=l41 sig_type=std_logic lab=rampa}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l42 sig_type=std_logic lab=v1a}
C {devices/lab_pin.sym} 380 0 0 0 {name=l43 sig_type=std_logic lab=fa}
C {devices/lab_pin.sym} 420 0 0 1 {name=l44 sig_type=std_logic lab=v1a}
T {own n-well, moderate inversion, 8 um2 because its threshold mismatch reaches the input almost one to one} 440 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 200 0 0 {name=C1a1
model=cap_mim_m3_1 W=11.98 L=11.98 MF=1 spiceprefix=X
}
C {devices/lab_pin.sym} 400 170 0 0 {name=l45 sig_type=std_logic lab=rampa}
C {devices/lab_pin.sym} 400 230 0 0 {name=l46 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 200 0 0 {name=C1a2
model=cap_mim_m3_1 W=11.98 L=11.98 MF=1 spiceprefix=X
}
C {devices/lab_pin.sym} 500 170 0 0 {name=l47 sig_type=std_logic lab=rampa}
C {devices/lab_pin.sym} 500 230 0 0 {name=l48 sig_type=std_logic lab=vss}
T {0.6 pF is enough because kT/C reaches the input scaled by headroom over trip voltage (about 0.3). Two units each, for a common centroid with the other side} 400 250 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=MN1a
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 170 0 1 {name=l49 sig_type=std_logic lab=rampa}
C {devices/lab_pin.sym} 720 230 0 1 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 200 0 0 {name=l51 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 720 200 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=MN2a
L=8
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 170 0 1 {name=l53 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 920 230 0 1 {name=l54 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 880 200 0 0 {name=l55 sig_type=std_logic lab=rampa}
C {devices/lab_pin.sym} 920 200 0 1 {name=l56 sig_type=std_logic lab=vss}
T {long and narrow, so it trips at a higher current density, where its threshold drifts less} 940 240 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 400 0 0 {name=C6a
model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X
}
C {devices/lab_pin.sym} 1100 370 0 0 {name=l57 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 1100 430 0 0 {name=l58 sig_type=std_logic lab=vss}
T {the charge drawn from the dynamic node sets the threshold noise of MN2 and lifts its trip current. The kit's smallest MIM, because the long first inverter adds about 27 fF of gate} 1140 440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MP1a
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 30 0 1 {name=l59 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 0 0 0 {name=l61 sig_type=std_logic lab=clkba}
C {devices/lab_pin.sym} 920 0 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=MP4a
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l63 sig_type=std_logic lab=clkba}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l65 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 200 0 0 {name=MN4a
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 170 0 1 {name=l67 sig_type=std_logic lab=clkba}
C {devices/lab_pin.sym} 1120 230 0 1 {name=l68 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l69 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1120 200 0 1 {name=l70 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=MP5a
L=0.6
W=3.36
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l71 sig_type=std_logic lab=ya}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l73 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=MN5a
L=0.6
W=1.68
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 170 0 1 {name=l75 sig_type=std_logic lab=ya}
C {devices/lab_pin.sym} 1320 230 0 1 {name=l76 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l77 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 1320 200 0 1 {name=l78 sig_type=std_logic lab=vss}
T {first inverter on the slowly falling drain: its threshold mismatch sets the level at which the drain is read and so an offset that grows with temperature. 0.6 um long at the old W/L for 16 times the area} 1340 290 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MP6a
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l79 sig_type=std_logic lab=za}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l81 sig_type=std_logic lab=ya}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=MN6a
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 170 0 1 {name=l83 sig_type=std_logic lab=za}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l84 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l85 sig_type=std_logic lab=ya}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l86 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 0 0 0 {name=MP7a
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l87 sig_type=std_logic lab=outa}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l89 sig_type=std_logic lab=za}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l90 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 200 0 0 {name=MN7a
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 170 0 1 {name=l91 sig_type=std_logic lab=outa}
C {devices/lab_pin.sym} 1720 230 0 1 {name=l92 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1680 200 0 0 {name=l93 sig_type=std_logic lab=za}
C {devices/lab_pin.sym} 1720 200 0 1 {name=l94 sig_type=std_logic lab=vss}
T {converter b} -200 1200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MN3b
L=0.15
W=200
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l96 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l97 sig_type=std_logic lab=inb}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l98 sig_type=std_logic lab=vss}
T {weak inversion, so that vgs falls fast with temperature} 40 1640 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 2300 0 0 {name=R2b1
L=104.78
model=res_high_po_1p41
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 0 2270 0 0 {name=l99 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 0 2330 0 0 {name=l100 sig_type=std_logic lab=r2b1}
C {devices/lab_pin.sym} -20 2300 0 0 {name=l101 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 100 2300 0 0 {name=R2b2
L=104.78
model=res_high_po_1p41
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 100 2270 0 0 {name=l102 sig_type=std_logic lab=r2b1}
C {devices/lab_pin.sym} 100 2330 0 0 {name=l103 sig_type=std_logic lab=r2b2}
C {devices/lab_pin.sym} 80 2300 0 0 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 2300 0 0 {name=R2b3
L=104.78
model=res_high_po_1p41
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 200 2270 0 0 {name=l105 sig_type=std_logic lab=r2b2}
C {devices/lab_pin.sym} 200 2330 0 0 {name=l106 sig_type=std_logic lab=r2b3}
C {devices/lab_pin.sym} 180 2300 0 0 {name=l107 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 300 2300 0 0 {name=R2b4
L=104.78
model=res_high_po_1p41
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 300 2270 0 0 {name=l108 sig_type=std_logic lab=r2b3}
C {devices/lab_pin.sym} 300 2330 0 0 {name=l109 sig_type=std_logic lab=r2b4}
C {devices/lab_pin.sym} 280 2300 0 0 {name=l110 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 2300 0 0 {name=R2b5
L=104.78
model=res_high_po_1p41
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 400 2270 0 0 {name=l111 sig_type=std_logic lab=r2b4}
C {devices/lab_pin.sym} 400 2330 0 0 {name=l112 sig_type=std_logic lab=r2b5}
C {devices/lab_pin.sym} 380 2300 0 0 {name=l113 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 500 2300 0 0 {name=R2b6
L=104.78
model=res_high_po_1p41
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 500 2270 0 0 {name=l114 sig_type=std_logic lab=r2b5}
C {devices/lab_pin.sym} 500 2330 0 0 {name=l115 sig_type=std_logic lab=r2b6}
C {devices/lab_pin.sym} 480 2300 0 0 {name=l116 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 2300 0 0 {name=R2b7
L=104.78
model=res_high_po_1p41
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 600 2270 0 0 {name=l117 sig_type=std_logic lab=r2b6}
C {devices/lab_pin.sym} 600 2330 0 0 {name=l118 sig_type=std_logic lab=r2b7}
C {devices/lab_pin.sym} 580 2300 0 0 {name=l119 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 700 2300 0 0 {name=R2b8
L=104.78
model=res_high_po_1p41
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 700 2270 0 0 {name=l120 sig_type=std_logic lab=r2b7}
C {devices/lab_pin.sym} 700 2330 0 0 {name=l121 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 2300 0 0 {name=l122 sig_type=std_logic lab=vss}
T {follower load, about 2 uA, settles in under 12 ns. Eight 1.41 um segments, interleaved with the other side, give 195 kOhm at twice the area of a 1 um wide body} 0 2350 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 1300 0 0 {name=R1b1
L=28.82
model=res_high_po_1p41
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 0 1270 0 0 {name=l123 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 1330 0 0 {name=l124 sig_type=std_logic lab=r1b1}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l125 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 100 1300 0 0 {name=R1b2
L=28.82
model=res_high_po_1p41
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 100 1270 0 0 {name=l126 sig_type=std_logic lab=r1b1}
C {devices/lab_pin.sym} 100 1330 0 0 {name=l127 sig_type=std_logic lab=r1b2}
C {devices/lab_pin.sym} 80 1300 0 0 {name=l128 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 1300 0 0 {name=R1b3
L=28.82
model=res_high_po_1p41
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 200 1270 0 0 {name=l129 sig_type=std_logic lab=r1b2}
C {devices/lab_pin.sym} 200 1330 0 0 {name=l130 sig_type=std_logic lab=r1b3}
C {devices/lab_pin.sym} 180 1300 0 0 {name=l131 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 300 1300 0 0 {name=R1b4
L=28.82
model=res_high_po_1p41
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 300 1270 0 0 {name=l132 sig_type=std_logic lab=r1b3}
C {devices/lab_pin.sym} 300 1330 0 0 {name=l133 sig_type=std_logic lab=v1b}
C {devices/lab_pin.sym} 280 1300 0 0 {name=l134 sig_type=std_logic lab=vss}
T {sets the charging current and the delay. Four 1.41 um segments, interleaved with the other side, give 27.7 kOhm at twice the area of a 1 um wide body} 0 1350 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1600 0 0 {name=MP3b
L=1
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 1630 0 1 {name=l135 sig_type=std_logic lab=rampb}
C {devices/lab_pin.sym} 420 1570 0 1 {name=l136 sig_type=std_logic lab=v1b}
C {devices/lab_pin.sym} 380 1600 0 0 {name=l137 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 420 1600 0 1 {name=l138 sig_type=std_logic lab=v1b}
T {own n-well, moderate inversion, 8 um2 because its threshold mismatch reaches the input almost one to one} 440 1640 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1800 0 0 {name=C1b1
model=cap_mim_m3_1 W=11.98 L=11.98 MF=1 spiceprefix=X
}
C {devices/lab_pin.sym} 400 1770 0 0 {name=l139 sig_type=std_logic lab=rampb}
C {devices/lab_pin.sym} 400 1830 0 0 {name=l140 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 1800 0 0 {name=C1b2
model=cap_mim_m3_1 W=11.98 L=11.98 MF=1 spiceprefix=X
}
C {devices/lab_pin.sym} 500 1770 0 0 {name=l141 sig_type=std_logic lab=rampb}
C {devices/lab_pin.sym} 500 1830 0 0 {name=l142 sig_type=std_logic lab=vss}
T {0.6 pF is enough because kT/C reaches the input scaled by headroom over trip voltage (about 0.3). Two units each, for a common centroid with the other side} 400 1850 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1800 0 0 {name=MN1b
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 1770 0 1 {name=l143 sig_type=std_logic lab=rampb}
C {devices/lab_pin.sym} 720 1830 0 1 {name=l144 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 1800 0 0 {name=l145 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 720 1800 0 1 {name=l146 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 1800 0 0 {name=MN2b
L=8
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 1770 0 1 {name=l147 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 920 1830 0 1 {name=l148 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 880 1800 0 0 {name=l149 sig_type=std_logic lab=rampb}
C {devices/lab_pin.sym} 920 1800 0 1 {name=l150 sig_type=std_logic lab=vss}
T {long and narrow, so it trips at a higher current density, where its threshold drifts less} 940 1840 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 2000 0 0 {name=C6b
model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X
}
C {devices/lab_pin.sym} 1100 1970 0 0 {name=l151 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 1100 2030 0 0 {name=l152 sig_type=std_logic lab=vss}
T {the charge drawn from the dynamic node sets the threshold noise of MN2 and lifts its trip current. The kit's smallest MIM, because the long first inverter adds about 27 fF of gate} 1140 2040 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1600 0 0 {name=MP1b
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 1630 0 1 {name=l153 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 920 1570 0 1 {name=l154 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 1600 0 0 {name=l155 sig_type=std_logic lab=clkbb}
C {devices/lab_pin.sym} 920 1600 0 1 {name=l156 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1600 0 0 {name=MP4b
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 1630 0 1 {name=l157 sig_type=std_logic lab=clkbb}
C {devices/lab_pin.sym} 1120 1570 0 1 {name=l158 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1080 1600 0 0 {name=l159 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1120 1600 0 1 {name=l160 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1800 0 0 {name=MN4b
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 1770 0 1 {name=l161 sig_type=std_logic lab=clkbb}
C {devices/lab_pin.sym} 1120 1830 0 1 {name=l162 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1080 1800 0 0 {name=l163 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1120 1800 0 1 {name=l164 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1600 0 0 {name=MP5b
L=0.6
W=3.36
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 1630 0 1 {name=l165 sig_type=std_logic lab=yb}
C {devices/lab_pin.sym} 1320 1570 0 1 {name=l166 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 1600 0 0 {name=l167 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 1320 1600 0 1 {name=l168 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1800 0 0 {name=MN5b
L=0.6
W=1.68
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 1770 0 1 {name=l169 sig_type=std_logic lab=yb}
C {devices/lab_pin.sym} 1320 1830 0 1 {name=l170 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 1800 0 0 {name=l171 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 1320 1800 0 1 {name=l172 sig_type=std_logic lab=vss}
T {first inverter on the slowly falling drain: its threshold mismatch sets the level at which the drain is read and so an offset that grows with temperature. 0.6 um long at the old W/L for 16 times the area} 1340 1890 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1600 0 0 {name=MP6b
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 1630 0 1 {name=l173 sig_type=std_logic lab=zb}
C {devices/lab_pin.sym} 1520 1570 0 1 {name=l174 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 1600 0 0 {name=l175 sig_type=std_logic lab=yb}
C {devices/lab_pin.sym} 1520 1600 0 1 {name=l176 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1800 0 0 {name=MN6b
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 1770 0 1 {name=l177 sig_type=std_logic lab=zb}
C {devices/lab_pin.sym} 1520 1830 0 1 {name=l178 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 1800 0 0 {name=l179 sig_type=std_logic lab=yb}
C {devices/lab_pin.sym} 1520 1800 0 1 {name=l180 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1600 0 0 {name=MP7b
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 1630 0 1 {name=l181 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 1720 1570 0 1 {name=l182 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1680 1600 0 0 {name=l183 sig_type=std_logic lab=zb}
C {devices/lab_pin.sym} 1720 1600 0 1 {name=l184 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1800 0 0 {name=MN7b
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 1770 0 1 {name=l185 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 1720 1830 0 1 {name=l186 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1680 1800 0 0 {name=l187 sig_type=std_logic lab=zb}
C {devices/lab_pin.sym} 1720 1800 0 1 {name=l188 sig_type=std_logic lab=vss}
