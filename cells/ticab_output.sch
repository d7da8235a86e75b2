v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TICAB class-AB output stage} -200 -520 0 0 0.5 0.5 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=gate_p}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=gate_n}
C {opin.sym} -400 -320 0 0 {name=p3 lab=out}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=comp_off}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=comp_off_b}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=vss}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -300 0 0 {name=MPO L=1 W=240 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=gate_p}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=out}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=vdd}
T {120 uA quiescent, about 1.5 mS; L=1 stays below the bad PMOS bins} 40 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -100 0 0 {name=MNO L=1 W=60 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l5 lab=out}
C {lab_pin.sym} -20 -100 0 0 {name=l6 lab=gate_n}
C {lab_pin.sym} 20 -70 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -100 0 1 {name=l8 lab=vss}
T {120 uA quiescent, about 1.3 mS, sinks the 20 kOhm load at 0.5 V} 40 -120 0 0 0.2 0.2 {}

T {Miller capacitor, PMOS side} 300 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -400 0 0 {name=CCP model=cap_mim_m3_1 W=55 L=55 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -430 0 0 {name=l9 lab=plate_p}
C {lab_pin.sym} 400 -370 0 0 {name=l10 lab=out}
T {6 pF with CCN keeps the unity gain near 0.9 MHz at ff_hot, for 45 deg or more} 420 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -450 0 0 {name=MSPP L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -480 0 1 {name=l11 lab=gate_p}
C {lab_pin.sym} 580 -450 0 0 {name=l12 lab=comp_off}
C {lab_pin.sym} 620 -420 0 1 {name=l13 lab=plate_p}
C {lab_pin.sym} 620 -450 0 1 {name=l14 lab=vdd}
T {series switch, a few kOhm near vdd} 640 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 -450 0 0 {name=MSPN L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -480 0 1 {name=l15 lab=gate_p}
C {lab_pin.sym} 780 -450 0 0 {name=l16 lab=comp_off_b}
C {lab_pin.sym} 820 -420 0 1 {name=l17 lab=plate_p}
C {lab_pin.sym} 820 -450 0 1 {name=l18 lab=vss}
T {completes the gate when gate_p falls far} 840 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -300 0 0 {name=MHPP L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l19 lab=plate_p}
C {lab_pin.sym} 580 -300 0 0 {name=l20 lab=comp_off_b}
C {lab_pin.sym} 620 -270 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 620 -300 0 1 {name=l22 lab=vdd}
T {holds the free plate at vdd while comp_off is high; it conducts both ways, so the plate stays inside the rails} 640 -320 0 0 0.2 0.2 {}

T {Miller capacitor, NMOS side} 300 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=CCN model=cap_mim_m3_1 W=55 L=55 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l31 lab=plate_n}
C {lab_pin.sym} 400 30 0 0 {name=l32 lab=out}
T {matched to CCP} 420 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -50 0 0 {name=MSNN L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -80 0 1 {name=l33 lab=gate_n}
C {lab_pin.sym} 580 -50 0 0 {name=l34 lab=comp_off_b}
C {lab_pin.sym} 620 -20 0 1 {name=l35 lab=plate_n}
C {lab_pin.sym} 620 -50 0 1 {name=l36 lab=vss}
T {series switch, a few kOhm near vss} 640 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -50 0 0 {name=MSNP L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -80 0 1 {name=l37 lab=gate_n}
C {lab_pin.sym} 780 -50 0 0 {name=l38 lab=comp_off}
C {lab_pin.sym} 820 -20 0 1 {name=l39 lab=plate_n}
C {lab_pin.sym} 820 -50 0 1 {name=l40 lab=vdd}
T {completes the gate when gate_n rises far} 840 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 100 0 0 {name=MHNN L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l41 lab=plate_n}
C {lab_pin.sym} 580 100 0 0 {name=l42 lab=comp_off}
C {lab_pin.sym} 620 130 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 620 100 0 1 {name=l44 lab=vss}
T {holds the free plate at vss while comp_off is high; it conducts both ways, so the plate stays inside the rails} 640 80 0 0 0.2 0.2 {}

T {estimated wire loads} 1200 -420 0 0 0.2 0.2 {}
C {capa.sym} 1200 -350 0 0 {name=Cw_plate_p value=5f}
C {lab_pin.sym} 1200 -380 0 0 {name=l53 lab=plate_p}
C {lab_pin.sym} 1200 -320 0 0 {name=l54 lab=vss}
C {capa.sym} 1300 -350 0 0 {name=Cw_plate_n value=5f}
C {lab_pin.sym} 1300 -380 0 0 {name=l55 lab=plate_n}
C {lab_pin.sym} 1300 -320 0 0 {name=l56 lab=vss}
