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
C {ipin.sym} -600 -160 0 0 {name=p7 lab=search}
C {ipin.sym} -600 -120 0 0 {name=p8 lab=search_b}
C {ipin.sym} -600 -80 0 0 {name=p11 lab=pd}
C {iopin.sym} -600 -40 0 0 {name=p9 lab=vdd}
C {iopin.sym} -600 0 0 0 {name=p10 lab=vss}
T {Input switch, open while search or pd is high} -200 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -200 -400 0 0 {name=M1 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -180 -430 0 1 {name=l1 lab=inp}
C {lab_pin.sym} -220 -400 0 0 {name=l2 lab=inp_on}
C {lab_pin.sym} -180 -370 0 1 {name=l3 lab=inp_i}
C {lab_pin.sym} -180 -400 0 1 {name=l4 lab=vss}
T {W=1, the pair stays under 4.2 kOhm at every corner} -60 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -200 -200 0 0 {name=M2 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -180 -230 0 1 {name=l5 lab=inp_i}
C {lab_pin.sym} -220 -200 0 0 {name=l6 lab=inp_off}
C {lab_pin.sym} -180 -170 0 1 {name=l7 lab=inp}
C {lab_pin.sym} -180 -200 0 1 {name=l8 lab=vdd}
T {W=2 carries the upper end, where the NMOS turns off} -60 -210 0 0 0.2 0.2 {}
T {Feedback switch, open while cal or pd is high} 500 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 -400 0 0 {name=M3 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 -430 0 1 {name=l9 lab=inn}
C {lab_pin.sym} 480 -400 0 0 {name=l10 lab=inn_on}
C {lab_pin.sym} 520 -370 0 1 {name=l11 lab=inn_i}
C {lab_pin.sym} 520 -400 0 1 {name=l12 lab=vss}
T {W=1, the pair stays under 4.2 kOhm at every corner} 640 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 -200 0 0 {name=M4 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 -230 0 1 {name=l13 lab=inn_i}
C {lab_pin.sym} 480 -200 0 0 {name=l14 lab=inn_off}
C {lab_pin.sym} 520 -170 0 1 {name=l15 lab=inn}
C {lab_pin.sym} 520 -200 0 1 {name=l16 lab=vdd}
T {W=2 carries the upper end, where the NMOS turns off} 640 -210 0 0 0.2 0.2 {}
T {Mid-supply switches} -200 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -200 200 0 0 {name=M5 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -180 170 0 1 {name=l17 lab=inp_i}
C {lab_pin.sym} -220 200 0 0 {name=l18 lab=search}
C {lab_pin.sym} -180 230 0 1 {name=l19 lab=vmid}
C {lab_pin.sym} -180 200 0 1 {name=l20 lab=vss}
T {same as the input switch, for equal load and leakage} -60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -200 400 0 0 {name=M6 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -180 370 0 1 {name=l21 lab=vmid}
C {lab_pin.sym} -220 400 0 0 {name=l22 lab=search_b}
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
T {W=8 for 0.7 kOhm, close to M10; on while cal is high} 1340 -410 0 0 0.2 0.2 {}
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
T {W=3 for 0.6 kOhm, close to M9; on while cal is high} 1340 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 600 0 0 {name=M11 L=0.5 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1180 600 0 0 {name=l54 lab=search_b}
C {lab_pin.sym} 1220 630 0 1 {name=l55 lab=divider_top}
C {lab_pin.sym} 1220 600 0 1 {name=l56 lab=vdd}
T {same as M9, on while search is high, so inp_i never sits on an unpowered divider} 1340 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 800 0 0 {name=M12 L=0.5 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l57 lab=divider_bottom}
C {lab_pin.sym} 1180 800 0 0 {name=l58 lab=search}
C {lab_pin.sym} 1220 830 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1220 800 0 1 {name=l60 lab=vss}
T {same as M10, on while search is high} 1340 790 0 0 0.2 0.2 {}

T {Power-down} -600 1000 0 0 0.3 0.3 {}
T {In power-down both series switches open and both internal inputs are held at vss, so an edge driven onto the high-impedance out does not reach the input pairs. cal and search must be low in power-down, since the mid-supply switches and the divider still follow them.} -600 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -200 1200 0 0 {name=MNIP1 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -180 1170 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} -220 1200 0 0 {name=l102 lab=search}
C {lab_pin.sym} -180 1230 0 1 {name=l103 lab=inp_mid}
C {lab_pin.sym} -180 1200 0 1 {name=l104 lab=vdd}
T {NOR of search and pd, W=2 L=0.5 a side as the level shifters' output PMOS} -140 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 1200 0 0 {name=MNIP2 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 1170 0 1 {name=l105 lab=inp_mid}
C {lab_pin.sym} 480 1200 0 0 {name=l106 lab=pd}
C {lab_pin.sym} 520 1230 0 1 {name=l107 lab=inp_on}
C {lab_pin.sym} 520 1200 0 1 {name=l108 lab=vdd}
T {second of the series pair} 560 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 1200 0 0 {name=MNIN1 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l109 lab=inp_on}
C {lab_pin.sym} 1180 1200 0 0 {name=l110 lab=search}
C {lab_pin.sym} 1220 1230 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1220 1200 0 1 {name=l112 lab=vss}
T {W=1 L=0.5 as the level shifters' output NMOS} 1260 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1900 1200 0 0 {name=MNIN2 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1920 1170 0 1 {name=l113 lab=inp_on}
C {lab_pin.sym} 1880 1200 0 0 {name=l114 lab=pd}
C {lab_pin.sym} 1920 1230 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 1920 1200 0 1 {name=l116 lab=vss}
T {parallel pull-down for pd} 1960 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2600 1200 0 0 {name=MIIP L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2620 1170 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 2580 1200 0 0 {name=l118 lab=inp_on}
C {lab_pin.sym} 2620 1230 0 1 {name=l119 lab=inp_off}
C {lab_pin.sym} 2620 1200 0 1 {name=l120 lab=vdd}
T {inverter for the PMOS switch, W=2 L=0.5} 2660 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3300 1200 0 0 {name=MIIN L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3320 1170 0 1 {name=l121 lab=inp_off}
C {lab_pin.sym} 3280 1200 0 0 {name=l122 lab=inp_on}
C {lab_pin.sym} 3320 1230 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 3320 1200 0 1 {name=l124 lab=vss}
T {W=1 L=0.5} 3360 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -200 1460 0 0 {name=MNFP1 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -180 1430 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} -220 1460 0 0 {name=l126 lab=cal}
C {lab_pin.sym} -180 1490 0 1 {name=l127 lab=inn_mid}
C {lab_pin.sym} -180 1460 0 1 {name=l128 lab=vdd}
T {NOR of cal and pd, sized as for the input switch} -140 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 1460 0 0 {name=MNFP2 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 1430 0 1 {name=l129 lab=inn_mid}
C {lab_pin.sym} 480 1460 0 0 {name=l130 lab=pd}
C {lab_pin.sym} 520 1490 0 1 {name=l131 lab=inn_on}
C {lab_pin.sym} 520 1460 0 1 {name=l132 lab=vdd}
T {second of the series pair} 560 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 1460 0 0 {name=MNFN1 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 1430 0 1 {name=l133 lab=inn_on}
C {lab_pin.sym} 1180 1460 0 0 {name=l134 lab=cal}
C {lab_pin.sym} 1220 1490 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 1220 1460 0 1 {name=l136 lab=vss}
T {W=1 L=0.5} 1260 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1900 1460 0 0 {name=MNFN2 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1920 1430 0 1 {name=l137 lab=inn_on}
C {lab_pin.sym} 1880 1460 0 0 {name=l138 lab=pd}
C {lab_pin.sym} 1920 1490 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 1920 1460 0 1 {name=l140 lab=vss}
T {parallel pull-down for pd} 1960 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2600 1460 0 0 {name=MIFP L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2620 1430 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 2580 1460 0 0 {name=l142 lab=inn_on}
C {lab_pin.sym} 2620 1490 0 1 {name=l143 lab=inn_off}
C {lab_pin.sym} 2620 1460 0 1 {name=l144 lab=vdd}
T {inverter for the PMOS switch, W=2 L=0.5} 2660 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3300 1460 0 0 {name=MIFN L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3320 1430 0 1 {name=l145 lab=inn_off}
C {lab_pin.sym} 3280 1460 0 0 {name=l146 lab=inn_on}
C {lab_pin.sym} 3320 1490 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 3320 1460 0 1 {name=l148 lab=vss}
T {W=1 L=0.5} 3360 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -200 1720 0 0 {name=MCIP L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -180 1690 0 1 {name=l149 lab=inp_i}
C {lab_pin.sym} -220 1720 0 0 {name=l150 lab=pd}
C {lab_pin.sym} -180 1750 0 1 {name=l151 lab=vss}
C {lab_pin.sym} -180 1720 0 1 {name=l152 lab=vss}
T {W=0.42 L=20, inp_i to vss in power-down, weak so the input pairs' gates fall over about a microsecond and the NMOS tail, still on, holds tn at vss; matched by MCIN, so both inputs carry the same leakage} -140 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 1720 0 0 {name=MCIN L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 1690 0 1 {name=l153 lab=inn_i}
C {lab_pin.sym} 480 1720 0 0 {name=l154 lab=pd}
C {lab_pin.sym} 520 1750 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 520 1720 0 1 {name=l156 lab=vss}
T {W=0.42 L=20, inn_i to vss in power-down, as MCIP} 560 1660 0 0 0.2 0.2 {}
