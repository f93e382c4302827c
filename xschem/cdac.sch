v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 0 0 0 {name=p1 lab=top}
C {devices/iopin.sym} -600 40 0 0 {name=p2 lab=bot10}
C {devices/iopin.sym} -600 80 0 0 {name=p3 lab=bot9}
C {devices/iopin.sym} -600 120 0 0 {name=p4 lab=bot8}
C {devices/iopin.sym} -600 160 0 0 {name=p5 lab=bot7}
C {devices/iopin.sym} -600 200 0 0 {name=p6 lab=bot6}
C {devices/iopin.sym} -600 240 0 0 {name=p7 lab=bot5}
C {devices/iopin.sym} -600 280 0 0 {name=p8 lab=bot4}
C {devices/iopin.sym} -600 320 0 0 {name=p9 lab=bot3}
C {devices/iopin.sym} -600 360 0 0 {name=p10 lab=bot2}
C {devices/iopin.sym} -600 400 0 0 {name=p11 lab=bot1}
C {devices/iopin.sym} -600 440 0 0 {name=p12 lab=bot0}
C {devices/ipin.sym} -600 480 0 0 {name=p13 lab=code9}
C {devices/ipin.sym} -600 520 0 0 {name=p14 lab=code8}
C {devices/ipin.sym} -600 560 0 0 {name=p15 lab=code7}
C {devices/ipin.sym} -600 600 0 0 {name=p16 lab=code6}
C {devices/ipin.sym} -600 640 0 0 {name=p17 lab=code5}
C {devices/ipin.sym} -600 680 0 0 {name=p18 lab=code4}
C {devices/ipin.sym} -600 720 0 0 {name=p19 lab=code3}
C {devices/ipin.sym} -600 760 0 0 {name=p20 lab=code2}
C {devices/ipin.sym} -600 800 0 0 {name=p21 lab=code1}
C {devices/ipin.sym} -600 840 0 0 {name=p22 lab=code0}
C {devices/ipin.sym} -600 880 0 0 {name=p23 lab=samp_bot}
C {devices/iopin.sym} -600 920 0 0 {name=p24 lab=vref}
C {devices/iopin.sym} -600 960 0 0 {name=p25 lab=vdd}
C {devices/iopin.sym} -600 1000 0 0 {name=p26 lab=vss}
T {drivers enabled after the sampler has released the bottom plates} -200 -360 0 0 0.3 0.3 {}
C {sky130_stdcells/dlygate4sd3_1.sym} -100 -260 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -140 -260 0 0 {name=l27 sig_type=std_logic lab=samp_bot}
C {devices/lab_pin.sym} -60 -260 0 0 {name=l28 sig_type=std_logic lab=samp_late1}
C {sky130_stdcells/dlygate4sd3_1.sym} 100 -260 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 60 -260 0 0 {name=l29 sig_type=std_logic lab=samp_late1}
C {devices/lab_pin.sym} 140 -260 0 0 {name=l30 sig_type=std_logic lab=samp_late}
C {sky130_stdcells/nor2_1.sym} 300 -260 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 240 -280 0 0 {name=l31 sig_type=std_logic lab=samp_bot}
C {devices/lab_pin.sym} 240 -240 0 0 {name=l32 sig_type=std_logic lab=samp_late}
C {devices/lab_pin.sym} 360 -260 0 0 {name=l33 sig_type=std_logic lab=drive}
C {sky130_stdcells/buf_4.sym} 500 -260 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 460 -260 0 0 {name=l34 sig_type=std_logic lab=drive}
C {devices/lab_pin.sym} 540 -260 0 0 {name=l35 sig_type=std_logic lab=en}
C {sky130_stdcells/inv_4.sym} 700 -260 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 660 -260 0 0 {name=l36 sig_type=std_logic lab=drive}
C {devices/lab_pin.sym} 740 -260 0 0 {name=l37 sig_type=std_logic lab=enb}
T {p and n sides enabled together, so the plates that hold keep up with the plates that move} 900 -300 0 0 0.2 0.2 {}
T {per bit, p to vref and n to vss with non-overlap, both off while samp_bot is high} -200 -60 0 0 0.3 0.3 {}
C {sky130_stdcells/nand3_1.sym} -100 100 0 0 {name=x10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -160 60 0 0 {name=l38 sig_type=std_logic lab=code0}
C {devices/lab_pin.sym} -160 100 0 0 {name=l39 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -160 140 0 0 {name=l40 sig_type=std_logic lab=n_off0}
C {devices/lab_pin.sym} -40 100 0 0 {name=l41 sig_type=std_logic lab=p_gate0}
C {sky130_stdcells/nor3_1.sym} -100 300 0 0 {name=x11 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -160 260 0 0 {name=l42 sig_type=std_logic lab=code0}
C {devices/lab_pin.sym} -160 300 0 0 {name=l43 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} -160 340 0 0 {name=l44 sig_type=std_logic lab=p_on0}
C {devices/lab_pin.sym} -40 300 0 0 {name=l45 sig_type=std_logic lab=n_gate0}
C {sky130_fd_pr/pfet_01v8.sym} 150 -100 0 0 {name=M40
W=0.42
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 170 -130 0 0 {name=l46 sig_type=std_logic lab=n_off0}
C {devices/lab_pin.sym} 130 -100 0 0 {name=l47 sig_type=std_logic lab=n_gate0}
C {devices/lab_pin.sym} 170 -70 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 170 -100 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 150 40 0 0 {name=M41
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 170 10 0 0 {name=l50 sig_type=std_logic lab=n_off0}
C {devices/lab_pin.sym} 130 40 0 0 {name=l51 sig_type=std_logic lab=n_gate0}
C {devices/lab_pin.sym} 170 70 0 0 {name=l52 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 170 40 0 0 {name=l53 sig_type=std_logic lab=vss}
C {sky130_stdcells/inv_1.sym} 150 400 0 0 {name=x13 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 110 400 0 0 {name=l54 sig_type=std_logic lab=p_gate0}
C {devices/lab_pin.sym} 190 400 0 0 {name=l55 sig_type=std_logic lab=p_on0}
C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=M1
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 70 0 0 {name=l56 sig_type=std_logic lab=bot1}
C {devices/lab_pin.sym} 380 100 0 0 {name=l57 sig_type=std_logic lab=p_gate0}
C {devices/lab_pin.sym} 420 130 0 0 {name=l58 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 420 100 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=M2
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 270 0 0 {name=l60 sig_type=std_logic lab=bot1}
C {devices/lab_pin.sym} 380 300 0 0 {name=l61 sig_type=std_logic lab=n_gate0}
C {devices/lab_pin.sym} 420 330 0 0 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 300 0 0 {name=l63 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 650 200 0 0 {name=C1 model=cap_mim_m3_1 W=1.2 L=1.2 MF=1 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {devices/lab_pin.sym} 650 170 0 0 {name=l64 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 650 230 0 0 {name=l65 sig_type=std_logic lab=bot1}
C {devices/capa.sym} 800 200 0 0 {name=C20
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 800 170 0 0 {name=l66 sig_type=std_logic lab=bot1}
C {devices/lab_pin.sym} 800 230 0 0 {name=l67 sig_type=std_logic lab=vss}
C {sky130_stdcells/nand3_1.sym} 1000 100 0 0 {name=x14 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 940 60 0 0 {name=l68 sig_type=std_logic lab=code1}
C {devices/lab_pin.sym} 940 100 0 0 {name=l69 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 940 140 0 0 {name=l70 sig_type=std_logic lab=n_off1}
C {devices/lab_pin.sym} 1060 100 0 0 {name=l71 sig_type=std_logic lab=p_gate1}
C {sky130_stdcells/nor3_1.sym} 1000 300 0 0 {name=x15 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 940 260 0 0 {name=l72 sig_type=std_logic lab=code1}
C {devices/lab_pin.sym} 940 300 0 0 {name=l73 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 940 340 0 0 {name=l74 sig_type=std_logic lab=p_on1}
C {devices/lab_pin.sym} 1060 300 0 0 {name=l75 sig_type=std_logic lab=n_gate1}
C {sky130_fd_pr/pfet_01v8.sym} 1250 -100 0 0 {name=M42
W=0.42
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1270 -130 0 0 {name=l76 sig_type=std_logic lab=n_off1}
C {devices/lab_pin.sym} 1230 -100 0 0 {name=l77 sig_type=std_logic lab=n_gate1}
C {devices/lab_pin.sym} 1270 -70 0 0 {name=l78 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1270 -100 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1250 40 0 0 {name=M43
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1270 10 0 0 {name=l80 sig_type=std_logic lab=n_off1}
C {devices/lab_pin.sym} 1230 40 0 0 {name=l81 sig_type=std_logic lab=n_gate1}
C {devices/lab_pin.sym} 1270 70 0 0 {name=l82 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1270 40 0 0 {name=l83 sig_type=std_logic lab=vss}
C {sky130_stdcells/inv_1.sym} 1250 400 0 0 {name=x17 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1210 400 0 0 {name=l84 sig_type=std_logic lab=p_gate1}
C {devices/lab_pin.sym} 1290 400 0 0 {name=l85 sig_type=std_logic lab=p_on1}
C {sky130_fd_pr/pfet_01v8.sym} 1500 100 0 0 {name=M3
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 70 0 0 {name=l86 sig_type=std_logic lab=bot2}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l87 sig_type=std_logic lab=p_gate1}
C {devices/lab_pin.sym} 1520 130 0 0 {name=l88 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1520 100 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=M4
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 270 0 0 {name=l90 sig_type=std_logic lab=bot2}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l91 sig_type=std_logic lab=n_gate1}
C {devices/lab_pin.sym} 1520 330 0 0 {name=l92 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 300 0 0 {name=l93 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1750 200 0 0 {name=C2 model=cap_mim_m3_1 W=1.2 L=1.2 MF=2 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {devices/lab_pin.sym} 1750 170 0 0 {name=l94 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 1750 230 0 0 {name=l95 sig_type=std_logic lab=bot2}
C {devices/capa.sym} 1900 200 0 0 {name=C21
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1900 170 0 0 {name=l96 sig_type=std_logic lab=bot2}
C {devices/lab_pin.sym} 1900 230 0 0 {name=l97 sig_type=std_logic lab=vss}
C {sky130_stdcells/nand3_1.sym} 2100 100 0 0 {name=x18 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2040 60 0 0 {name=l98 sig_type=std_logic lab=code2}
C {devices/lab_pin.sym} 2040 100 0 0 {name=l99 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 2040 140 0 0 {name=l100 sig_type=std_logic lab=n_off2}
C {devices/lab_pin.sym} 2160 100 0 0 {name=l101 sig_type=std_logic lab=p_gate2}
C {sky130_stdcells/nor3_1.sym} 2100 300 0 0 {name=x19 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2040 260 0 0 {name=l102 sig_type=std_logic lab=code2}
C {devices/lab_pin.sym} 2040 300 0 0 {name=l103 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 2040 340 0 0 {name=l104 sig_type=std_logic lab=p_on2}
C {devices/lab_pin.sym} 2160 300 0 0 {name=l105 sig_type=std_logic lab=n_gate2}
C {sky130_fd_pr/pfet_01v8.sym} 2350 -100 0 0 {name=M44
W=0.42
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2370 -130 0 0 {name=l106 sig_type=std_logic lab=n_off2}
C {devices/lab_pin.sym} 2330 -100 0 0 {name=l107 sig_type=std_logic lab=n_gate2}
C {devices/lab_pin.sym} 2370 -70 0 0 {name=l108 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2370 -100 0 0 {name=l109 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2350 40 0 0 {name=M45
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2370 10 0 0 {name=l110 sig_type=std_logic lab=n_off2}
C {devices/lab_pin.sym} 2330 40 0 0 {name=l111 sig_type=std_logic lab=n_gate2}
C {devices/lab_pin.sym} 2370 70 0 0 {name=l112 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2370 40 0 0 {name=l113 sig_type=std_logic lab=vss}
C {sky130_stdcells/inv_1.sym} 2350 400 0 0 {name=x21 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2310 400 0 0 {name=l114 sig_type=std_logic lab=p_gate2}
C {devices/lab_pin.sym} 2390 400 0 0 {name=l115 sig_type=std_logic lab=p_on2}
C {sky130_fd_pr/pfet_01v8.sym} 2600 100 0 0 {name=M5
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2620 70 0 0 {name=l116 sig_type=std_logic lab=bot3}
C {devices/lab_pin.sym} 2580 100 0 0 {name=l117 sig_type=std_logic lab=p_gate2}
C {devices/lab_pin.sym} 2620 130 0 0 {name=l118 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 2620 100 0 0 {name=l119 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2600 300 0 0 {name=M6
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2620 270 0 0 {name=l120 sig_type=std_logic lab=bot3}
C {devices/lab_pin.sym} 2580 300 0 0 {name=l121 sig_type=std_logic lab=n_gate2}
C {devices/lab_pin.sym} 2620 330 0 0 {name=l122 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2620 300 0 0 {name=l123 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2850 200 0 0 {name=C3 model=cap_mim_m3_1 W=1.2 L=1.2 MF=4 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {devices/lab_pin.sym} 2850 170 0 0 {name=l124 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 2850 230 0 0 {name=l125 sig_type=std_logic lab=bot3}
C {devices/capa.sym} 3000 200 0 0 {name=C22
m=1
value=6f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 3000 170 0 0 {name=l126 sig_type=std_logic lab=bot3}
C {devices/lab_pin.sym} 3000 230 0 0 {name=l127 sig_type=std_logic lab=vss}
C {sky130_stdcells/nand3_1.sym} 3200 100 0 0 {name=x22 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 3140 60 0 0 {name=l128 sig_type=std_logic lab=code3}
C {devices/lab_pin.sym} 3140 100 0 0 {name=l129 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 3140 140 0 0 {name=l130 sig_type=std_logic lab=n_off3}
C {devices/lab_pin.sym} 3260 100 0 0 {name=l131 sig_type=std_logic lab=p_gate3}
C {sky130_stdcells/nor3_1.sym} 3200 300 0 0 {name=x23 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 3140 260 0 0 {name=l132 sig_type=std_logic lab=code3}
C {devices/lab_pin.sym} 3140 300 0 0 {name=l133 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 3140 340 0 0 {name=l134 sig_type=std_logic lab=p_on3}
C {devices/lab_pin.sym} 3260 300 0 0 {name=l135 sig_type=std_logic lab=n_gate3}
C {sky130_fd_pr/pfet_01v8.sym} 3450 -100 0 0 {name=M46
W=0.42
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3470 -130 0 0 {name=l136 sig_type=std_logic lab=n_off3}
C {devices/lab_pin.sym} 3430 -100 0 0 {name=l137 sig_type=std_logic lab=n_gate3}
C {devices/lab_pin.sym} 3470 -70 0 0 {name=l138 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3470 -100 0 0 {name=l139 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3450 40 0 0 {name=M47
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3470 10 0 0 {name=l140 sig_type=std_logic lab=n_off3}
C {devices/lab_pin.sym} 3430 40 0 0 {name=l141 sig_type=std_logic lab=n_gate3}
C {devices/lab_pin.sym} 3470 70 0 0 {name=l142 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3470 40 0 0 {name=l143 sig_type=std_logic lab=vss}
C {sky130_stdcells/inv_1.sym} 3450 400 0 0 {name=x25 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 3410 400 0 0 {name=l144 sig_type=std_logic lab=p_gate3}
C {devices/lab_pin.sym} 3490 400 0 0 {name=l145 sig_type=std_logic lab=p_on3}
C {sky130_fd_pr/pfet_01v8.sym} 3700 100 0 0 {name=M7
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3720 70 0 0 {name=l146 sig_type=std_logic lab=bot4}
C {devices/lab_pin.sym} 3680 100 0 0 {name=l147 sig_type=std_logic lab=p_gate3}
C {devices/lab_pin.sym} 3720 130 0 0 {name=l148 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 3720 100 0 0 {name=l149 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3700 300 0 0 {name=M8
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3720 270 0 0 {name=l150 sig_type=std_logic lab=bot4}
C {devices/lab_pin.sym} 3680 300 0 0 {name=l151 sig_type=std_logic lab=n_gate3}
C {devices/lab_pin.sym} 3720 330 0 0 {name=l152 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3720 300 0 0 {name=l153 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3950 200 0 0 {name=C4 model=cap_mim_m3_1 W=1.2 L=1.2 MF=8 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {devices/lab_pin.sym} 3950 170 0 0 {name=l154 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 3950 230 0 0 {name=l155 sig_type=std_logic lab=bot4}
C {devices/capa.sym} 4100 200 0 0 {name=C23
m=1
value=6f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 4100 170 0 0 {name=l156 sig_type=std_logic lab=bot4}
C {devices/lab_pin.sym} 4100 230 0 0 {name=l157 sig_type=std_logic lab=vss}
C {sky130_stdcells/nand3_1.sym} 4300 100 0 0 {name=x26 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 4240 60 0 0 {name=l158 sig_type=std_logic lab=code4}
C {devices/lab_pin.sym} 4240 100 0 0 {name=l159 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 4240 140 0 0 {name=l160 sig_type=std_logic lab=n_off4}
C {devices/lab_pin.sym} 4360 100 0 0 {name=l161 sig_type=std_logic lab=p_gate4}
C {sky130_stdcells/nor3_1.sym} 4300 300 0 0 {name=x27 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 4240 260 0 0 {name=l162 sig_type=std_logic lab=code4}
C {devices/lab_pin.sym} 4240 300 0 0 {name=l163 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 4240 340 0 0 {name=l164 sig_type=std_logic lab=p_on4}
C {devices/lab_pin.sym} 4360 300 0 0 {name=l165 sig_type=std_logic lab=n_gate4}
C {sky130_fd_pr/pfet_01v8.sym} 4550 -100 0 0 {name=M48
W=0.42
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4570 -130 0 0 {name=l166 sig_type=std_logic lab=n_off4}
C {devices/lab_pin.sym} 4530 -100 0 0 {name=l167 sig_type=std_logic lab=n_gate4}
C {devices/lab_pin.sym} 4570 -70 0 0 {name=l168 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4570 -100 0 0 {name=l169 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4550 40 0 0 {name=M49
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4570 10 0 0 {name=l170 sig_type=std_logic lab=n_off4}
C {devices/lab_pin.sym} 4530 40 0 0 {name=l171 sig_type=std_logic lab=n_gate4}
C {devices/lab_pin.sym} 4570 70 0 0 {name=l172 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4570 40 0 0 {name=l173 sig_type=std_logic lab=vss}
C {sky130_stdcells/inv_1.sym} 4550 400 0 0 {name=x29 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 4510 400 0 0 {name=l174 sig_type=std_logic lab=p_gate4}
C {devices/lab_pin.sym} 4590 400 0 0 {name=l175 sig_type=std_logic lab=p_on4}
C {sky130_fd_pr/pfet_01v8.sym} 4800 100 0 0 {name=M9
W=0.62
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4820 70 0 0 {name=l176 sig_type=std_logic lab=bot5}
C {devices/lab_pin.sym} 4780 100 0 0 {name=l177 sig_type=std_logic lab=p_gate4}
C {devices/lab_pin.sym} 4820 130 0 0 {name=l178 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 4820 100 0 0 {name=l179 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4800 300 0 0 {name=M10
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4820 270 0 0 {name=l180 sig_type=std_logic lab=bot5}
C {devices/lab_pin.sym} 4780 300 0 0 {name=l181 sig_type=std_logic lab=n_gate4}
C {devices/lab_pin.sym} 4820 330 0 0 {name=l182 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4820 300 0 0 {name=l183 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5050 200 0 0 {name=C5 model=cap_mim_m3_1 W=1.2 L=1.2 MF=16 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {devices/lab_pin.sym} 5050 170 0 0 {name=l184 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 5050 230 0 0 {name=l185 sig_type=std_logic lab=bot5}
C {devices/capa.sym} 5200 200 0 0 {name=C24
m=1
value=8f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 5200 170 0 0 {name=l186 sig_type=std_logic lab=bot5}
C {devices/lab_pin.sym} 5200 230 0 0 {name=l187 sig_type=std_logic lab=vss}
C {sky130_stdcells/nand3_1.sym} -100 900 0 0 {name=x30 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -160 860 0 0 {name=l188 sig_type=std_logic lab=code5}
C {devices/lab_pin.sym} -160 900 0 0 {name=l189 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -160 940 0 0 {name=l190 sig_type=std_logic lab=n_off5}
C {devices/lab_pin.sym} -40 900 0 0 {name=l191 sig_type=std_logic lab=p_gate5}
C {sky130_stdcells/nor3_1.sym} -100 1100 0 0 {name=x31 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -160 1060 0 0 {name=l192 sig_type=std_logic lab=code5}
C {devices/lab_pin.sym} -160 1100 0 0 {name=l193 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} -160 1140 0 0 {name=l194 sig_type=std_logic lab=p_on5}
C {devices/lab_pin.sym} -40 1100 0 0 {name=l195 sig_type=std_logic lab=n_gate5}
C {sky130_fd_pr/pfet_01v8.sym} 150 700 0 0 {name=M50
W=0.42
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 170 670 0 0 {name=l196 sig_type=std_logic lab=n_off5}
C {devices/lab_pin.sym} 130 700 0 0 {name=l197 sig_type=std_logic lab=n_gate5}
C {devices/lab_pin.sym} 170 730 0 0 {name=l198 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 170 700 0 0 {name=l199 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 150 840 0 0 {name=M51
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 170 810 0 0 {name=l200 sig_type=std_logic lab=n_off5}
C {devices/lab_pin.sym} 130 840 0 0 {name=l201 sig_type=std_logic lab=n_gate5}
C {devices/lab_pin.sym} 170 870 0 0 {name=l202 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 170 840 0 0 {name=l203 sig_type=std_logic lab=vss}
C {sky130_stdcells/inv_1.sym} 150 1200 0 0 {name=x33 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 110 1200 0 0 {name=l204 sig_type=std_logic lab=p_gate5}
C {devices/lab_pin.sym} 190 1200 0 0 {name=l205 sig_type=std_logic lab=p_on5}
C {sky130_fd_pr/pfet_01v8.sym} 400 900 0 0 {name=M11
W=1.25
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 870 0 0 {name=l206 sig_type=std_logic lab=bot6}
C {devices/lab_pin.sym} 380 900 0 0 {name=l207 sig_type=std_logic lab=p_gate5}
C {devices/lab_pin.sym} 420 930 0 0 {name=l208 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 420 900 0 0 {name=l209 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1100 0 0 {name=M12
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 1070 0 0 {name=l210 sig_type=std_logic lab=bot6}
C {devices/lab_pin.sym} 380 1100 0 0 {name=l211 sig_type=std_logic lab=n_gate5}
C {devices/lab_pin.sym} 420 1130 0 0 {name=l212 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 1100 0 0 {name=l213 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 650 1000 0 0 {name=C6 model=cap_mim_m3_1 W=1.2 L=1.2 MF=32 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {devices/lab_pin.sym} 650 970 0 0 {name=l214 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 650 1030 0 0 {name=l215 sig_type=std_logic lab=bot6}
C {devices/capa.sym} 800 1000 0 0 {name=C25
m=1
value=11f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 800 970 0 0 {name=l216 sig_type=std_logic lab=bot6}
C {devices/lab_pin.sym} 800 1030 0 0 {name=l217 sig_type=std_logic lab=vss}
C {sky130_stdcells/nand3_1.sym} 1000 900 0 0 {name=x34 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 940 860 0 0 {name=l218 sig_type=std_logic lab=code6}
C {devices/lab_pin.sym} 940 900 0 0 {name=l219 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 940 940 0 0 {name=l220 sig_type=std_logic lab=n_off6}
C {devices/lab_pin.sym} 1060 900 0 0 {name=l221 sig_type=std_logic lab=p_gate6}
C {sky130_stdcells/nor3_1.sym} 1000 1100 0 0 {name=x35 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 940 1060 0 0 {name=l222 sig_type=std_logic lab=code6}
C {devices/lab_pin.sym} 940 1100 0 0 {name=l223 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 940 1140 0 0 {name=l224 sig_type=std_logic lab=p_on6}
C {devices/lab_pin.sym} 1060 1100 0 0 {name=l225 sig_type=std_logic lab=n_gate6}
C {sky130_fd_pr/pfet_01v8.sym} 1250 700 0 0 {name=M52
W=0.42
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1270 670 0 0 {name=l226 sig_type=std_logic lab=n_off6}
C {devices/lab_pin.sym} 1230 700 0 0 {name=l227 sig_type=std_logic lab=n_gate6}
C {devices/lab_pin.sym} 1270 730 0 0 {name=l228 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1270 700 0 0 {name=l229 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1250 840 0 0 {name=M53
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1270 810 0 0 {name=l230 sig_type=std_logic lab=n_off6}
C {devices/lab_pin.sym} 1230 840 0 0 {name=l231 sig_type=std_logic lab=n_gate6}
C {devices/lab_pin.sym} 1270 870 0 0 {name=l232 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1270 840 0 0 {name=l233 sig_type=std_logic lab=vss}
C {sky130_stdcells/inv_1.sym} 1250 1200 0 0 {name=x37 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1210 1200 0 0 {name=l234 sig_type=std_logic lab=p_gate6}
C {devices/lab_pin.sym} 1290 1200 0 0 {name=l235 sig_type=std_logic lab=p_on6}
C {sky130_fd_pr/pfet_01v8.sym} 1500 900 0 0 {name=M13
W=2.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 870 0 0 {name=l236 sig_type=std_logic lab=bot7}
C {devices/lab_pin.sym} 1480 900 0 0 {name=l237 sig_type=std_logic lab=p_gate6}
C {devices/lab_pin.sym} 1520 930 0 0 {name=l238 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1520 900 0 0 {name=l239 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1100 0 0 {name=M14
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 1070 0 0 {name=l240 sig_type=std_logic lab=bot7}
C {devices/lab_pin.sym} 1480 1100 0 0 {name=l241 sig_type=std_logic lab=n_gate6}
C {devices/lab_pin.sym} 1520 1130 0 0 {name=l242 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 1100 0 0 {name=l243 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1750 1000 0 0 {name=C7 model=cap_mim_m3_1 W=1.2 L=1.2 MF=64 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {devices/lab_pin.sym} 1750 970 0 0 {name=l244 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 1750 1030 0 0 {name=l245 sig_type=std_logic lab=bot7}
C {devices/capa.sym} 1900 1000 0 0 {name=C26
m=1
value=17f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1900 970 0 0 {name=l246 sig_type=std_logic lab=bot7}
C {devices/lab_pin.sym} 1900 1030 0 0 {name=l247 sig_type=std_logic lab=vss}
C {sky130_stdcells/nand3_1.sym} 2100 900 0 0 {name=x38 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2040 860 0 0 {name=l248 sig_type=std_logic lab=code7}
C {devices/lab_pin.sym} 2040 900 0 0 {name=l249 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 2040 940 0 0 {name=l250 sig_type=std_logic lab=n_off7}
C {devices/lab_pin.sym} 2160 900 0 0 {name=l251 sig_type=std_logic lab=p_gate7}
C {sky130_stdcells/nor3_1.sym} 2100 1100 0 0 {name=x39 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2040 1060 0 0 {name=l252 sig_type=std_logic lab=code7}
C {devices/lab_pin.sym} 2040 1100 0 0 {name=l253 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 2040 1140 0 0 {name=l254 sig_type=std_logic lab=p_on7}
C {devices/lab_pin.sym} 2160 1100 0 0 {name=l255 sig_type=std_logic lab=n_gate7}
C {sky130_fd_pr/pfet_01v8.sym} 2350 700 0 0 {name=M54
W=0.42
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2370 670 0 0 {name=l256 sig_type=std_logic lab=n_off7}
C {devices/lab_pin.sym} 2330 700 0 0 {name=l257 sig_type=std_logic lab=n_gate7}
C {devices/lab_pin.sym} 2370 730 0 0 {name=l258 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2370 700 0 0 {name=l259 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2350 840 0 0 {name=M55
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2370 810 0 0 {name=l260 sig_type=std_logic lab=n_off7}
C {devices/lab_pin.sym} 2330 840 0 0 {name=l261 sig_type=std_logic lab=n_gate7}
C {devices/lab_pin.sym} 2370 870 0 0 {name=l262 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2370 840 0 0 {name=l263 sig_type=std_logic lab=vss}
C {sky130_stdcells/inv_1.sym} 2350 1200 0 0 {name=x41 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2310 1200 0 0 {name=l264 sig_type=std_logic lab=p_gate7}
C {devices/lab_pin.sym} 2390 1200 0 0 {name=l265 sig_type=std_logic lab=p_on7}
C {sky130_fd_pr/pfet_01v8.sym} 2600 900 0 0 {name=M15
W=5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2620 870 0 0 {name=l266 sig_type=std_logic lab=bot8}
C {devices/lab_pin.sym} 2580 900 0 0 {name=l267 sig_type=std_logic lab=p_gate7}
C {devices/lab_pin.sym} 2620 930 0 0 {name=l268 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 2620 900 0 0 {name=l269 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1100 0 0 {name=M16
W=0.75
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2620 1070 0 0 {name=l270 sig_type=std_logic lab=bot8}
C {devices/lab_pin.sym} 2580 1100 0 0 {name=l271 sig_type=std_logic lab=n_gate7}
C {devices/lab_pin.sym} 2620 1130 0 0 {name=l272 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2620 1100 0 0 {name=l273 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2850 1000 0 0 {name=C8 model=cap_mim_m3_1 W=1.2 L=1.2 MF=128 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {devices/lab_pin.sym} 2850 970 0 0 {name=l274 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 2850 1030 0 0 {name=l275 sig_type=std_logic lab=bot8}
C {devices/capa.sym} 3000 1000 0 0 {name=C27
m=1
value=28f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 3000 970 0 0 {name=l276 sig_type=std_logic lab=bot8}
C {devices/lab_pin.sym} 3000 1030 0 0 {name=l277 sig_type=std_logic lab=vss}
C {sky130_stdcells/nand3_1.sym} 3200 900 0 0 {name=x42 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 3140 860 0 0 {name=l278 sig_type=std_logic lab=code8}
C {devices/lab_pin.sym} 3140 900 0 0 {name=l279 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 3140 940 0 0 {name=l280 sig_type=std_logic lab=n_off8}
C {devices/lab_pin.sym} 3260 900 0 0 {name=l281 sig_type=std_logic lab=p_gate8}
C {sky130_stdcells/nor3_1.sym} 3200 1100 0 0 {name=x43 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 3140 1060 0 0 {name=l282 sig_type=std_logic lab=code8}
C {devices/lab_pin.sym} 3140 1100 0 0 {name=l283 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 3140 1140 0 0 {name=l284 sig_type=std_logic lab=p_on8}
C {devices/lab_pin.sym} 3260 1100 0 0 {name=l285 sig_type=std_logic lab=n_gate8}
C {sky130_fd_pr/pfet_01v8.sym} 3450 700 0 0 {name=M56
W=0.42
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3470 670 0 0 {name=l286 sig_type=std_logic lab=n_off8}
C {devices/lab_pin.sym} 3430 700 0 0 {name=l287 sig_type=std_logic lab=n_gate8}
C {devices/lab_pin.sym} 3470 730 0 0 {name=l288 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3470 700 0 0 {name=l289 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3450 840 0 0 {name=M57
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3470 810 0 0 {name=l290 sig_type=std_logic lab=n_off8}
C {devices/lab_pin.sym} 3430 840 0 0 {name=l291 sig_type=std_logic lab=n_gate8}
C {devices/lab_pin.sym} 3470 870 0 0 {name=l292 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3470 840 0 0 {name=l293 sig_type=std_logic lab=vss}
C {sky130_stdcells/inv_1.sym} 3450 1200 0 0 {name=x45 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 3410 1200 0 0 {name=l294 sig_type=std_logic lab=p_gate8}
C {devices/lab_pin.sym} 3490 1200 0 0 {name=l295 sig_type=std_logic lab=p_on8}
C {sky130_fd_pr/pfet_01v8.sym} 3700 900 0 0 {name=M17
W=10
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3720 870 0 0 {name=l296 sig_type=std_logic lab=bot9}
C {devices/lab_pin.sym} 3680 900 0 0 {name=l297 sig_type=std_logic lab=p_gate8}
C {devices/lab_pin.sym} 3720 930 0 0 {name=l298 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 3720 900 0 0 {name=l299 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3700 1100 0 0 {name=M18
W=1.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3720 1070 0 0 {name=l300 sig_type=std_logic lab=bot9}
C {devices/lab_pin.sym} 3680 1100 0 0 {name=l301 sig_type=std_logic lab=n_gate8}
C {devices/lab_pin.sym} 3720 1130 0 0 {name=l302 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3720 1100 0 0 {name=l303 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3950 1000 0 0 {name=C9 model=cap_mim_m3_1 W=1.2 L=1.2 MF=256 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {devices/lab_pin.sym} 3950 970 0 0 {name=l304 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 3950 1030 0 0 {name=l305 sig_type=std_logic lab=bot9}
C {devices/capa.sym} 4100 1000 0 0 {name=C28
m=1
value=52f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 4100 970 0 0 {name=l306 sig_type=std_logic lab=bot9}
C {devices/lab_pin.sym} 4100 1030 0 0 {name=l307 sig_type=std_logic lab=vss}
C {sky130_stdcells/nand3_1.sym} 4300 900 0 0 {name=x46 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 4240 860 0 0 {name=l308 sig_type=std_logic lab=code9}
C {devices/lab_pin.sym} 4240 900 0 0 {name=l309 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 4240 940 0 0 {name=l310 sig_type=std_logic lab=n_off9}
C {devices/lab_pin.sym} 4360 900 0 0 {name=l311 sig_type=std_logic lab=p_gate9}
C {sky130_stdcells/nor3_1.sym} 4300 1100 0 0 {name=x47 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 4240 1060 0 0 {name=l312 sig_type=std_logic lab=code9}
C {devices/lab_pin.sym} 4240 1100 0 0 {name=l313 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 4240 1140 0 0 {name=l314 sig_type=std_logic lab=p_on9}
C {devices/lab_pin.sym} 4360 1100 0 0 {name=l315 sig_type=std_logic lab=n_gate9}
C {sky130_fd_pr/pfet_01v8.sym} 4550 700 0 0 {name=M58
W=0.42
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4570 670 0 0 {name=l316 sig_type=std_logic lab=n_off9}
C {devices/lab_pin.sym} 4530 700 0 0 {name=l317 sig_type=std_logic lab=n_gate9}
C {devices/lab_pin.sym} 4570 730 0 0 {name=l318 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4570 700 0 0 {name=l319 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4550 840 0 0 {name=M59
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4570 810 0 0 {name=l320 sig_type=std_logic lab=n_off9}
C {devices/lab_pin.sym} 4530 840 0 0 {name=l321 sig_type=std_logic lab=n_gate9}
C {devices/lab_pin.sym} 4570 870 0 0 {name=l322 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4570 840 0 0 {name=l323 sig_type=std_logic lab=vss}
C {sky130_stdcells/inv_1.sym} 4550 1200 0 0 {name=x49 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 4510 1200 0 0 {name=l324 sig_type=std_logic lab=p_gate9}
C {devices/lab_pin.sym} 4590 1200 0 0 {name=l325 sig_type=std_logic lab=p_on9}
C {sky130_fd_pr/pfet_01v8.sym} 4800 900 0 0 {name=M19
W=20
L=0.15
nf=5
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4820 870 0 0 {name=l326 sig_type=std_logic lab=bot10}
C {devices/lab_pin.sym} 4780 900 0 0 {name=l327 sig_type=std_logic lab=p_gate9}
C {devices/lab_pin.sym} 4820 930 0 0 {name=l328 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 4820 900 0 0 {name=l329 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4800 1100 0 0 {name=M20
W=3
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4820 1070 0 0 {name=l330 sig_type=std_logic lab=bot10}
C {devices/lab_pin.sym} 4780 1100 0 0 {name=l331 sig_type=std_logic lab=n_gate9}
C {devices/lab_pin.sym} 4820 1130 0 0 {name=l332 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4820 1100 0 0 {name=l333 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5050 1000 0 0 {name=C10 model=cap_mim_m3_1 W=1.2 L=1.2 MF=512 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {devices/lab_pin.sym} 5050 970 0 0 {name=l334 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 5050 1030 0 0 {name=l335 sig_type=std_logic lab=bot10}
C {devices/capa.sym} 5200 1000 0 0 {name=C29
m=1
value=98f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 5200 970 0 0 {name=l336 sig_type=std_logic lab=bot10}
C {devices/lab_pin.sym} 5200 1030 0 0 {name=l337 sig_type=std_logic lab=vss}
T {slow sense inverters (l = 2) delay each p turn-on, so a rejected bit falls before the next one rises} 0 1440 0 0 0.2 0.2 {}
T {p drivers 20 um and n drivers 3 um per 512 units, so neither the holding nor the moving side wins by much at the hand-over (top plate within 0.05 to 1.75 v at ss_cold and ff_hot)} 0 1500 0 0 0.2 0.2 {}
T {dummy unit, held at vss outside sampling} -200 1700 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 1800 0 0 {name=M30
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -80 1770 0 0 {name=l338 sig_type=std_logic lab=bot0}
C {devices/lab_pin.sym} -120 1800 0 0 {name=l339 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -80 1830 0 0 {name=l340 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -80 1800 0 0 {name=l341 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 1800 0 0 {name=C11 model=cap_mim_m3_1 W=1.2 L=1.2 MF=1 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {devices/lab_pin.sym} 150 1770 0 0 {name=l342 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 150 1830 0 0 {name=l343 sig_type=std_logic lab=bot0}
C {devices/capa.sym} 300 1800 0 0 {name=C30
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 300 1770 0 0 {name=l344 sig_type=std_logic lab=bot0}
C {devices/lab_pin.sym} 300 1830 0 0 {name=l345 sig_type=std_logic lab=vss}
T {wire-load estimates, top plate and bottom plates (5 percent of the plate)} 600 1700 0 0 0.3 0.3 {}
C {devices/capa.sym} 700 1800 0 0 {name=C31
m=1
value=50f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 700 1770 0 0 {name=l346 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 700 1830 0 0 {name=l347 sig_type=std_logic lab=vss}
