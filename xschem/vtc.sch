v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -1200 0 0 {name=p_in lab=in}
C {devices/ipin.sym} -400 -1180 0 0 {name=p_clk lab=clk}
C {devices/iopin.sym} -400 -1160 0 0 {name=p_trim lab=trim}
C {devices/opin.sym} -400 -1140 0 0 {name=p_out lab=out}
C {devices/iopin.sym} -400 -1120 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -400 -1100 0 0 {name=p_vss lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN3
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
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=f}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {weak inversion, so that vgs falls fast with temperature} 40 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=R2
W=1
L=600
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 0 170 0 0 {name=l5 sig_type=std_logic lab=f}
C {devices/lab_pin.sym} 0 230 0 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 200 0 0 {name=l7 sig_type=std_logic lab=vss}
T {follower load: about 2 uA, settles in under 12 ns} 40 240 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 400 -200 0 0 {name=R1
W=1
L=84
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 400 -230 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 -170 0 0 {name=l9 sig_type=std_logic lab=trim}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l10 sig_type=std_logic lab=vss}
T {sets the charging current and the delay} 440 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP3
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
C {devices/lab_pin.sym} 420 -30 0 1 {name=l11 sig_type=std_logic lab=trim}
C {devices/lab_pin.sym} 380 0 0 0 {name=l12 sig_type=std_logic lab=f}
C {devices/lab_pin.sym} 420 30 0 1 {name=l13 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 420 0 0 1 {name=l14 sig_type=std_logic lab=trim}
T {own n-well, moderate inversion, 8 um2 because its threshold mismatch reaches the input almost one to one} 440 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 200 0 0 {name=C1
model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X
}
C {devices/lab_pin.sym} 400 170 0 0 {name=l15 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 400 230 0 0 {name=l16 sig_type=std_logic lab=vss}
T {0.6 pF is enough: kT/C reaches the input scaled by headroom over trip voltage, about 0.3} 440 240 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MN1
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
C {devices/lab_pin.sym} 620 170 0 1 {name=l17 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 580 200 0 0 {name=l18 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 620 230 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 200 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MN2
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
C {devices/lab_pin.sym} 820 170 0 1 {name=l21 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 780 200 0 0 {name=l22 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 820 230 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 200 0 1 {name=l24 sig_type=std_logic lab=vss}
T {long and narrow: trips at a higher current density, where its threshold drifts less} 840 240 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 400 0 0 {name=C6
model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X
}
C {devices/lab_pin.sym} 1000 370 0 0 {name=l25 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1000 430 0 0 {name=l26 sig_type=std_logic lab=vss}
T {the charge drawn from the dynamic node sets the threshold noise of MN2 and lifts its trip current} 1040 440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MP1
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
C {devices/lab_pin.sym} 820 -30 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 0 0 0 {name=l28 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 820 30 0 1 {name=l29 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 820 0 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MP4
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
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 0 0 0 {name=l32 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l33 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=MN4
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
C {devices/lab_pin.sym} 1020 170 0 1 {name=l35 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 980 200 0 0 {name=l36 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l38 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MP5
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
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l40 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l41 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MN5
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
C {devices/lab_pin.sym} 1220 170 0 1 {name=l43 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l44 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l46 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MP6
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
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l48 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l49 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=MN6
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
C {devices/lab_pin.sym} 1420 170 0 1 {name=l51 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l52 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l54 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MP7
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
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l56 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l57 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=MN7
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
C {devices/lab_pin.sym} 1620 170 0 1 {name=l59 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l60 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l61 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l62 sig_type=std_logic lab=vss}
C {devices/capa.sym} 0 500 0 0 {name=C2
m=1
value=30f
footprint=1206
device="ceramic capacitor"
}
C {devices/lab_pin.sym} 0 470 0 0 {name=l63 sig_type=std_logic lab=trim}
C {devices/lab_pin.sym} 0 530 0 0 {name=l64 sig_type=std_logic lab=vss}
C {devices/capa.sym} 200 500 0 0 {name=C3
m=1
value=20f
footprint=1206
device="ceramic capacitor"
}
C {devices/lab_pin.sym} 200 470 0 0 {name=l65 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 200 530 0 0 {name=l66 sig_type=std_logic lab=vss}
C {devices/capa.sym} 400 500 0 0 {name=C4
m=1
value=15f
footprint=1206
device="ceramic capacitor"
}
C {devices/lab_pin.sym} 400 470 0 0 {name=l67 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 400 530 0 0 {name=l68 sig_type=std_logic lab=vss}
C {devices/capa.sym} 600 500 0 0 {name=C5
m=1
value=10f
footprint=1206
device="ceramic capacitor"
}
C {devices/lab_pin.sym} 600 470 0 0 {name=l69 sig_type=std_logic lab=f}
C {devices/lab_pin.sym} 600 530 0 0 {name=l70 sig_type=std_logic lab=vss}
T {wire-load estimates} 0 600 0 0 0.3 0.3 {}
