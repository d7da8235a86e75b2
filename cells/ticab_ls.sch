v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TICAB level shifter, 1.8 V to 5 V} -600 -520 0 0 0.3 0.3 {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=in}
C {opin.sym} -600 -360 0 0 {name=p2 lab=out}
C {opin.sym} -600 -320 0 0 {name=p3 lab=out_b}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=hold_low}
C {ipin.sym} -600 -240 0 0 {name=p5 lab=hold_high}
C {iopin.sym} -600 -200 0 0 {name=p6 lab=dvdd}
C {iopin.sym} -600 -160 0 0 {name=p7 lab=vdd}
C {iopin.sym} -600 -120 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -200 -200 0 0 {name=M1 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -180 -230 0 1 {name=l1 lab=dvdd}
C {lab_pin.sym} -220 -200 0 0 {name=l2 lab=in}
C {lab_pin.sym} -180 -170 0 1 {name=l3 lab=in_b}
C {lab_pin.sym} -180 -200 0 1 {name=l4 lab=dvdd}
T {W=2 to balance the W=1 NMOS} -60 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -200 0 0 0 {name=M2 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -180 -30 0 1 {name=l5 lab=in_b}
C {lab_pin.sym} -220 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} -180 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -180 0 0 1 {name=l8 lab=vss}
T {W=1 is ample for the gate of M6} -60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -200 0 0 {name=M3 L=2 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 -230 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 280 -200 0 0 {name=l10 lab=latch}
C {lab_pin.sym} 320 -170 0 1 {name=l11 lab=latch_b}
C {lab_pin.sym} 320 -200 0 1 {name=l12 lab=vdd}
T {L=2 so the pull-down wins at 1.62 V gate drive} 440 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -200 0 0 {name=M4 L=2 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -230 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 780 -200 0 0 {name=l14 lab=latch_b}
C {lab_pin.sym} 820 -170 0 1 {name=l15 lab=latch}
C {lab_pin.sym} 820 -200 0 1 {name=l16 lab=vdd}
T {L=2 so the pull-down wins at 1.62 V gate drive} 940 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 0 0 0 {name=M5 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l17 lab=latch_b}
C {lab_pin.sym} 280 0 0 0 {name=l18 lab=in}
C {lab_pin.sym} 320 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l20 lab=vss}
T {W=4 for 7x the pull-up current at ss_cold} 440 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 0 0 0 {name=M6 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l21 lab=latch}
C {lab_pin.sym} 780 0 0 0 {name=l22 lab=in_b}
C {lab_pin.sym} 820 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l24 lab=vss}
T {W=4 for 7x the pull-up current at ss_cold} 940 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 -200 0 0 {name=M7 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 -230 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1280 -200 0 0 {name=l26 lab=latch_b}
C {lab_pin.sym} 1320 -170 0 1 {name=l27 lab=out}
C {lab_pin.sym} 1320 -200 0 1 {name=l28 lab=vdd}
T {W=2 to drive the 100 fF load} 1440 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 0 0 0 {name=M8 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l29 lab=out}
C {lab_pin.sym} 1280 0 0 0 {name=l30 lab=latch_b}
C {lab_pin.sym} 1320 30 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1320 0 0 1 {name=l32 lab=vss}
T {W=1 to drive the 100 fF load} 1440 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -200 0 0 {name=M9 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 -230 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1780 -200 0 0 {name=l34 lab=latch}
C {lab_pin.sym} 1820 -170 0 1 {name=l35 lab=out_b}
C {lab_pin.sym} 1820 -200 0 1 {name=l36 lab=vdd}
T {W=2 to drive the 100 fF load} 1940 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 0 0 0 {name=M10 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l37 lab=out_b}
C {lab_pin.sym} 1780 0 0 0 {name=l38 lab=latch}
C {lab_pin.sym} 1820 30 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1820 0 0 1 {name=l40 lab=vss}
T {W=1 to drive the 100 fF load} 1940 -10 0 0 0.2 0.2 {}
T {Hold until dvdd is good} 300 340 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 500 0 0 {name=M11 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=l47 lab=latch}
C {lab_pin.sym} 280 500 0 0 {name=l48 lab=hold_low}
C {lab_pin.sym} 320 530 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 320 500 0 1 {name=l50 lab=vss}
T {W=1 at a 5 V gate overpowers M4, so out starts low} 440 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 500 0 0 {name=M12 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 470 0 1 {name=l51 lab=latch_b}
C {lab_pin.sym} 780 500 0 0 {name=l52 lab=hold_high}
C {lab_pin.sym} 820 530 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 820 500 0 1 {name=l54 lab=vss}
T {W=1 at a 5 V gate overpowers M3, so out starts high} 940 490 0 0 0.2 0.2 {}
