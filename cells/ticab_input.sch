v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TICAB input pairs} -200 -420 0 0 0.5 0.5 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=inp_i}
C {ipin.sym} -300 -260 0 0 {name=p2 lab=inn_i}
C {iopin.sym} -300 -220 0 0 {name=p3 lab=ntop_l}
C {iopin.sym} -300 -180 0 0 {name=p4 lab=ntop_r}
C {iopin.sym} -300 -140 0 0 {name=p5 lab=pbot_l}
C {iopin.sym} -300 -100 0 0 {name=p6 lab=pbot_r}
C {iopin.sym} -300 -60 0 0 {name=p7 lab=ib_ntail}
C {iopin.sym} -300 -20 0 0 {name=p8 lab=ib_ptail}
C {iopin.sym} -300 20 0 0 {name=p9 lab=vdd}
C {iopin.sym} -300 60 0 0 {name=p10 lab=vss}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 150 -200 0 0 {name=MPT L=4 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 170 -230 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 130 -200 0 0 {name=l2 lab=ib_ptail}
C {lab_pin.sym} 170 -170 0 1 {name=l3 lab=tp}
C {lab_pin.sym} 170 -200 0 1 {name=l4 lab=vdd}
T {4 uA tail, twice the 2 uA diode; L=4 keeps the PMOS out of the 1.2 to 3 um model bins} 190 -220 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -200 0 0 {name=MPD L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 580 -200 0 0 {name=l6 lab=ib_ptail}
C {lab_pin.sym} 620 -170 0 1 {name=l7 lab=ib_ptail}
C {lab_pin.sym} 620 -200 0 1 {name=l8 lab=vdd}
T {diode for the 2 uA bias sink} 640 -220 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MP1 L=4 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l9 lab=tp}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=inp_i}
C {lab_pin.sym} 20 30 0 1 {name=l11 lab=pbot_r}
C {lab_pin.sym} 20 0 0 1 {name=l12 lab=vdd}
T {10 um fingers, 320 um2 for about 1 mV sigma; weak inversion for gm} 40 -20 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 0 0 0 {name=MP2 L=4 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l13 lab=tp}
C {lab_pin.sym} 380 0 0 0 {name=l14 lab=inn_i}
C {lab_pin.sym} 420 30 0 1 {name=l15 lab=pbot_l}
C {lab_pin.sym} 420 0 0 1 {name=l16 lab=vdd}
T {matched to MP1} 440 -20 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 300 0 0 {name=MN1 L=4 W=100 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l17 lab=ntop_r}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=inp_i}
C {lab_pin.sym} 20 330 0 1 {name=l19 lab=tn}
C {lab_pin.sym} 20 300 0 1 {name=l20 lab=vss}
T {20 fingers of 5 by 4 um, 400 um2 for about a third of the old sigma; weaker inversion raises gm} 40 280 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 300 0 0 {name=MN2 L=4 W=100 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l21 lab=ntop_l}
C {lab_pin.sym} 380 300 0 0 {name=l22 lab=inn_i}
C {lab_pin.sym} 420 330 0 1 {name=l23 lab=tn}
C {lab_pin.sym} 420 300 0 1 {name=l24 lab=vss}
T {matched to MN1} 440 280 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 150 500 0 0 {name=MNT L=4 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 170 470 0 1 {name=l25 lab=tn}
C {lab_pin.sym} 130 500 0 0 {name=l26 lab=ib_ntail}
C {lab_pin.sym} 170 530 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 170 500 0 1 {name=l28 lab=vss}
T {4 uA tail, twice the diode; at 2 uA a side the larger pair has about 1.3 times the PMOS gm} 190 480 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 500 0 0 {name=MND L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=l29 lab=ib_ntail}
C {lab_pin.sym} 580 500 0 0 {name=l30 lab=ib_ntail}
C {lab_pin.sym} 620 530 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 620 500 0 1 {name=l32 lab=vss}
T {diode for the 2 uA bias source} 640 480 0 0 0.2 0.2 {}

