v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TICAB comparator read-out} -600 -520 0 0 0.3 0.3 {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=out}
C {opin.sym} -600 -360 0 0 {name=p2 lab=cmp}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=cal}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=cal_b}
C {iopin.sym} -600 -240 0 0 {name=p5 lab=dvdd}
C {iopin.sym} -600 -200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -600 -160 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -200 -400 0 0 {name=M1 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -180 -430 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -220 -400 0 0 {name=l2 lab=cal_b}
C {lab_pin.sym} -180 -370 0 1 {name=l3 lab=header}
C {lab_pin.sym} -180 -400 0 1 {name=l4 lab=vdd}
T {W=4 so the header drops little} -60 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -200 -200 0 0 {name=M2 L=4 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -180 -230 0 1 {name=l5 lab=header}
C {lab_pin.sym} -220 -200 0 0 {name=l6 lab=out}
C {lab_pin.sym} -180 -170 0 1 {name=l7 lab=decision_b}
C {lab_pin.sym} -180 -200 0 1 {name=l8 lab=vdd}
T {W/L=3x the NMOS for a vdd/2 threshold} -60 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -200 0 0 0 {name=M3 L=4 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -180 -30 0 1 {name=l9 lab=decision_b}
C {lab_pin.sym} -220 0 0 0 {name=l10 lab=out}
C {lab_pin.sym} -180 30 0 1 {name=l11 lab=footer}
C {lab_pin.sym} -180 0 0 1 {name=l12 lab=vss}
T {L=4 limits the crowbar current to about 16 uA} -60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -200 200 0 0 {name=M4 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -180 170 0 1 {name=l13 lab=footer}
C {lab_pin.sym} -220 200 0 0 {name=l14 lab=cal}
C {lab_pin.sym} -180 230 0 1 {name=l15 lab=vss}
C {lab_pin.sym} -180 200 0 1 {name=l16 lab=vss}
T {W=2 so the footer drops little} -60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -400 0 0 {name=M5 L=0.5 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -430 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 380 -400 0 0 {name=l18 lab=cal}
C {lab_pin.sym} 420 -370 0 1 {name=l19 lab=decision_b}
C {lab_pin.sym} 420 -400 0 1 {name=l20 lab=vdd}
T {minimum size, only holds decision_b at vdd} 540 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -200 0 0 {name=M6 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 -230 0 1 {name=l21 lab=dvdd}
C {lab_pin.sym} 880 -200 0 0 {name=l22 lab=decision_b}
C {lab_pin.sym} 920 -170 0 1 {name=l23 lab=cmp}
C {lab_pin.sym} 920 -200 0 1 {name=l24 lab=dvdd}
T {W=2 to balance the W=1 NMOS} 1040 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 0 0 0 {name=M7 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l25 lab=cmp}
C {lab_pin.sym} 880 0 0 0 {name=l26 lab=decision_b}
C {lab_pin.sym} 920 30 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=l28 lab=vss}
T {W=1 drives a logic input} 1040 -10 0 0 0.2 0.2 {}
C {capa.sym} 400 250 0 0 {name=Cw_header value=2f}
C {lab_pin.sym} 400 220 0 0 {name=l29 lab=header}
C {lab_pin.sym} 400 280 0 0 {name=l30 lab=vss}
C {capa.sym} 600 250 0 0 {name=Cw_footer value=2f}
C {lab_pin.sym} 600 220 0 0 {name=l31 lab=footer}
C {lab_pin.sym} 600 280 0 0 {name=l32 lab=vss}
C {capa.sym} 800 250 0 0 {name=Cw_decision_b value=3f}
C {lab_pin.sym} 800 220 0 0 {name=l33 lab=decision_b}
C {lab_pin.sym} 800 280 0 0 {name=l34 lab=vss}
