v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -1200 0 0 {name=p_trim7 lab=trim7}
C {devices/ipin.sym} -400 -1180 0 0 {name=p_trim6 lab=trim6}
C {devices/ipin.sym} -400 -1160 0 0 {name=p_trim5 lab=trim5}
C {devices/ipin.sym} -400 -1140 0 0 {name=p_trim4 lab=trim4}
C {devices/ipin.sym} -400 -1120 0 0 {name=p_trim3 lab=trim3}
C {devices/ipin.sym} -400 -1100 0 0 {name=p_trim2 lab=trim2}
C {devices/ipin.sym} -400 -1080 0 0 {name=p_trim1 lab=trim1}
C {devices/ipin.sym} -400 -1060 0 0 {name=p_trim0 lab=trim0}
C {devices/ipin.sym} -400 -1040 0 0 {name=p_cal lab=cal}
C {devices/iopin.sym} -400 -1020 0 0 {name=p_outa lab=outa}
C {devices/iopin.sym} -400 -1000 0 0 {name=p_outb lab=outb}
C {devices/iopin.sym} -400 -980 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -400 -960 0 0 {name=p_vss lab=vss}
C {sky130_fd_pr/res_high_po.sym} -400 -800 0 0 {name=RREP1
W=0.35
L=1032
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} -400 -830 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -400 -770 0 0 {name=l2 sig_type=std_logic lab=rep1}
C {devices/lab_pin.sym} -420 -800 0 0 {name=l3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} -400 -680 0 0 {name=RREP2
W=0.35
L=1032
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} -400 -710 0 0 {name=l4 sig_type=std_logic lab=rep1}
C {devices/lab_pin.sym} -400 -650 0 0 {name=l5 sig_type=std_logic lab=rep2}
C {devices/lab_pin.sym} -420 -680 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} -400 -560 0 0 {name=RREP3
W=0.35
L=1032
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} -400 -590 0 0 {name=l7 sig_type=std_logic lab=rep2}
C {devices/lab_pin.sym} -400 -530 0 0 {name=l8 sig_type=std_logic lab=rep3}
C {devices/lab_pin.sym} -420 -560 0 0 {name=l9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} -400 -440 0 0 {name=RREP4
W=0.35
L=1032
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} -400 -470 0 0 {name=l10 sig_type=std_logic lab=rep3}
C {devices/lab_pin.sym} -400 -410 0 0 {name=l11 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} -420 -440 0 0 {name=l12 sig_type=std_logic lab=vss}
T {res_high_po like r1 of the vtc, 4 x 1032 um, about 3.8 MOhm straight into the diode units for 0.33 uA at tt} -360 -830 0 0 0.3 0.3 {}
T {no copy of mp3 in this branch. its |vgs| fell with temperature and raised the step by 29% from -40 to 85 c,} -360 -800 0 0 0.3 0.3 {}
T {against about 11% with the diode alone. the length keeps the step of 0.36 mV at 27 c and with it the trim range} -360 -780 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 -50 0 0 {name=MDIODE
L=14
W=1.5
nf=1
mult=64
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -380 -80 0 1 {name=l17 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} -380 -20 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -420 -50 0 0 {name=l19 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} -380 -50 0 1 {name=l20 sig_type=std_logic lab=vss}
T {64 diode units, so one unit carries 1/64 of the replica current} -360 -30 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MCELL7
L=14
W=1.5
nf=1
mult=128
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 370 0 1 {name=l21 sig_type=std_logic lab=cell7}
C {devices/lab_pin.sym} 220 430 0 1 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 400 0 0 {name=l23 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 220 400 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 200 0 0 {name=MSWA7
L=0.15
W=0.42
nf=1
mult=128
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 120 170 0 1 {name=l25 sig_type=std_logic lab=outa}
C {devices/lab_pin.sym} 120 230 0 1 {name=l26 sig_type=std_logic lab=st7}
C {devices/lab_pin.sym} 80 200 0 0 {name=l27 sig_type=std_logic lab=trim7}
C {devices/lab_pin.sym} 120 200 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 200 0 0 {name=MSWB7
L=0.15
W=0.42
nf=1
mult=128
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 170 0 1 {name=l29 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 320 230 0 1 {name=l30 sig_type=std_logic lab=st7}
C {devices/lab_pin.sym} 280 200 0 0 {name=l31 sig_type=std_logic lab=off7}
C {devices/lab_pin.sym} 320 200 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -50 0 0 {name=MINVP7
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
C {devices/lab_pin.sym} 220 -80 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 -20 0 1 {name=l34 sig_type=std_logic lab=off7}
C {devices/lab_pin.sym} 180 -50 0 0 {name=l35 sig_type=std_logic lab=trim7}
C {devices/lab_pin.sym} 220 -50 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 50 0 0 {name=MINVN7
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
C {devices/lab_pin.sym} 220 20 0 1 {name=l37 sig_type=std_logic lab=off7}
C {devices/lab_pin.sym} 220 80 0 1 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 50 0 0 {name=l39 sig_type=std_logic lab=trim7}
C {devices/lab_pin.sym} 220 50 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MCELL6
L=14
W=1.5
nf=1
mult=64
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 370 0 1 {name=l41 sig_type=std_logic lab=cell6}
C {devices/lab_pin.sym} 620 430 0 1 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 400 0 0 {name=l43 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 620 400 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 200 0 0 {name=MSWA6
L=0.15
W=0.42
nf=1
mult=64
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 520 170 0 1 {name=l45 sig_type=std_logic lab=outa}
C {devices/lab_pin.sym} 520 230 0 1 {name=l46 sig_type=std_logic lab=st6}
C {devices/lab_pin.sym} 480 200 0 0 {name=l47 sig_type=std_logic lab=trim6}
C {devices/lab_pin.sym} 520 200 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 200 0 0 {name=MSWB6
L=0.15
W=0.42
nf=1
mult=64
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 720 170 0 1 {name=l49 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 720 230 0 1 {name=l50 sig_type=std_logic lab=st6}
C {devices/lab_pin.sym} 680 200 0 0 {name=l51 sig_type=std_logic lab=off6}
C {devices/lab_pin.sym} 720 200 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -50 0 0 {name=MINVP6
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
C {devices/lab_pin.sym} 620 -80 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 -20 0 1 {name=l54 sig_type=std_logic lab=off6}
C {devices/lab_pin.sym} 580 -50 0 0 {name=l55 sig_type=std_logic lab=trim6}
C {devices/lab_pin.sym} 620 -50 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 50 0 0 {name=MINVN6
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
C {devices/lab_pin.sym} 620 20 0 1 {name=l57 sig_type=std_logic lab=off6}
C {devices/lab_pin.sym} 620 80 0 1 {name=l58 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 50 0 0 {name=l59 sig_type=std_logic lab=trim6}
C {devices/lab_pin.sym} 620 50 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=MCELL5
L=14
W=1.5
nf=1
mult=32
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l61 sig_type=std_logic lab=cell5}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 400 0 0 {name=l63 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 200 0 0 {name=MSWA5
L=0.15
W=0.42
nf=1
mult=32
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 920 170 0 1 {name=l65 sig_type=std_logic lab=outa}
C {devices/lab_pin.sym} 920 230 0 1 {name=l66 sig_type=std_logic lab=st5}
C {devices/lab_pin.sym} 880 200 0 0 {name=l67 sig_type=std_logic lab=trim5}
C {devices/lab_pin.sym} 920 200 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 200 0 0 {name=MSWB5
L=0.15
W=0.42
nf=1
mult=32
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 170 0 1 {name=l69 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 1120 230 0 1 {name=l70 sig_type=std_logic lab=st5}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l71 sig_type=std_logic lab=off5}
C {devices/lab_pin.sym} 1120 200 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -50 0 0 {name=MINVP5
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
C {devices/lab_pin.sym} 1020 -80 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 -20 0 1 {name=l74 sig_type=std_logic lab=off5}
C {devices/lab_pin.sym} 980 -50 0 0 {name=l75 sig_type=std_logic lab=trim5}
C {devices/lab_pin.sym} 1020 -50 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 50 0 0 {name=MINVN5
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
C {devices/lab_pin.sym} 1020 20 0 1 {name=l77 sig_type=std_logic lab=off5}
C {devices/lab_pin.sym} 1020 80 0 1 {name=l78 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 50 0 0 {name=l79 sig_type=std_logic lab=trim5}
C {devices/lab_pin.sym} 1020 50 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 400 0 0 {name=MCELL4
L=14
W=1.5
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 370 0 1 {name=l81 sig_type=std_logic lab=cell4}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l82 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l83 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 200 0 0 {name=MSWA4
L=0.15
W=0.42
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 170 0 1 {name=l85 sig_type=std_logic lab=outa}
C {devices/lab_pin.sym} 1320 230 0 1 {name=l86 sig_type=std_logic lab=st4}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l87 sig_type=std_logic lab=trim4}
C {devices/lab_pin.sym} 1320 200 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 200 0 0 {name=MSWB4
L=0.15
W=0.42
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 170 0 1 {name=l89 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l90 sig_type=std_logic lab=st4}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l91 sig_type=std_logic lab=off4}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -50 0 0 {name=MINVP4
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
C {devices/lab_pin.sym} 1420 -80 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 -20 0 1 {name=l94 sig_type=std_logic lab=off4}
C {devices/lab_pin.sym} 1380 -50 0 0 {name=l95 sig_type=std_logic lab=trim4}
C {devices/lab_pin.sym} 1420 -50 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 50 0 0 {name=MINVN4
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
C {devices/lab_pin.sym} 1420 20 0 1 {name=l97 sig_type=std_logic lab=off4}
C {devices/lab_pin.sym} 1420 80 0 1 {name=l98 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 50 0 0 {name=l99 sig_type=std_logic lab=trim4}
C {devices/lab_pin.sym} 1420 50 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=MCELL3
L=14
W=1.5
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 370 0 1 {name=l101 sig_type=std_logic lab=cell3}
C {devices/lab_pin.sym} 1820 430 0 1 {name=l102 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l103 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 1820 400 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 200 0 0 {name=MSWA3
L=0.15
W=0.42
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 170 0 1 {name=l105 sig_type=std_logic lab=outa}
C {devices/lab_pin.sym} 1720 230 0 1 {name=l106 sig_type=std_logic lab=st3}
C {devices/lab_pin.sym} 1680 200 0 0 {name=l107 sig_type=std_logic lab=trim3}
C {devices/lab_pin.sym} 1720 200 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 200 0 0 {name=MSWB3
L=0.15
W=0.42
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 170 0 1 {name=l109 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 1920 230 0 1 {name=l110 sig_type=std_logic lab=st3}
C {devices/lab_pin.sym} 1880 200 0 0 {name=l111 sig_type=std_logic lab=off3}
C {devices/lab_pin.sym} 1920 200 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -50 0 0 {name=MINVP3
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
C {devices/lab_pin.sym} 1820 -80 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 -20 0 1 {name=l114 sig_type=std_logic lab=off3}
C {devices/lab_pin.sym} 1780 -50 0 0 {name=l115 sig_type=std_logic lab=trim3}
C {devices/lab_pin.sym} 1820 -50 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 50 0 0 {name=MINVN3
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
C {devices/lab_pin.sym} 1820 20 0 1 {name=l117 sig_type=std_logic lab=off3}
C {devices/lab_pin.sym} 1820 80 0 1 {name=l118 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 50 0 0 {name=l119 sig_type=std_logic lab=trim3}
C {devices/lab_pin.sym} 1820 50 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 400 0 0 {name=MCELL2
L=14
W=1.5
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 370 0 1 {name=l121 sig_type=std_logic lab=cell2}
C {devices/lab_pin.sym} 2220 430 0 1 {name=l122 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2180 400 0 0 {name=l123 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 2220 400 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 200 0 0 {name=MSWA2
L=0.15
W=0.42
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 170 0 1 {name=l125 sig_type=std_logic lab=outa}
C {devices/lab_pin.sym} 2120 230 0 1 {name=l126 sig_type=std_logic lab=st2}
C {devices/lab_pin.sym} 2080 200 0 0 {name=l127 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} 2120 200 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 200 0 0 {name=MSWB2
L=0.15
W=0.42
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 170 0 1 {name=l129 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 2320 230 0 1 {name=l130 sig_type=std_logic lab=st2}
C {devices/lab_pin.sym} 2280 200 0 0 {name=l131 sig_type=std_logic lab=off2}
C {devices/lab_pin.sym} 2320 200 0 1 {name=l132 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -50 0 0 {name=MINVP2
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
C {devices/lab_pin.sym} 2220 -80 0 1 {name=l133 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2220 -20 0 1 {name=l134 sig_type=std_logic lab=off2}
C {devices/lab_pin.sym} 2180 -50 0 0 {name=l135 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} 2220 -50 0 1 {name=l136 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 50 0 0 {name=MINVN2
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
C {devices/lab_pin.sym} 2220 20 0 1 {name=l137 sig_type=std_logic lab=off2}
C {devices/lab_pin.sym} 2220 80 0 1 {name=l138 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2180 50 0 0 {name=l139 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} 2220 50 0 1 {name=l140 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2600 400 0 0 {name=MCELL1
L=14
W=1.5
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2620 370 0 1 {name=l141 sig_type=std_logic lab=cell1}
C {devices/lab_pin.sym} 2620 430 0 1 {name=l142 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2580 400 0 0 {name=l143 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 2620 400 0 1 {name=l144 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 200 0 0 {name=MSWA1
L=0.15
W=0.42
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2520 170 0 1 {name=l145 sig_type=std_logic lab=outa}
C {devices/lab_pin.sym} 2520 230 0 1 {name=l146 sig_type=std_logic lab=st1}
C {devices/lab_pin.sym} 2480 200 0 0 {name=l147 sig_type=std_logic lab=trim1}
C {devices/lab_pin.sym} 2520 200 0 1 {name=l148 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 200 0 0 {name=MSWB1
L=0.15
W=0.42
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2720 170 0 1 {name=l149 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 2720 230 0 1 {name=l150 sig_type=std_logic lab=st1}
C {devices/lab_pin.sym} 2680 200 0 0 {name=l151 sig_type=std_logic lab=off1}
C {devices/lab_pin.sym} 2720 200 0 1 {name=l152 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -50 0 0 {name=MINVP1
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
C {devices/lab_pin.sym} 2620 -80 0 1 {name=l153 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2620 -20 0 1 {name=l154 sig_type=std_logic lab=off1}
C {devices/lab_pin.sym} 2580 -50 0 0 {name=l155 sig_type=std_logic lab=trim1}
C {devices/lab_pin.sym} 2620 -50 0 1 {name=l156 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2600 50 0 0 {name=MINVN1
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
C {devices/lab_pin.sym} 2620 20 0 1 {name=l157 sig_type=std_logic lab=off1}
C {devices/lab_pin.sym} 2620 80 0 1 {name=l158 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2580 50 0 0 {name=l159 sig_type=std_logic lab=trim1}
C {devices/lab_pin.sym} 2620 50 0 1 {name=l160 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3000 400 0 0 {name=MCELL0
L=14
W=1.5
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
C {devices/lab_pin.sym} 3020 370 0 1 {name=l161 sig_type=std_logic lab=cell0}
C {devices/lab_pin.sym} 3020 430 0 1 {name=l162 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2980 400 0 0 {name=l163 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 3020 400 0 1 {name=l164 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2900 200 0 0 {name=MSWA0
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2920 170 0 1 {name=l165 sig_type=std_logic lab=outa}
C {devices/lab_pin.sym} 2920 230 0 1 {name=l166 sig_type=std_logic lab=st0}
C {devices/lab_pin.sym} 2880 200 0 0 {name=l167 sig_type=std_logic lab=trim0}
C {devices/lab_pin.sym} 2920 200 0 1 {name=l168 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3100 200 0 0 {name=MSWB0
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3120 170 0 1 {name=l169 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 3120 230 0 1 {name=l170 sig_type=std_logic lab=st0}
C {devices/lab_pin.sym} 3080 200 0 0 {name=l171 sig_type=std_logic lab=off0}
C {devices/lab_pin.sym} 3120 200 0 1 {name=l172 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -50 0 0 {name=MINVP0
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
C {devices/lab_pin.sym} 3020 -80 0 1 {name=l173 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3020 -20 0 1 {name=l174 sig_type=std_logic lab=off0}
C {devices/lab_pin.sym} 2980 -50 0 0 {name=l175 sig_type=std_logic lab=trim0}
C {devices/lab_pin.sym} 3020 -50 0 1 {name=l176 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3000 50 0 0 {name=MINVN0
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
C {devices/lab_pin.sym} 3020 20 0 1 {name=l177 sig_type=std_logic lab=off0}
C {devices/lab_pin.sym} 3020 80 0 1 {name=l178 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2980 50 0 0 {name=l179 sig_type=std_logic lab=trim0}
C {devices/lab_pin.sym} 3020 50 0 1 {name=l180 sig_type=std_logic lab=vss}
T {one instance a bit, mult = 2^k, 21 um2 a unit. the kit divides the threshold sigma by sqrt(w l mult), so each bit draws the mismatch of its 2^k drawn units at a fifth of the cpu time of separate instances} 200 460 0 0 0.3 0.3 {}
T {steering switches scale with the bit and are low-threshold, so that the cascode below them keeps about 0.1 V of drain-source voltage at ss and -40 C} 200 490 0 0 0.3 0.3 {}
T {each cascode, gate on vdd, holds its bit's long cell track still: the converter nodes swing about 0.19 V every cycle, and without it that swing reached the tracks through the switches and the wiring, and each track gave its charge back to the converters slowly, in proportion to its own time constant, so the low bits weighed up to 2 % too much} 200 520 0 0 0.3 0.3 {}
T {a cascode is sized at about 1/50 of its switches' w/l, so that its gate-source voltage exceeds theirs by about 0.13 v in weak inversion; its mismatch does not reach the output} 200 550 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 300 0 0 {name=MHALF
L=14
W=1.5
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
C {devices/lab_pin.sym} 3420 270 0 1 {name=l181 sig_type=std_logic lab=half}
C {devices/lab_pin.sym} 3420 330 0 1 {name=l182 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3380 300 0 0 {name=l183 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 3420 300 0 1 {name=l184 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3300 200 0 0 {name=MSWH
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3320 170 0 1 {name=l189 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 3320 230 0 1 {name=l190 sig_type=std_logic lab=sth}
C {devices/lab_pin.sym} 3280 200 0 0 {name=l191 sig_type=std_logic lab=cal}
C {devices/lab_pin.sym} 3320 200 0 1 {name=l192 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3500 200 0 0 {name=MDUMP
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3520 170 0 1 {name=l193 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3520 230 0 1 {name=l194 sig_type=std_logic lab=sth}
C {devices/lab_pin.sym} 3480 200 0 0 {name=l195 sig_type=std_logic lab=calb}
C {devices/lab_pin.sym} 3520 200 0 1 {name=l196 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -50 0 0 {name=MINVPH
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
C {devices/lab_pin.sym} 3420 -80 0 1 {name=l197 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3420 -20 0 1 {name=l198 sig_type=std_logic lab=calb}
C {devices/lab_pin.sym} 3380 -50 0 0 {name=l199 sig_type=std_logic lab=cal}
C {devices/lab_pin.sym} 3420 -50 0 1 {name=l200 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3400 50 0 0 {name=MINVNH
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
C {devices/lab_pin.sym} 3420 20 0 1 {name=l201 sig_type=std_logic lab=calb}
C {devices/lab_pin.sym} 3420 80 0 1 {name=l202 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3380 50 0 0 {name=l203 sig_type=std_logic lab=cal}
C {devices/lab_pin.sym} 3420 50 0 1 {name=l204 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3000 300 0 0 {name=MCAS0
L=7.5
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
C {devices/lab_pin.sym} 3020 270 0 1 {name=l205 sig_type=std_logic lab=st0}
C {devices/lab_pin.sym} 3020 330 0 1 {name=l206 sig_type=std_logic lab=cell0}
C {devices/lab_pin.sym} 2980 300 0 0 {name=l207 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3020 300 0 1 {name=l208 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2600 300 0 0 {name=MCAS1
L=3.75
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
C {devices/lab_pin.sym} 2620 270 0 1 {name=l209 sig_type=std_logic lab=st1}
C {devices/lab_pin.sym} 2620 330 0 1 {name=l210 sig_type=std_logic lab=cell1}
C {devices/lab_pin.sym} 2580 300 0 0 {name=l211 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2620 300 0 1 {name=l212 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 300 0 0 {name=MCAS2
L=2
W=0.45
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
C {devices/lab_pin.sym} 2220 270 0 1 {name=l213 sig_type=std_logic lab=st2}
C {devices/lab_pin.sym} 2220 330 0 1 {name=l214 sig_type=std_logic lab=cell2}
C {devices/lab_pin.sym} 2180 300 0 0 {name=l215 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2220 300 0 1 {name=l216 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=MCAS3
L=2
W=0.9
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
C {devices/lab_pin.sym} 1820 270 0 1 {name=l217 sig_type=std_logic lab=st3}
C {devices/lab_pin.sym} 1820 330 0 1 {name=l218 sig_type=std_logic lab=cell3}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l219 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 300 0 1 {name=l220 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=MCAS4
L=2
W=1.8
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
C {devices/lab_pin.sym} 1420 270 0 1 {name=l221 sig_type=std_logic lab=st4}
C {devices/lab_pin.sym} 1420 330 0 1 {name=l222 sig_type=std_logic lab=cell4}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l223 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 300 0 1 {name=l224 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=MCAS5
L=2
W=1.8
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 270 0 1 {name=l225 sig_type=std_logic lab=st5}
C {devices/lab_pin.sym} 1020 330 0 1 {name=l226 sig_type=std_logic lab=cell5}
C {devices/lab_pin.sym} 980 300 0 0 {name=l227 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 300 0 1 {name=l228 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MCAS6
L=2
W=1.8
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 270 0 1 {name=l229 sig_type=std_logic lab=st6}
C {devices/lab_pin.sym} 620 330 0 1 {name=l230 sig_type=std_logic lab=cell6}
C {devices/lab_pin.sym} 580 300 0 0 {name=l231 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 300 0 1 {name=l232 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=MCAS7
L=2
W=1.8
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 270 0 1 {name=l233 sig_type=std_logic lab=st7}
C {devices/lab_pin.sym} 220 330 0 1 {name=l234 sig_type=std_logic lab=cell7}
C {devices/lab_pin.sym} 180 300 0 0 {name=l235 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 300 0 1 {name=l236 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3600 300 0 0 {name=MCASH
L=7.5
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
C {devices/lab_pin.sym} 3620 270 0 1 {name=l237 sig_type=std_logic lab=sth}
C {devices/lab_pin.sym} 3620 330 0 1 {name=l238 sig_type=std_logic lab=half}
C {devices/lab_pin.sym} 3580 300 0 0 {name=l239 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3620 300 0 1 {name=l240 sig_type=std_logic lab=vss}
