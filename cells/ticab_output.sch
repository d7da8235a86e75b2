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
C {ipin.sym} -400 -240 0 0 {name=p5 lab=pd}
C {ipin.sym} -400 -200 0 0 {name=p8 lab=pd_b}
C {iopin.sym} -400 -160 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=vss}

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
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -400 0 0 {name=CCP model=cap_mim_m3_1 W=29 L=29 MF=4 spiceprefix=X}
C {lab_pin.sym} 400 -430 0 0 {name=l9 lab=plate_p}
C {lab_pin.sym} 400 -370 0 0 {name=l10 lab=out}
T {Four 29 by 29 um units, since the kit's MIM is at most 30 um a side. 6.8 pF with CCN keeps the unity gain near 0.95 MHz at ff_hot with the larger NMOS pair, for 45 deg or more} 420 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -450 0 0 {name=MSPP L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -480 0 1 {name=l11 lab=gate_p}
C {lab_pin.sym} 580 -450 0 0 {name=l12 lab=sw_off}
C {lab_pin.sym} 620 -420 0 1 {name=l13 lab=plate_p}
C {lab_pin.sym} 620 -450 0 1 {name=l14 lab=vdd}
T {series switch, a few kOhm near vdd} 640 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 -450 0 0 {name=MSPN L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -480 0 1 {name=l15 lab=gate_p}
C {lab_pin.sym} 780 -450 0 0 {name=l16 lab=sw_on}
C {lab_pin.sym} 820 -420 0 1 {name=l17 lab=plate_p}
C {lab_pin.sym} 820 -450 0 1 {name=l18 lab=vss}
T {completes the gate when gate_p falls far} 840 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -300 0 0 {name=MHPP L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l19 lab=plate_p}
C {lab_pin.sym} 580 -300 0 0 {name=l20 lab=sw_on}
C {lab_pin.sym} 620 -270 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 620 -300 0 1 {name=l22 lab=vdd}
T {holds the free plate at vdd while the switches are open; it conducts both ways, so the plate stays inside the rails} 640 -320 0 0 0.2 0.2 {}

T {Miller capacitor, NMOS side} 300 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=CCN model=cap_mim_m3_1 W=29 L=29 MF=4 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l31 lab=plate_n}
C {lab_pin.sym} 400 30 0 0 {name=l32 lab=out}
T {matched to CCP} 420 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -50 0 0 {name=MSNN L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -80 0 1 {name=l33 lab=gate_n}
C {lab_pin.sym} 580 -50 0 0 {name=l34 lab=sw_on}
C {lab_pin.sym} 620 -20 0 1 {name=l35 lab=plate_n}
C {lab_pin.sym} 620 -50 0 1 {name=l36 lab=vss}
T {series switch, a few kOhm near vss} 640 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -50 0 0 {name=MSNP L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -80 0 1 {name=l37 lab=gate_n}
C {lab_pin.sym} 780 -50 0 0 {name=l38 lab=sw_off}
C {lab_pin.sym} 820 -20 0 1 {name=l39 lab=plate_n}
C {lab_pin.sym} 820 -50 0 1 {name=l40 lab=vdd}
T {completes the gate when gate_n rises far} 840 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 100 0 0 {name=MHNN L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l41 lab=plate_n}
C {lab_pin.sym} 580 100 0 0 {name=l42 lab=sw_off}
C {lab_pin.sym} 620 130 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 620 100 0 1 {name=l44 lab=vss}
T {holds the free plate at vss while the switches are open; it conducts both ways, so the plate stays inside the rails} 640 80 0 0 0.2 0.2 {}


T {Switch control and power-down} -200 300 0 0 0.3 0.3 {}
T {The Miller switches open while comp_off or pd is high. In power-down the gates are held at the rails that turn the output devices off, so out is high-impedance and an edge on it reaches only the held free plates.} -200 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -200 500 0 0 {name=MNORP1 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -180 470 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} -220 500 0 0 {name=l102 lab=comp_off}
C {lab_pin.sym} -180 530 0 1 {name=l103 lab=nor_mid}
C {lab_pin.sym} -180 500 0 1 {name=l104 lab=vdd}
T {NOR of comp_off and pd, W=2 L=0.5 a side as the level shifters' output PMOS} -140 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 440 500 0 0 {name=MNORP2 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 460 470 0 1 {name=l105 lab=nor_mid}
C {lab_pin.sym} 420 500 0 0 {name=l106 lab=pd}
C {lab_pin.sym} 460 530 0 1 {name=l107 lab=sw_on}
C {lab_pin.sym} 460 500 0 1 {name=l108 lab=vdd}
T {second of the series pair} 500 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1080 500 0 0 {name=MNORN1 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1100 470 0 1 {name=l109 lab=sw_on}
C {lab_pin.sym} 1060 500 0 0 {name=l110 lab=comp_off}
C {lab_pin.sym} 1100 530 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1100 500 0 1 {name=l112 lab=vss}
T {W=1 L=0.5 as the level shifters' output NMOS} 1140 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1720 500 0 0 {name=MNORN2 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1740 470 0 1 {name=l113 lab=sw_on}
C {lab_pin.sym} 1700 500 0 0 {name=l114 lab=pd}
C {lab_pin.sym} 1740 530 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 1740 500 0 1 {name=l116 lab=vss}
T {parallel pull-down for pd} 1780 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -200 760 0 0 {name=MINVP L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -180 730 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} -220 760 0 0 {name=l118 lab=sw_on}
C {lab_pin.sym} -180 790 0 1 {name=l119 lab=sw_off}
C {lab_pin.sym} -180 760 0 1 {name=l120 lab=vdd}
T {inverter for the other switch phase, W=2 L=0.5} -140 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 440 760 0 0 {name=MINVN L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 460 730 0 1 {name=l121 lab=sw_off}
C {lab_pin.sym} 420 760 0 0 {name=l122 lab=sw_on}
C {lab_pin.sym} 460 790 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 460 760 0 1 {name=l124 lab=vss}
T {W=1 L=0.5} 500 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1080 760 0 0 {name=MCGP L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1100 730 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 1060 760 0 0 {name=l126 lab=pd_b}
C {lab_pin.sym} 1100 790 0 1 {name=l127 lab=gate_p}
C {lab_pin.sym} 1100 760 0 1 {name=l128 lab=vdd}
T {W=1 L=0.5, gate_p to vdd in power-down; it overpowers the summing stage's few uA while the bias dies} 1140 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1720 760 0 0 {name=MCGN L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1740 730 0 1 {name=l129 lab=gate_n}
C {lab_pin.sym} 1700 760 0 0 {name=l130 lab=pd}
C {lab_pin.sym} 1740 790 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 1740 760 0 1 {name=l132 lab=vss}
T {W=1 L=0.5, gate_n to vss in power-down, as MCGP} 1780 700 0 0 0.2 0.2 {}
