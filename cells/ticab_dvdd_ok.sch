v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TICAB dvdd detector} -600 -520 0 0 0.3 0.3 {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=dvdd}
C {opin.sym} -600 -360 0 0 {name=p2 lab=hold}
C {iopin.sym} -600 -320 0 0 {name=p3 lab=vdd}
C {iopin.sym} -600 -280 0 0 {name=p4 lab=vss}
T {Replica of a level shifter's write} -200 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -200 0 0 0 {name=M1 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -180 -30 0 1 {name=l1 lab=sense}
C {lab_pin.sym} -220 0 0 0 {name=l2 lab=dvdd}
C {lab_pin.sym} -180 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -180 0 0 1 {name=l4 lab=vss}
T {same as the level shifter's pull-down M5, so the release follows its write} -60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -200 -400 0 0 {name=M2 L=2 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -180 -430 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} -220 -400 0 0 {name=l6 lab=good}
C {lab_pin.sym} -180 -370 0 1 {name=l7 lab=sense}
C {lab_pin.sym} -180 -400 0 1 {name=l8 lab=vdd}
T {same as the level shifter's latch pull-up, L=2 included; carries no current once released} -60 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -200 -200 0 0 {name=M3 L=2 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -180 -230 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -220 -200 0 0 {name=l10 lab=good}
C {lab_pin.sym} -180 -170 0 1 {name=l11 lab=sense}
C {lab_pin.sym} -180 -200 0 1 {name=l12 lab=vdd}
T {second copy, so the pull-down must sink twice the latch's pull-up} -60 -210 0 0 0.2 0.2 {}
T {Keeper} 700 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -400 0 0 {name=M4 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 -430 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 680 -400 0 0 {name=l14 lab=keep_top}
C {lab_pin.sym} 720 -370 0 1 {name=l15 lab=keep_top}
C {lab_pin.sym} 720 -400 0 1 {name=l16 lab=vdd}
T {diode in its own well, takes one threshold from the keeper's headroom} 840 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -200 0 0 {name=M5 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 -230 0 1 {name=l17 lab=keep_top}
C {lab_pin.sym} 680 -200 0 0 {name=l18 lab=keep_bottom}
C {lab_pin.sym} 720 -170 0 1 {name=l19 lab=keep_bottom}
C {lab_pin.sym} 720 -200 0 1 {name=l20 lab=keep_top}
T {second diode, so the keeper is nearly off with dvdd present} 840 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 0 0 0 {name=M6 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l21 lab=keep_bottom}
C {lab_pin.sym} 680 0 0 0 {name=l22 lab=dvdd}
C {lab_pin.sym} 720 30 0 1 {name=l23 lab=sense}
C {lab_pin.sym} 720 0 0 1 {name=l24 lab=keep_bottom}
T {about 50 nA at ff_hot with dvdd present; pulls sense up within 1 us once dvdd is gone} 840 -10 0 0 0.2 0.2 {}
T {Output stages} 1600 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 -400 0 0 {name=M7 L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 -430 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1580 -400 0 0 {name=l26 lab=sense}
C {lab_pin.sym} 1620 -370 0 1 {name=l27 lab=good}
C {lab_pin.sym} 1620 -400 0 1 {name=l28 lab=vdd}
T {threshold near vdd/2; L=1 limits the current while sense moves} 1740 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 -200 0 0 {name=M8 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 1 {name=l29 lab=good}
C {lab_pin.sym} 1580 -200 0 0 {name=l30 lab=sense}
C {lab_pin.sym} 1620 -170 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1620 -200 0 1 {name=l32 lab=vss}
T {threshold near vdd/2; L=1 limits the current while sense moves} 1740 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 0 0 0 {name=M9 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l34 lab=good}
C {lab_pin.sym} 1620 30 0 1 {name=l35 lab=hold}
C {lab_pin.sym} 1620 0 0 1 {name=l36 lab=vdd}
T {W=2 drives the hold gates of every level shifter} 1740 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 200 0 0 {name=M10 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l37 lab=hold}
C {lab_pin.sym} 1580 200 0 0 {name=l38 lab=good}
C {lab_pin.sym} 1620 230 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1620 200 0 1 {name=l40 lab=vss}
T {W=1 drives the hold gates of every level shifter} 1740 190 0 0 0.2 0.2 {}
