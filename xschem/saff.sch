v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -1200 0 0 {name=p_clk lab=clk}
C {devices/ipin.sym} -400 -1180 0 0 {name=p_d lab=d}
C {devices/ipin.sym} -400 -1160 0 0 {name=p_db lab=db}
C {devices/opin.sym} -400 -1140 0 0 {name=p_q lab=q}
C {devices/opin.sym} -400 -1120 0 0 {name=p_qb lab=qb}
C {devices/iopin.sym} -400 -1100 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -400 -1080 0 0 {name=p_vss lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MN0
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
C {devices/lab_pin.sym} 420 570 0 1 {name=l1 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 380 600 0 0 {name=l2 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 420 630 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 600 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MN1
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
C {devices/lab_pin.sym} 220 370 0 1 {name=l5 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 180 400 0 0 {name=l6 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 220 430 0 1 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 220 400 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MN2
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
C {devices/lab_pin.sym} 620 370 0 1 {name=l9 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 580 400 0 0 {name=l10 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 620 430 0 1 {name=l11 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 620 400 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MN3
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
C {devices/lab_pin.sym} 220 170 0 1 {name=l13 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 180 200 0 0 {name=l14 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 220 230 0 1 {name=l15 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 220 200 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MN4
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
C {devices/lab_pin.sym} 620 170 0 1 {name=l17 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 580 200 0 0 {name=l18 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 620 230 0 1 {name=l19 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 620 200 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MN5
L=4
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
C {devices/lab_pin.sym} 20 370 0 1 {name=l21 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} -20 400 0 0 {name=l22 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 20 430 0 1 {name=l23 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 400 0 1 {name=l24 sig_type=std_logic lab=vss}
T {weak keepers: hold the decision when d and db change while clk is still high, too weak to race the input pair} 40 440 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MN6
L=4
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
C {devices/lab_pin.sym} 820 370 0 1 {name=l25 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 780 400 0 0 {name=l26 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 820 430 0 1 {name=l27 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 820 400 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MP3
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 0 0 0 {name=l30 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 220 30 0 1 {name=l31 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 220 0 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MP4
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 0 0 0 {name=l34 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 620 30 0 1 {name=l35 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 620 0 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l38 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 20 30 0 1 {name=l39 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 20 0 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MP2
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
C {devices/lab_pin.sym} 820 -30 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 0 0 0 {name=l42 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 820 30 0 1 {name=l43 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 820 0 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -200 300 0 0 {name=MP5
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
C {devices/lab_pin.sym} -180 270 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -220 300 0 0 {name=l46 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} -180 330 0 1 {name=l47 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} -180 300 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 300 0 0 {name=MP6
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
C {devices/lab_pin.sym} 1020 270 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 300 0 0 {name=l50 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1020 330 0 1 {name=l51 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 1020 300 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=MP7a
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
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l54 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l55 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=MP7b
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
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l58 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l59 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 200 0 0 {name=MN7a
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 170 0 1 {name=l61 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l62 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1120 230 0 1 {name=l63 sig_type=std_logic lab=n7}
C {devices/lab_pin.sym} 1120 200 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 400 0 0 {name=MN7b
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 370 0 1 {name=l65 sig_type=std_logic lab=n7}
C {devices/lab_pin.sym} 1080 400 0 0 {name=l66 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1120 430 0 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 400 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MP8a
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
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l70 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l71 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MP8b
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
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l74 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l75 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=MN8a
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 170 0 1 {name=l77 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l78 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l79 sig_type=std_logic lab=n8}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=MN8b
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 370 0 1 {name=l81 sig_type=std_logic lab=n8}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l82 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1620 430 0 1 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 400 0 1 {name=l84 sig_type=std_logic lab=vss}
T {no reset: a testbench starts the latch with .ic on q} 1100 550 0 0 0.3 0.3 {}
