v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {opin.sym} -400 80 0 0 {name=p3 lab=ib_ntail}
C {opin.sym} -400 120 0 0 {name=p4 lab=ib_ptail}
C {opin.sym} -400 160 0 0 {name=p5 lab=ib_top}
C {opin.sym} -400 200 0 0 {name=p6 lab=ib_pcas}
C {opin.sym} -400 240 0 0 {name=p7 lab=ib_ncas}
C {opin.sym} -400 280 0 0 {name=p8 lab=ib_abp}
C {opin.sym} -400 320 0 0 {name=p9 lab=ib_abn}
C {opin.sym} -400 360 0 0 {name=p10 lab=ib_fn}
C {opin.sym} -400 400 0 0 {name=p11 lab=ib_dac}
C {ipin.sym} -400 440 0 0 {name=p12 lab=pd}
C {ipin.sym} -400 480 0 0 {name=p13 lab=pd_b}
T {Beta multiplier} -40 -110 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=M3 L=8 W=4 nf=1 mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vbp}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {5 units of W=4 L=8 at 1 uA, long for output resistance} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 0 0 0 {name=M3C L=8 W=4 nf=1 mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l5 lab=vbp}
C {lab_pin.sym} 620 0 0 0 {name=l6 lab=vbpc}
C {lab_pin.sym} 660 30 0 1 {name=l7 lab=vbpc}
C {lab_pin.sym} 660 0 0 1 {name=l8 lab=vdd}
T {Cascode diode, same units as M3} 700 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1280 0 0 0 {name=M4 L=8 W=4 nf=1 mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 1260 0 0 0 {name=l10 lab=vbp}
C {lab_pin.sym} 1300 30 0 1 {name=l11 lab=m4_drain}
C {lab_pin.sym} 1300 0 0 1 {name=l12 lab=vdd}
T {Same units as M3, copies it into M1} 1340 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1920 0 0 0 {name=M4C L=8 W=4 nf=1 mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1940 -30 0 1 {name=l13 lab=m4_drain}
C {lab_pin.sym} 1900 0 0 0 {name=l14 lab=vbpc}
C {lab_pin.sym} 1940 30 0 1 {name=l15 lab=vbnc}
C {lab_pin.sym} 1940 0 0 1 {name=l16 lab=vdd}
T {Cascode, so vdd does not move the copy} 1980 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2560 0 0 0 {name=M1C L=4 W=8 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2580 -30 0 1 {name=l17 lab=vbnc}
C {lab_pin.sym} 2540 0 0 0 {name=l18 lab=vbnc}
C {lab_pin.sym} 2580 30 0 1 {name=l19 lab=vbn}
C {lab_pin.sym} 2580 0 0 1 {name=l20 lab=vss}
T {Cascode diode, same units as M1} 2620 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 260 0 0 {name=M1 L=4 W=8 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l21 lab=vbn}
C {lab_pin.sym} -20 260 0 0 {name=l22 lab=vbn}
C {lab_pin.sym} 20 290 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 260 0 1 {name=l24 lab=vss}
T {4 units of W=8 L=4, moderate inversion keeps the current near PTAT} 60 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 260 0 0 {name=M2C L=4 W=8 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 230 0 1 {name=l25 lab=vbpc}
C {lab_pin.sym} 620 260 0 0 {name=l26 lab=vbnc}
C {lab_pin.sym} 660 290 0 1 {name=l27 lab=m2_drain}
C {lab_pin.sym} 660 260 0 1 {name=l28 lab=vss}
T {Same as M1C, so M2 drain sits near vbn} 700 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1280 260 0 0 {name=M2 L=4 W=8 nf=1 mult=32
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1300 230 0 1 {name=l29 lab=m2_drain}
C {lab_pin.sym} 1260 260 0 0 {name=l30 lab=vbn}
C {lab_pin.sym} 1300 290 0 1 {name=l31 lab=m2_source}
C {lab_pin.sym} 1300 260 0 1 {name=l32 lab=vss}
T {32 units, K=8 against M1} 1340 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1920 260 0 0 {name=R1[4:0]
W=1
L=9.65
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1920 230 0 0 {name=l33 lab=m2_source,r1_tap[3:0]}
C {lab_pin.sym} 1920 290 0 0 {name=l34 lab=r1_tap[3:0],vss}
C {lab_pin.sym} 1900 260 0 0 {name=l35 lab=vss}
T {5 segments of W=1 L=9.65 in series, about 17.2 kOhm, the value of one W=1 L=53, sets 5 uA with K=8. Drawn as segments among R2's to match it, each a little shorter to make up for the head resistance that each segment adds} 1980 200 0 0 0.2 0.2 {}
T {Sink bias} -40 590 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 700 0 0 {name=M5 L=8 W=4 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} -20 700 0 0 {name=l37 lab=vbp}
C {lab_pin.sym} 20 730 0 1 {name=l38 lab=m5_drain}
C {lab_pin.sym} 20 700 0 1 {name=l39 lab=vdd}
T {2 units of M3, 2 uA for the sink diode} 60 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 700 0 0 {name=M5C L=8 W=4 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 670 0 1 {name=l40 lab=m5_drain}
C {lab_pin.sym} 620 700 0 0 {name=l41 lab=vbpc}
C {lab_pin.sym} 660 730 0 1 {name=l42 lab=vbn_sink}
C {lab_pin.sym} 660 700 0 1 {name=l43 lab=vdd}
T {Cascode, so vdd does not move the sinks} 700 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1280 700 0 0 {name=M6 L=8 W=1.2 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1300 670 0 1 {name=l44 lab=vbn_sink}
C {lab_pin.sym} 1260 700 0 0 {name=l45 lab=vbn_sink}
C {lab_pin.sym} 1300 730 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 1300 700 0 1 {name=l47 lab=vss}
T {Sink diode, 2 units of W=1.2 L=8 as in MN1 to MN5} 1340 640 0 0 0.2 0.2 {}
T {Start-up} -40 990 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1100 0 0 {name=MU1 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l48 lab=startup_top}
C {lab_pin.sym} -20 1100 0 0 {name=l49 lab=vbnc}
C {lab_pin.sym} 20 1130 0 1 {name=l50 lab=pullup1}
C {lab_pin.sym} 20 1100 0 1 {name=l51 lab=vdd}
T {W=0.42 L=20, 8 in series, 0.07 to 0.23 uA once vbnc is up} 60 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 1100 0 0 {name=MU2 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 1070 0 1 {name=l52 lab=pullup1}
C {lab_pin.sym} 620 1100 0 0 {name=l53 lab=vbnc}
C {lab_pin.sym} 660 1130 0 1 {name=l54 lab=pullup2}
C {lab_pin.sym} 660 1100 0 1 {name=l55 lab=vdd}
T {One of the 8 in series} 700 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1280 1100 0 0 {name=MU3 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1300 1070 0 1 {name=l56 lab=pullup2}
C {lab_pin.sym} 1260 1100 0 0 {name=l57 lab=vbnc}
C {lab_pin.sym} 1300 1130 0 1 {name=l58 lab=pullup3}
C {lab_pin.sym} 1300 1100 0 1 {name=l59 lab=vdd}
T {One of the 8 in series} 1340 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1920 1100 0 0 {name=MU4 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1940 1070 0 1 {name=l60 lab=pullup3}
C {lab_pin.sym} 1900 1100 0 0 {name=l61 lab=vbnc}
C {lab_pin.sym} 1940 1130 0 1 {name=l62 lab=pullup4}
C {lab_pin.sym} 1940 1100 0 1 {name=l63 lab=vdd}
T {One of the 8 in series} 1980 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2560 1100 0 0 {name=MU5 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2580 1070 0 1 {name=l64 lab=pullup4}
C {lab_pin.sym} 2540 1100 0 0 {name=l65 lab=vbnc}
C {lab_pin.sym} 2580 1130 0 1 {name=l66 lab=pullup5}
C {lab_pin.sym} 2580 1100 0 1 {name=l67 lab=vdd}
T {One of the 8 in series} 2620 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1360 0 0 {name=MU6 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1330 0 1 {name=l68 lab=pullup5}
C {lab_pin.sym} -20 1360 0 0 {name=l69 lab=vbnc}
C {lab_pin.sym} 20 1390 0 1 {name=l70 lab=pullup6}
C {lab_pin.sym} 20 1360 0 1 {name=l71 lab=vdd}
T {One of the 8 in series} 60 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 1360 0 0 {name=MU7 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 1330 0 1 {name=l72 lab=pullup6}
C {lab_pin.sym} 620 1360 0 0 {name=l73 lab=vbnc}
C {lab_pin.sym} 660 1390 0 1 {name=l74 lab=pullup7}
C {lab_pin.sym} 660 1360 0 1 {name=l75 lab=vdd}
T {One of the 8 in series} 700 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1280 1360 0 0 {name=MU8 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1300 1330 0 1 {name=l76 lab=pullup7}
C {lab_pin.sym} 1260 1360 0 0 {name=l77 lab=vbnc}
C {lab_pin.sym} 1300 1390 0 1 {name=l78 lab=kick}
C {lab_pin.sym} 1300 1360 0 1 {name=l79 lab=vdd}
T {One of the 8 in series} 1340 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1920 1360 0 0 {name=MS1 L=4 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1940 1330 0 1 {name=l80 lab=kick}
C {lab_pin.sym} 1900 1360 0 0 {name=l81 lab=vbn}
C {lab_pin.sym} 1940 1390 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 1940 1360 0 1 {name=l83 lab=vss}
T {One core unit, about 1.2 uA, overpowers the pull-up} 1980 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2560 1360 0 0 {name=MS2 L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2580 1330 0 1 {name=l84 lab=vbpc}
C {lab_pin.sym} 2540 1360 0 0 {name=l85 lab=kick}
C {lab_pin.sym} 2580 1390 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 2580 1360 0 1 {name=l87 lab=vss}
T {W=1 L=2, pulls vbpc down while the core is off} 2620 1300 0 0 0.2 0.2 {}
T {Outputs} -40 1790 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1900 0 0 {name=MN1 L=8 W=1.2 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1870 0 1 {name=l88 lab=ib_ptail}
C {lab_pin.sym} -20 1900 0 0 {name=l89 lab=vbn_sink}
C {lab_pin.sym} 20 1930 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 20 1900 0 1 {name=l91 lab=vss}
T {2 units of W=1.2 L=8 at 1 uA, narrow so the rise at 4.7 V drain stays under 5%} 60 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 1900 0 0 {name=MN2 L=8 W=1.2 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 1870 0 1 {name=l92 lab=ib_top}
C {lab_pin.sym} 620 1900 0 0 {name=l93 lab=vbn_sink}
C {lab_pin.sym} 660 1930 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 660 1900 0 1 {name=l95 lab=vss}
T {2 units for 2 uA} 700 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1280 1900 0 0 {name=MN3 L=8 W=1.2 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1300 1870 0 1 {name=l96 lab=ib_pcas}
C {lab_pin.sym} 1260 1900 0 0 {name=l97 lab=vbn_sink}
C {lab_pin.sym} 1300 1930 0 1 {name=l98 lab=vss}
C {lab_pin.sym} 1300 1900 0 1 {name=l99 lab=vss}
T {2 units for 2 uA} 1340 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1920 1900 0 0 {name=MN4 L=8 W=1.2 nf=1 mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1940 1870 0 1 {name=l100 lab=ib_abp}
C {lab_pin.sym} 1900 1900 0 0 {name=l101 lab=vbn_sink}
C {lab_pin.sym} 1940 1930 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 1940 1900 0 1 {name=l103 lab=vss}
T {8 units for 8 uA into the class-AB replica stack} 1980 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3200 1900 0 0 {name=MP1 L=8 W=4 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3220 1870 0 1 {name=l108 lab=vdd}
C {lab_pin.sym} 3180 1900 0 0 {name=l109 lab=vbp}
C {lab_pin.sym} 3220 1930 0 1 {name=l110 lab=ib_ntail}
C {lab_pin.sym} 3220 1900 0 1 {name=l111 lab=vdd}
T {2 units of W=4 L=8 at 1 uA as in M3} 3260 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2160 0 0 {name=MP2 L=8 W=4 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 2130 0 1 {name=l112 lab=vdd}
C {lab_pin.sym} -20 2160 0 0 {name=l113 lab=vbp}
C {lab_pin.sym} 20 2190 0 1 {name=l114 lab=ib_ncas}
C {lab_pin.sym} 20 2160 0 1 {name=l115 lab=vdd}
T {2 units for 2 uA} 60 2100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 2160 0 0 {name=MP3 L=8 W=4 nf=1 mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 2130 0 1 {name=l116 lab=vdd}
C {lab_pin.sym} 620 2160 0 0 {name=l117 lab=vbp}
C {lab_pin.sym} 660 2190 0 1 {name=l118 lab=ib_abn}
C {lab_pin.sym} 660 2160 0 1 {name=l119 lab=vdd}
T {8 units for 8 uA into the class-AB replica stack} 700 2100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1280 2160 0 0 {name=MP4 L=8 W=4 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1300 2130 0 1 {name=l120 lab=vdd}
C {lab_pin.sym} 1260 2160 0 0 {name=l121 lab=vbp}
C {lab_pin.sym} 1300 2190 0 1 {name=l122 lab=ib_fn}
C {lab_pin.sym} 1300 2160 0 1 {name=l123 lab=vdd}
T {2 units for 2 uA} 1340 2100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1920 2160 0 0 {name=MP5 L=8 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1940 2130 0 1 {name=l124 lab=vdd}
C {lab_pin.sym} 1900 2160 0 0 {name=l125 lab=vref_p}
C {lab_pin.sym} 1940 2190 0 1 {name=l126 lab=ib_dac}
C {lab_pin.sym} 1940 2160 0 1 {name=l127 lab=vdd}
T {1 unit against MR4's 2, the Vgs share of ib_dac, about 0.8 uA} 1980 2100 0 0 0.2 0.2 {}
T {DAC reference} -40 2490 0 0 0.3 0.3 {}
T {ib_dac is MR2's Vgs over R2, mirrored 2:1, plus a PTAT share from vbp. The input pairs' gm goes as 1/R1, so the input-referred step follows that sum and falls about 5 % from -40 to 85 C, as the untrimmed offset does. The loop needs no start-up of its own once vbp is up.} -40 2530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2660 0 0 {name=MR1 L=8 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 2630 0 1 {name=l152 lab=vdd}
C {lab_pin.sym} -20 2660 0 0 {name=l153 lab=vbp}
C {lab_pin.sym} 20 2690 0 1 {name=l154 lab=vgs_feed}
C {lab_pin.sym} 20 2660 0 1 {name=l155 lab=vdd}
T {1 unit of M3, 1 uA into the Vgs loop} 60 2600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 2660 0 0 {name=MR1C L=8 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 2630 0 1 {name=l156 lab=vgs_feed}
C {lab_pin.sym} 620 2660 0 0 {name=l157 lab=vbpc}
C {lab_pin.sym} 660 2690 0 1 {name=l158 lab=vgs_drain}
C {lab_pin.sym} 660 2660 0 1 {name=l159 lab=vdd}
T {Cascode, so vdd does not move the feed} 700 2600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1280 2660 0 0 {name=MR2 L=8 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1300 2630 0 1 {name=l160 lab=vgs_drain}
C {lab_pin.sym} 1260 2660 0 0 {name=l161 lab=vgs}
C {lab_pin.sym} 1300 2690 0 1 {name=l162 lab=vss}
C {lab_pin.sym} 1300 2660 0 1 {name=l163 lab=vss}
T {W=8 L=8 at 1 uA, moderate inversion: 0.91 V at tt, falling 0.8 mV/K} 1340 2600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1920 2660 0 0 {name=MR3 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1940 2630 0 1 {name=l164 lab=vref_p}
C {lab_pin.sym} 1900 2660 0 0 {name=l165 lab=vgs_drain}
C {lab_pin.sym} 1940 2690 0 1 {name=l166 lab=vgs}
C {lab_pin.sym} 1940 2660 0 1 {name=l167 lab=vss}
T {Follower that holds MR2's Vgs across R2 and carries its current} 1980 2600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2560 2660 0 0 {name=MR5 L=16 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2580 2630 0 1 {name=l168 lab=vss}
C {lab_pin.sym} 2540 2660 0 0 {name=l169 lab=vgs_drain}
C {lab_pin.sym} 2580 2690 0 1 {name=l170 lab=vss}
C {lab_pin.sym} 2580 2660 0 1 {name=l171 lab=vss}
T {Gate capacitor, 0.73 pF: the loop crosses at 1.9 MHz with 82 deg; without it, at 85 MHz with no margin} 2620 2600 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 2920 0 0 {name=R2[160:0]
W=1
L=9.65
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 2890 0 0 {name=l172 lab=vgs,r2_tap[159:0]}
C {lab_pin.sym} 0 2950 0 0 {name=l173 lab=r2_tap[159:0],vss}
C {lab_pin.sym} -20 2920 0 0 {name=l174 lab=vss}
T {161 segments as R1's, so the resistors' spread and temperature coefficient cancel in the step; about 554 kOhm, 1.6 uA} 60 2860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 2920 0 0 {name=MR4 L=8 W=4 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 2890 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 620 2920 0 0 {name=l176 lab=vref_p}
C {lab_pin.sym} 660 2950 0 1 {name=l177 lab=vref_p}
C {lab_pin.sym} 660 2920 0 1 {name=l178 lab=vdd}
T {2 units of M3 as diode for the R2 current} 700 2860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1280 2920 0 0 {name=MPT1 L=8 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1300 2890 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 1260 2920 0 0 {name=l180 lab=vbp}
C {lab_pin.sym} 1300 2950 0 1 {name=l181 lab=ptat1}
C {lab_pin.sym} 1300 2920 0 1 {name=l182 lab=vdd}
T {4 units of M3 in series, about 0.25 uA: this PTAT share sets the step's drift near -5 %} 1340 2860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1920 2920 0 0 {name=MPT2 L=8 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1940 2890 0 1 {name=l183 lab=ptat1}
C {lab_pin.sym} 1900 2920 0 0 {name=l184 lab=vbp}
C {lab_pin.sym} 1940 2950 0 1 {name=l185 lab=ptat2}
C {lab_pin.sym} 1940 2920 0 1 {name=l186 lab=vdd}
T {One of the 4 in series} 1980 2860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2560 2920 0 0 {name=MPT3 L=8 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2580 2890 0 1 {name=l187 lab=ptat2}
C {lab_pin.sym} 2540 2920 0 0 {name=l188 lab=vbp}
C {lab_pin.sym} 2580 2950 0 1 {name=l189 lab=ptat3}
C {lab_pin.sym} 2580 2920 0 1 {name=l190 lab=vdd}
T {One of the 4 in series} 2620 2860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 3180 0 0 {name=MPT4 L=8 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 3150 0 1 {name=l191 lab=ptat3}
C {lab_pin.sym} -20 3180 0 0 {name=l192 lab=vbp}
C {lab_pin.sym} 20 3210 0 1 {name=l193 lab=ib_dac}
C {lab_pin.sym} 20 3180 0 1 {name=l194 lab=vdd}
T {One of the 4 in series} 60 3120 0 0 0.2 0.2 {}
T {Power-down} -40 4190 0 0 0.3 0.3 {}
T {pd high turns the beta multiplier, its start-up and the DAC reference off and drives every output to the rail that leaves the diode it feeds in the core without current. Each switch is a short device, because it only has to hold its node against leakage and to discharge the node's own capacitance within a few us.} -40 4230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 4400 0 0 {name=MUE L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 4370 0 1 {name=l301 lab=vdd}
C {lab_pin.sym} -20 4400 0 0 {name=l302 lab=pd}
C {lab_pin.sym} 20 4430 0 1 {name=l303 lab=startup_top}
C {lab_pin.sym} 20 4400 0 1 {name=l304 lab=vdd}
T {W=1 L=0.5, opens the start-up chain in power-down, where vbnc is low and the chain would conduct into MNK} 60 4340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 4400 0 0 {name=MNK L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 4370 0 1 {name=l305 lab=kick}
C {lab_pin.sym} 620 4400 0 0 {name=l306 lab=pd}
C {lab_pin.sym} 660 4430 0 1 {name=l307 lab=vss}
C {lab_pin.sym} 660 4400 0 1 {name=l308 lab=vss}
T {W=1 L=0.5, holds kick low so the start-up cannot kick while pd is high} 700 4340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1280 4400 0 0 {name=MPV L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1300 4370 0 1 {name=l309 lab=vdd}
C {lab_pin.sym} 1260 4400 0 0 {name=l310 lab=pd_b}
C {lab_pin.sym} 1300 4430 0 1 {name=l311 lab=vbp}
C {lab_pin.sym} 1300 4400 0 1 {name=l312 lab=vdd}
T {W=1 L=0.5, vbp to vdd: the PMOS mirrors off} 1340 4340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1920 4400 0 0 {name=MPVC L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1940 4370 0 1 {name=l313 lab=vdd}
C {lab_pin.sym} 1900 4400 0 0 {name=l314 lab=pd_b}
C {lab_pin.sym} 1940 4430 0 1 {name=l315 lab=vbpc}
C {lab_pin.sym} 1940 4400 0 1 {name=l316 lab=vdd}
T {W=1 L=0.5, vbpc to vdd: the PMOS cascodes off} 1980 4340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2560 4400 0 0 {name=MNV L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2580 4370 0 1 {name=l317 lab=vbn}
C {lab_pin.sym} 2540 4400 0 0 {name=l318 lab=pd}
C {lab_pin.sym} 2580 4430 0 1 {name=l319 lab=vss}
C {lab_pin.sym} 2580 4400 0 1 {name=l320 lab=vss}
T {W=1 L=0.5, vbn to vss: the NMOS mirror and the kick release off} 2620 4340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 4660 0 0 {name=MNVC L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 4630 0 1 {name=l321 lab=vbnc}
C {lab_pin.sym} -20 4660 0 0 {name=l322 lab=pd}
C {lab_pin.sym} 20 4690 0 1 {name=l323 lab=vss}
C {lab_pin.sym} 20 4660 0 1 {name=l324 lab=vss}
T {W=1 L=0.5, vbnc to vss: the NMOS cascodes off} 60 4600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 4660 0 0 {name=MNVS L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 4630 0 1 {name=l325 lab=vbn_sink}
C {lab_pin.sym} 620 4660 0 0 {name=l326 lab=pd}
C {lab_pin.sym} 660 4690 0 1 {name=l327 lab=vss}
C {lab_pin.sym} 660 4660 0 1 {name=l328 lab=vss}
T {W=1 L=0.5, vbn_sink to vss: the sink outputs off} 700 4600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1280 4660 0 0 {name=MPREF L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1300 4630 0 1 {name=l329 lab=vdd}
C {lab_pin.sym} 1260 4660 0 0 {name=l330 lab=pd_b}
C {lab_pin.sym} 1300 4690 0 1 {name=l331 lab=vref_p}
C {lab_pin.sym} 1300 4660 0 1 {name=l332 lab=vdd}
T {W=1 L=0.5, vref_p to vdd: MP5 and MR4 off} 1340 4600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1920 4660 0 0 {name=MNREF L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1940 4630 0 1 {name=l333 lab=vgs_drain}
C {lab_pin.sym} 1900 4660 0 0 {name=l334 lab=pd}
C {lab_pin.sym} 1940 4690 0 1 {name=l335 lab=vss}
C {lab_pin.sym} 1940 4660 0 1 {name=l336 lab=vss}
T {W=1 L=0.5, vgs_drain to vss: the follower MR3 off} 1980 4600 0 0 0.2 0.2 {}
T {No clamp on ib_ntail: its diode in the core runs down on its own, so the NMOS tail stays on while the input pairs' gates fall and holds tn at vss} 2620 4600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 4920 0 0 {name=MCPTAIL L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 4890 0 1 {name=l341 lab=vdd}
C {lab_pin.sym} -20 4920 0 0 {name=l342 lab=pd_b}
C {lab_pin.sym} 20 4950 0 1 {name=l343 lab=ib_ptail}
C {lab_pin.sym} 20 4920 0 1 {name=l344 lab=vdd}
T {W=1 L=0.5, ib_ptail to vdd: the PMOS tail's diode carries nothing} 60 4860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 4920 0 0 {name=MCTOP L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 4890 0 1 {name=l345 lab=vdd}
C {lab_pin.sym} 620 4920 0 0 {name=l346 lab=pd_b}
C {lab_pin.sym} 660 4950 0 1 {name=l347 lab=ib_top}
C {lab_pin.sym} 660 4920 0 1 {name=l348 lab=vdd}
T {W=1 L=0.5, ib_top to vdd: the top current sources off} 700 4860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1280 4920 0 0 {name=MCPCAS L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1300 4890 0 1 {name=l349 lab=vdd}
C {lab_pin.sym} 1260 4920 0 0 {name=l350 lab=pd_b}
C {lab_pin.sym} 1300 4950 0 1 {name=l351 lab=ib_pcas}
C {lab_pin.sym} 1300 4920 0 1 {name=l352 lab=vdd}
T {W=1 L=0.5, ib_pcas to vdd: the PMOS cascodes off} 1340 4860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1920 4920 0 0 {name=MCNCAS L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1940 4890 0 1 {name=l353 lab=ib_ncas}
C {lab_pin.sym} 1900 4920 0 0 {name=l354 lab=pd}
C {lab_pin.sym} 1940 4950 0 1 {name=l355 lab=vss}
C {lab_pin.sym} 1940 4920 0 1 {name=l356 lab=vss}
T {W=1 L=0.5, ib_ncas to vss: the NMOS cascodes off} 1980 4860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2560 4920 0 0 {name=MCABP L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2580 4890 0 1 {name=l357 lab=vdd}
C {lab_pin.sym} 2540 4920 0 0 {name=l358 lab=pd_b}
C {lab_pin.sym} 2580 4950 0 1 {name=l359 lab=ib_abp}
C {lab_pin.sym} 2580 4920 0 1 {name=l360 lab=vdd}
T {W=1 L=0.5, ib_abp to vdd: the PMOS class-AB stack and its copies off} 2620 4860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 5180 0 0 {name=MCABN L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 5150 0 1 {name=l361 lab=ib_abn}
C {lab_pin.sym} -20 5180 0 0 {name=l362 lab=pd}
C {lab_pin.sym} 20 5210 0 1 {name=l363 lab=vss}
C {lab_pin.sym} 20 5180 0 1 {name=l364 lab=vss}
T {W=1 L=0.5, ib_abn to vss: the NMOS class-AB stack and its copies off} 60 5120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 5180 0 0 {name=MCFN L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 5150 0 1 {name=l365 lab=ib_fn}
C {lab_pin.sym} 620 5180 0 0 {name=l366 lab=pd}
C {lab_pin.sym} 660 5210 0 1 {name=l367 lab=vss}
C {lab_pin.sym} 660 5180 0 1 {name=l368 lab=vss}
T {W=1 L=0.5, ib_fn to vss: the floating source's NMOS off} 700 5120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1280 5180 0 0 {name=MCDAC L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1300 5150 0 1 {name=l369 lab=ib_dac}
C {lab_pin.sym} 1260 5180 0 0 {name=l370 lab=pd}
C {lab_pin.sym} 1300 5210 0 1 {name=l371 lab=vss}
C {lab_pin.sym} 1300 5180 0 1 {name=l372 lab=vss}
T {W=1 L=0.5, ib_dac to vss: every DAC unit off} 1340 5120 0 0 0.2 0.2 {}
T {The nodes inside the stacks are held too: a PMOS stack that turns off pushes its channel charge into them, which would leave them up to 0.7 V above vdd, with only junction leakage to bring them back.} -40 5410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 5560 0 0 {name=MPM4 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 5530 0 1 {name=l401 lab=vdd}
C {lab_pin.sym} -20 5560 0 0 {name=l402 lab=pd_b}
C {lab_pin.sym} 20 5590 0 1 {name=l403 lab=m4_drain}
C {lab_pin.sym} 20 5560 0 1 {name=l404 lab=vdd}
T {W=1 L=0.5, m4_drain to vdd, between M4 and M4C} 60 5500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 5560 0 0 {name=MPM5 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 5530 0 1 {name=l405 lab=vdd}
C {lab_pin.sym} 620 5560 0 0 {name=l406 lab=pd_b}
C {lab_pin.sym} 660 5590 0 1 {name=l407 lab=m5_drain}
C {lab_pin.sym} 660 5560 0 1 {name=l408 lab=vdd}
T {W=1 L=0.5, m5_drain to vdd, between M5 and M5C} 700 5500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1280 5560 0 0 {name=MPFEED L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1300 5530 0 1 {name=l409 lab=vdd}
C {lab_pin.sym} 1260 5560 0 0 {name=l410 lab=pd_b}
C {lab_pin.sym} 1300 5590 0 1 {name=l411 lab=vgs_feed}
C {lab_pin.sym} 1300 5560 0 1 {name=l412 lab=vdd}
T {W=1 L=0.5, vgs_feed to vdd, between MR1 and MR1C} 1340 5500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1920 5560 0 0 {name=MPPTAT1 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1940 5530 0 1 {name=l413 lab=vdd}
C {lab_pin.sym} 1900 5560 0 0 {name=l414 lab=pd_b}
C {lab_pin.sym} 1940 5590 0 1 {name=l415 lab=ptat1}
C {lab_pin.sym} 1940 5560 0 1 {name=l416 lab=vdd}
T {W=1 L=0.5, ptat1 to vdd, inside the PTAT stack} 1980 5500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2560 5560 0 0 {name=MPPTAT2 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2580 5530 0 1 {name=l417 lab=vdd}
C {lab_pin.sym} 2540 5560 0 0 {name=l418 lab=pd_b}
C {lab_pin.sym} 2580 5590 0 1 {name=l419 lab=ptat2}
C {lab_pin.sym} 2580 5560 0 1 {name=l420 lab=vdd}
T {W=1 L=0.5, ptat2 to vdd, inside the PTAT stack} 2620 5500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 5820 0 0 {name=MPPTAT3 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 5790 0 1 {name=l421 lab=vdd}
C {lab_pin.sym} -20 5820 0 0 {name=l422 lab=pd_b}
C {lab_pin.sym} 20 5850 0 1 {name=l423 lab=ptat3}
C {lab_pin.sym} 20 5820 0 1 {name=l424 lab=vdd}
T {W=1 L=0.5, ptat3 to vdd, inside the PTAT stack} 60 5760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 5820 0 0 {name=MNM2 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 5790 0 1 {name=l425 lab=m2_drain}
C {lab_pin.sym} 620 5820 0 0 {name=l426 lab=pd}
C {lab_pin.sym} 660 5850 0 1 {name=l427 lab=vss}
C {lab_pin.sym} 660 5820 0 1 {name=l428 lab=vss}
T {W=1 L=0.5, m2_drain to vss, between M2C and M2} 700 5760 0 0 0.2 0.2 {}
