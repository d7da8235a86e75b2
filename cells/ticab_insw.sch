v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TICAB input switches} -600 -620 0 0 0.3 0.3 {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=inp}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=inn}
C {iopin.sym} -600 -320 0 0 {name=p3 lab=inp_i}
C {iopin.sym} -600 -280 0 0 {name=p4 lab=inn_i}
C {ipin.sym} -600 -240 0 0 {name=p5 lab=cal}
C {ipin.sym} -600 -200 0 0 {name=p6 lab=cal_b}
C {iopin.sym} -600 -160 0 0 {name=p7 lab=vdd}
C {iopin.sym} -600 -120 0 0 {name=p8 lab=vss}
T {Input switch} -200 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -200 -400 0 0 {name=M1 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -180 -430 0 1 {name=l1 lab=inp}
C {lab_pin.sym} -220 -400 0 0 {name=l2 lab=cal_b}
C {lab_pin.sym} -180 -370 0 1 {name=l3 lab=inp_i}
C {lab_pin.sym} -180 -400 0 1 {name=l4 lab=vss}
T {W=1, the pair stays under 4.2 kOhm at every corner} -60 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -200 -200 0 0 {name=M2 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -180 -230 0 1 {name=l5 lab=inp_i}
C {lab_pin.sym} -220 -200 0 0 {name=l6 lab=cal}
C {lab_pin.sym} -180 -170 0 1 {name=l7 lab=inp}
C {lab_pin.sym} -180 -200 0 1 {name=l8 lab=vdd}
T {W=2 carries the upper end, where the NMOS turns off} -60 -210 0 0 0.2 0.2 {}
T {Feedback switch} 500 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 -400 0 0 {name=M3 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 -430 0 1 {name=l9 lab=inn}
C {lab_pin.sym} 480 -400 0 0 {name=l10 lab=cal_b}
C {lab_pin.sym} 520 -370 0 1 {name=l11 lab=inn_i}
C {lab_pin.sym} 520 -400 0 1 {name=l12 lab=vss}
T {W=1, the pair stays under 4.2 kOhm at every corner} 640 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 -200 0 0 {name=M4 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 -230 0 1 {name=l13 lab=inn_i}
C {lab_pin.sym} 480 -200 0 0 {name=l14 lab=cal}
C {lab_pin.sym} 520 -170 0 1 {name=l15 lab=inn}
C {lab_pin.sym} 520 -200 0 1 {name=l16 lab=vdd}
T {W=2 carries the upper end, where the NMOS turns off} 640 -210 0 0 0.2 0.2 {}
T {Mid-supply switches} -200 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -200 200 0 0 {name=M5 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -180 170 0 1 {name=l17 lab=inp_i}
C {lab_pin.sym} -220 200 0 0 {name=l18 lab=cal}
C {lab_pin.sym} -180 230 0 1 {name=l19 lab=vmid}
C {lab_pin.sym} -180 200 0 1 {name=l20 lab=vss}
T {same as the input switch, for equal load and leakage} -60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -200 400 0 0 {name=M6 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -180 370 0 1 {name=l21 lab=vmid}
C {lab_pin.sym} -220 400 0 0 {name=l22 lab=cal_b}
C {lab_pin.sym} -180 430 0 1 {name=l23 lab=inp_i}
C {lab_pin.sym} -180 400 0 1 {name=l24 lab=vdd}
T {same as the input switch, for equal load and leakage} -60 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 200 0 0 {name=M7 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l25 lab=inn_i}
C {lab_pin.sym} 480 200 0 0 {name=l26 lab=cal}
C {lab_pin.sym} 520 230 0 1 {name=l27 lab=vmid}
C {lab_pin.sym} 520 200 0 1 {name=l28 lab=vss}
T {same as the input switch, for equal load and leakage} 640 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 400 0 0 {name=M8 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 370 0 1 {name=l29 lab=vmid}
C {lab_pin.sym} 480 400 0 0 {name=l30 lab=cal_b}
C {lab_pin.sym} 520 430 0 1 {name=l31 lab=inn_i}
C {lab_pin.sym} 520 400 0 1 {name=l32 lab=vdd}
T {same as the input switch, for equal load and leakage} 640 390 0 0 0.2 0.2 {}
T {Mid-supply divider} 1200 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -400 0 0 {name=M9 L=0.5 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1180 -400 0 0 {name=l34 lab=cal_b}
C {lab_pin.sym} 1220 -370 0 1 {name=l35 lab=divider_top}
C {lab_pin.sym} 1220 -400 0 1 {name=l36 lab=vdd}
T {W=8 for 0.7 kOhm, close to M10} 1340 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 -150 0 0 {name=R1
W=1
L=630
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 -180 0 1 {name=l37 lab=divider_top}
C {lab_pin.sym} 1200 -120 0 1 {name=l38 lab=vmid}
C {lab_pin.sym} 1180 -150 0 0 {name=l39 lab=vss}
T {W=1 L=630 for 200 kOhm, same as R2} 1340 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 100 0 0 {name=R2
W=1
L=630
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 70 0 1 {name=l40 lab=vmid}
C {lab_pin.sym} 1200 130 0 1 {name=l41 lab=divider_bottom}
C {lab_pin.sym} 1180 100 0 0 {name=l42 lab=vss}
T {W=1 L=630 for 200 kOhm, same as R1} 1340 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 350 0 0 {name=M10 L=0.5 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 320 0 1 {name=l43 lab=divider_bottom}
C {lab_pin.sym} 1180 350 0 0 {name=l44 lab=cal}
C {lab_pin.sym} 1220 380 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 1220 350 0 1 {name=l46 lab=vss}
T {W=3 for 0.6 kOhm, close to M9} 1340 340 0 0 0.2 0.2 {}
C {capa.sym} 1800 -150 0 0 {name=Cw_vmid value=5f}
C {lab_pin.sym} 1800 -180 0 0 {name=l47 lab=vmid}
C {lab_pin.sym} 1800 -120 0 0 {name=l48 lab=vss}
C {capa.sym} 2000 -150 0 0 {name=Cw_divider_top value=2f}
C {lab_pin.sym} 2000 -180 0 0 {name=l49 lab=divider_top}
C {lab_pin.sym} 2000 -120 0 0 {name=l50 lab=vss}
C {capa.sym} 2200 -150 0 0 {name=Cw_divider_bottom value=2f}
C {lab_pin.sym} 2200 -180 0 0 {name=l51 lab=divider_bottom}
C {lab_pin.sym} 2200 -120 0 0 {name=l52 lab=vss}
