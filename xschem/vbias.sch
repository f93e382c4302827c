v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 0 0 0 {name=p1 lab=en}
C {devices/iopin.sym} -600 40 0 0 {name=p2 lab=vbias}
C {devices/iopin.sym} -600 80 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -600 120 0 0 {name=p4 lab=vss}
T {turn-off delayed past the sampler's top and hold switches} -200 -260 0 0 0.3 0.3 {}
C {sky130_stdcells/dlygate4sd3_1.sym} -100 -160 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -140 -160 0 0 {name=l5 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -60 -160 0 0 {name=l6 sig_type=std_logic lab=on}
C {sky130_stdcells/inv_1.sym} 100 -160 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 60 -160 0 0 {name=l7 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 140 -160 0 0 {name=l8 sig_type=std_logic lab=onb}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=M1
W=10
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l9 sig_type=std_logic lab=upper}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l10 sig_type=std_logic lab=onb}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 420 100 0 0 {name=R1
W=0.69
L=17.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 420 70 0 0 {name=l13 sig_type=std_logic lab=upper}
C {devices/lab_pin.sym} 420 130 0 0 {name=l14 sig_type=std_logic lab=vbias}
C {devices/lab_pin.sym} 400 100 0 0 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 420 300 0 0 {name=R2
W=0.69
L=17.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 420 270 0 0 {name=l16 sig_type=std_logic lab=vbias}
C {devices/lab_pin.sym} 420 330 0 0 {name=l17 sig_type=std_logic lab=lower}
C {devices/lab_pin.sym} 400 300 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 500 0 0 {name=M2
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 470 0 0 {name=l19 sig_type=std_logic lab=lower}
C {devices/lab_pin.sym} 380 500 0 0 {name=l20 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 420 530 0 0 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 500 0 0 {name=l22 sig_type=std_logic lab=vss}
T {about 8.7 kohm each at tt, thevenin 4.5 kohm at tt and 4.9 kohm at ss_cold, 179 uw while on} 500 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 100 0 0 {name=R3
W=0.35
L=320
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 70 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 130 0 0 {name=l24 sig_type=std_logic lab=vbias}
C {devices/lab_pin.sym} 780 100 0 0 {name=l25 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 300 0 0 {name=R4
W=0.35
L=320
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 270 0 0 {name=l26 sig_type=std_logic lab=vbias}
C {devices/lab_pin.sym} 800 330 0 0 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 300 0 0 {name=l28 sig_type=std_logic lab=vss}
T {keeper, about 300 kohm each and 3 uA: holds vbias near mid-rail while the divider is off, so the open top and hold switches see no drain-source voltage and do not leak at 85 C. four times longer saved 4 uW but let vbias wander 45 mV at ff_hot and the threshold shift over a conversion grew to 0.15 mV} 880 180 0 0 0.2 0.2 {}
