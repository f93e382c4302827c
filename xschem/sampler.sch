v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 0 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} -600 40 0 0 {name=p2 lab=vbias}
C {devices/iopin.sym} -600 80 0 0 {name=p3 lab=top}
C {devices/iopin.sym} -600 120 0 0 {name=p4 lab=hold}
C {devices/iopin.sym} -600 160 0 0 {name=p5 lab=bot10}
C {devices/iopin.sym} -600 200 0 0 {name=p6 lab=bot9}
C {devices/iopin.sym} -600 240 0 0 {name=p7 lab=bot8}
C {devices/iopin.sym} -600 280 0 0 {name=p8 lab=bot7}
C {devices/iopin.sym} -600 320 0 0 {name=p9 lab=bot6}
C {devices/iopin.sym} -600 360 0 0 {name=p10 lab=bot5}
C {devices/iopin.sym} -600 400 0 0 {name=p11 lab=bot4}
C {devices/iopin.sym} -600 440 0 0 {name=p12 lab=bot3}
C {devices/iopin.sym} -600 480 0 0 {name=p13 lab=bot2}
C {devices/iopin.sym} -600 520 0 0 {name=p14 lab=bot1}
C {devices/iopin.sym} -600 560 0 0 {name=p15 lab=bot0}
C {devices/ipin.sym} -600 600 0 0 {name=p16 lab=samp_top}
C {devices/ipin.sym} -600 640 0 0 {name=p17 lab=samp_bot}
C {devices/opin.sym} -560 660 0 0 {name=p20 lab=top_sense}
C {devices/iopin.sym} -600 680 0 0 {name=p18 lab=vdd}
C {devices/iopin.sym} -600 720 0 0 {name=p19 lab=vss}
T {top and hold switch drivers} -200 -260 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_2.sym} -100 -160 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -140 -160 0 0 {name=l20 sig_type=std_logic lab=samp_top}
C {devices/lab_pin.sym} -60 -160 0 0 {name=l21 sig_type=std_logic lab=top_offb}
C {sky130_stdcells/inv_4.sym} 100 -160 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 60 -160 0 0 {name=l22 sig_type=std_logic lab=top_offb}
C {devices/lab_pin.sym} 140 -160 0 0 {name=l23 sig_type=std_logic lab=top_on}
C {sky130_stdcells/inv_4.sym} 300 -160 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 260 -160 0 0 {name=l24 sig_type=std_logic lab=top_on}
C {devices/lab_pin.sym} 340 -160 0 0 {name=l25 sig_type=std_logic lab=top_onb}
T {bottom switches open only after the top switch has opened} -200 0 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} -100 100 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -140 100 0 0 {name=l26 sig_type=std_logic lab=top_onb}
C {devices/lab_pin.sym} -60 100 0 0 {name=l27 sig_type=std_logic lab=top_sense}
C {sky130_stdcells/a21o_1.sym} 100 100 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 20 60 0 0 {name=l28 sig_type=std_logic lab=bot_en}
C {devices/lab_pin.sym} 20 100 0 0 {name=l29 sig_type=std_logic lab=top_sense}
C {devices/lab_pin.sym} 20 140 0 0 {name=l30 sig_type=std_logic lab=samp_bot}
C {devices/lab_pin.sym} 180 100 0 0 {name=l31 sig_type=std_logic lab=bot_en}
C {sky130_stdcells/inv_2.sym} 300 100 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 260 100 0 0 {name=l32 sig_type=std_logic lab=bot_en}
C {devices/lab_pin.sym} 340 100 0 0 {name=l33 sig_type=std_logic lab=bot_enb}
C {sky130_stdcells/inv_8.sym} 500 100 0 0 {name=x7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 460 100 0 0 {name=l34 sig_type=std_logic lab=bot_enb}
C {devices/lab_pin.sym} 540 100 0 0 {name=l35 sig_type=std_logic lab=bot_on}
C {sky130_stdcells/inv_8.sym} 700 100 0 0 {name=x8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 660 100 0 0 {name=l36 sig_type=std_logic lab=bot_on}
C {devices/lab_pin.sym} 740 100 0 0 {name=l37 sig_type=std_logic lab=bot_onb}
T {top and hold switches, widths in the ratio of their node capacitance to match the pedestals} 800 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -300 0 0 {name=M1
W=8
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -330 0 0 {name=l38 sig_type=std_logic lab=vbias}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l39 sig_type=std_logic lab=top_on}
C {devices/lab_pin.sym} 920 -270 0 0 {name=l40 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 920 -300 0 0 {name=l41 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -300 0 0 {name=M2
W=27
L=1.4
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -330 0 0 {name=l42 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 1080 -300 0 0 {name=l43 sig_type=std_logic lab=top_onb}
C {devices/lab_pin.sym} 1120 -270 0 0 {name=l44 sig_type=std_logic lab=vbias}
C {devices/lab_pin.sym} 1120 -300 0 0 {name=l45 sig_type=std_logic lab=vdd}
T {loop rule at ss_cold, about 0.8 kohm at mid-rail} 1180 -300 0 0 0.2 0.2 {}
T {p side at l = 1.4 and w = 27, w/l 13 % above the former 12/0.7: at 0.7 it leaked 2.4 na at ff, 85 c and 1.71 v with the top plate at 1.625 v, 85 mv under its gate, and about 1.1 na at 1.4} 1180 -260 0 0 0.2 0.2 {}
T {dummies m5 and m6, on while the switches are open: they take back about the channel charge that the longer p sides add when they open,} 2900 -700 0 0 0.2 0.2 {}
T {and their channels add about 3 % to the top and hold capacitance only after sampling, which narrows the top plate's range without slowing the sampling loop} 2900 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 -300 0 0 {name=M3
W=2.2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -330 0 0 {name=l46 sig_type=std_logic lab=vbias}
C {devices/lab_pin.sym} 1480 -300 0 0 {name=l47 sig_type=std_logic lab=top_on}
C {devices/lab_pin.sym} 1520 -270 0 0 {name=l48 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1520 -300 0 0 {name=l49 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -300 0 0 {name=M4
W=7.4
L=1.4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -330 0 0 {name=l50 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1680 -300 0 0 {name=l51 sig_type=std_logic lab=top_onb}
C {devices/lab_pin.sym} 1720 -270 0 0 {name=l52 sig_type=std_logic lab=vbias}
C {devices/lab_pin.sym} 1720 -300 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 -300 0 0 {name=C1 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {devices/lab_pin.sym} 1900 -330 0 0 {name=l54 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1900 -270 0 0 {name=l55 sig_type=std_logic lab=vss}
T {bottom-plate switches, scaled with the bit weight down to minimum width} 800 260 0 0 0.3 0.3 {}
T {p sides three times as wide as the n sides at the lvt minimum length: the pair stays within about 200 ohm of its low-input resistance (msb, ss_cold) where the n side turns off above 0.9 v,} 800 300 0 0 0.2 0.2 {}
T {so the sampling delay hardly moves with the level. the larger release kick is harmless, because it comes after the top switch has opened and the dac drivers then take the plates over} 800 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 400 0 0 {name=M10
W=16
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 920 370 0 0 {name=l56 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 880 400 0 0 {name=l57 sig_type=std_logic lab=bot_on}
C {devices/lab_pin.sym} 920 430 0 0 {name=l58 sig_type=std_logic lab=bot10}
C {devices/lab_pin.sym} 920 400 0 0 {name=l59 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 400 0 0 {name=M11
W=68.57
L=0.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 370 0 0 {name=l60 sig_type=std_logic lab=bot10}
C {devices/lab_pin.sym} 1080 400 0 0 {name=l61 sig_type=std_logic lab=bot_onb}
C {devices/lab_pin.sym} 1120 430 0 0 {name=l62 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1120 400 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 400 0 0 {name=M12
W=8
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 370 0 0 {name=l64 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l65 sig_type=std_logic lab=bot_on}
C {devices/lab_pin.sym} 1420 430 0 0 {name=l66 sig_type=std_logic lab=bot9}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l67 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 400 0 0 {name=M13
W=34.29
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 370 0 0 {name=l68 sig_type=std_logic lab=bot9}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l69 sig_type=std_logic lab=bot_onb}
C {devices/lab_pin.sym} 1620 430 0 0 {name=l70 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1620 400 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 400 0 0 {name=M14
W=4
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 370 0 0 {name=l72 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1880 400 0 0 {name=l73 sig_type=std_logic lab=bot_on}
C {devices/lab_pin.sym} 1920 430 0 0 {name=l74 sig_type=std_logic lab=bot8}
C {devices/lab_pin.sym} 1920 400 0 0 {name=l75 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 400 0 0 {name=M15
W=17.14
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 370 0 0 {name=l76 sig_type=std_logic lab=bot8}
C {devices/lab_pin.sym} 2080 400 0 0 {name=l77 sig_type=std_logic lab=bot_onb}
C {devices/lab_pin.sym} 2120 430 0 0 {name=l78 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 2120 400 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 400 0 0 {name=M16
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 370 0 0 {name=l80 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 2380 400 0 0 {name=l81 sig_type=std_logic lab=bot_on}
C {devices/lab_pin.sym} 2420 430 0 0 {name=l82 sig_type=std_logic lab=bot7}
C {devices/lab_pin.sym} 2420 400 0 0 {name=l83 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 400 0 0 {name=M17
W=8.57
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2620 370 0 0 {name=l84 sig_type=std_logic lab=bot7}
C {devices/lab_pin.sym} 2580 400 0 0 {name=l85 sig_type=std_logic lab=bot_onb}
C {devices/lab_pin.sym} 2620 430 0 0 {name=l86 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 2620 400 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2900 400 0 0 {name=M18
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2920 370 0 0 {name=l88 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 2880 400 0 0 {name=l89 sig_type=std_logic lab=bot_on}
C {devices/lab_pin.sym} 2920 430 0 0 {name=l90 sig_type=std_logic lab=bot6}
C {devices/lab_pin.sym} 2920 400 0 0 {name=l91 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3100 400 0 0 {name=M19
W=4.29
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3120 370 0 0 {name=l92 sig_type=std_logic lab=bot6}
C {devices/lab_pin.sym} 3080 400 0 0 {name=l93 sig_type=std_logic lab=bot_onb}
C {devices/lab_pin.sym} 3120 430 0 0 {name=l94 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 3120 400 0 0 {name=l95 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3400 400 0 0 {name=M20
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3420 370 0 0 {name=l96 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 3380 400 0 0 {name=l97 sig_type=std_logic lab=bot_on}
C {devices/lab_pin.sym} 3420 430 0 0 {name=l98 sig_type=std_logic lab=bot5}
C {devices/lab_pin.sym} 3420 400 0 0 {name=l99 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 400 0 0 {name=M21
W=2.14
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 370 0 0 {name=l100 sig_type=std_logic lab=bot5}
C {devices/lab_pin.sym} 3580 400 0 0 {name=l101 sig_type=std_logic lab=bot_onb}
C {devices/lab_pin.sym} 3620 430 0 0 {name=l102 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 3620 400 0 0 {name=l103 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 600 0 0 {name=M22
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 920 570 0 0 {name=l104 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 880 600 0 0 {name=l105 sig_type=std_logic lab=bot_on}
C {devices/lab_pin.sym} 920 630 0 0 {name=l106 sig_type=std_logic lab=bot4}
C {devices/lab_pin.sym} 920 600 0 0 {name=l107 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 600 0 0 {name=M23
W=1.07
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 570 0 0 {name=l108 sig_type=std_logic lab=bot4}
C {devices/lab_pin.sym} 1080 600 0 0 {name=l109 sig_type=std_logic lab=bot_onb}
C {devices/lab_pin.sym} 1120 630 0 0 {name=l110 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1120 600 0 0 {name=l111 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 600 0 0 {name=M24
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 570 0 0 {name=l112 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l113 sig_type=std_logic lab=bot_on}
C {devices/lab_pin.sym} 1420 630 0 0 {name=l114 sig_type=std_logic lab=bot3}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l115 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 600 0 0 {name=M25
W=0.42
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l116 sig_type=std_logic lab=bot3}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l117 sig_type=std_logic lab=bot_onb}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l118 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l119 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 600 0 0 {name=M26
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 570 0 0 {name=l120 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1880 600 0 0 {name=l121 sig_type=std_logic lab=bot_on}
C {devices/lab_pin.sym} 1920 630 0 0 {name=l122 sig_type=std_logic lab=bot2}
C {devices/lab_pin.sym} 1920 600 0 0 {name=l123 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 600 0 0 {name=M27
W=0.42
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 570 0 0 {name=l124 sig_type=std_logic lab=bot2}
C {devices/lab_pin.sym} 2080 600 0 0 {name=l125 sig_type=std_logic lab=bot_onb}
C {devices/lab_pin.sym} 2120 630 0 0 {name=l126 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 2120 600 0 0 {name=l127 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 600 0 0 {name=M28
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 570 0 0 {name=l128 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l129 sig_type=std_logic lab=bot_on}
C {devices/lab_pin.sym} 2420 630 0 0 {name=l130 sig_type=std_logic lab=bot1}
C {devices/lab_pin.sym} 2420 600 0 0 {name=l131 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 600 0 0 {name=M29
W=0.42
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2620 570 0 0 {name=l132 sig_type=std_logic lab=bot1}
C {devices/lab_pin.sym} 2580 600 0 0 {name=l133 sig_type=std_logic lab=bot_onb}
C {devices/lab_pin.sym} 2620 630 0 0 {name=l134 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 2620 600 0 0 {name=l135 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2900 600 0 0 {name=M30
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2920 570 0 0 {name=l136 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 2880 600 0 0 {name=l137 sig_type=std_logic lab=bot_on}
C {devices/lab_pin.sym} 2920 630 0 0 {name=l138 sig_type=std_logic lab=bot0}
C {devices/lab_pin.sym} 2920 600 0 0 {name=l139 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3100 600 0 0 {name=M31
W=0.42
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3120 570 0 0 {name=l140 sig_type=std_logic lab=bot0}
C {devices/lab_pin.sym} 3080 600 0 0 {name=l141 sig_type=std_logic lab=bot_onb}
C {devices/lab_pin.sym} 3120 630 0 0 {name=l142 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 3120 600 0 0 {name=l143 sig_type=std_logic lab=vdd}
T {wire-load estimates} -200 700 0 0 0.3 0.3 {}
C {devices/capa.sym} -100 800 0 0 {name=C2
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} -100 770 0 0 {name=l144 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} -100 830 0 0 {name=l145 sig_type=std_logic lab=vss}
C {devices/capa.sym} 100 800 0 0 {name=C3
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 100 770 0 0 {name=l146 sig_type=std_logic lab=vbias}
C {devices/lab_pin.sym} 100 830 0 0 {name=l147 sig_type=std_logic lab=vss}
C {devices/capa.sym} 300 800 0 0 {name=C4
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 300 770 0 0 {name=l148 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 300 830 0 0 {name=l149 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 -600 0 0 {name=M5
W=10.5
L=1.4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3020 -630 0 0 {name=l150 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 2980 -600 0 0 {name=l151 sig_type=std_logic lab=top_on}
C {devices/lab_pin.sym} 3020 -570 0 0 {name=l152 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 3020 -600 0 0 {name=l153 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 -600 0 0 {name=M6
W=2.9
L=1.4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3320 -630 0 0 {name=l154 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 3280 -600 0 0 {name=l155 sig_type=std_logic lab=top_on}
C {devices/lab_pin.sym} 3320 -570 0 0 {name=l156 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 3320 -600 0 0 {name=l157 sig_type=std_logic lab=vdd}
