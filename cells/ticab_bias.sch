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
C {sky130_fd_pr/res_high_po.sym} 1920 260 0 0 {name=R1
W=1
L=53
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1920 230 0 0 {name=l33 lab=m2_source}
C {lab_pin.sym} 1920 290 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 1900 260 0 0 {name=l35 lab=vss}
T {W=1 L=53, about 17.6 kOhm sets 5 uA with K=8} 1980 200 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 20 1070 0 1 {name=l48 lab=vdd}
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
C {lab_pin.sym} 1900 2160 0 0 {name=l125 lab=vbp}
C {lab_pin.sym} 1940 2190 0 1 {name=l126 lab=ib_dac}
C {lab_pin.sym} 1940 2160 0 1 {name=l127 lab=vdd}
T {1 unit for 1 uA} 1980 2100 0 0 0.2 0.2 {}
T {Estimated wire loads} -40 2490 0 0 0.3 0.3 {}
C {capa.sym} 0 2600 0 0 {name=Cw_vbp
m=1
value=10f}
C {lab_pin.sym} 0 2570 0 0 {name=l132 lab=vbp}
C {lab_pin.sym} 0 2630 0 0 {name=l133 lab=vss}
C {capa.sym} 640 2600 0 0 {name=Cw_vbpc
m=1
value=5f}
C {lab_pin.sym} 640 2570 0 0 {name=l134 lab=vbpc}
C {lab_pin.sym} 640 2630 0 0 {name=l135 lab=vss}
C {capa.sym} 1280 2600 0 0 {name=Cw_m4_drain
m=1
value=2f}
C {lab_pin.sym} 1280 2570 0 0 {name=l136 lab=m4_drain}
C {lab_pin.sym} 1280 2630 0 0 {name=l137 lab=vss}
C {capa.sym} 1920 2600 0 0 {name=Cw_vbnc
m=1
value=5f}
C {lab_pin.sym} 1920 2570 0 0 {name=l138 lab=vbnc}
C {lab_pin.sym} 1920 2630 0 0 {name=l139 lab=vss}
C {capa.sym} 2560 2600 0 0 {name=Cw_vbn
m=1
value=5f}
C {lab_pin.sym} 2560 2570 0 0 {name=l140 lab=vbn}
C {lab_pin.sym} 2560 2630 0 0 {name=l141 lab=vss}
C {capa.sym} 0 2860 0 0 {name=Cw_m2_drain
m=1
value=3f}
C {lab_pin.sym} 0 2830 0 0 {name=l142 lab=m2_drain}
C {lab_pin.sym} 0 2890 0 0 {name=l143 lab=vss}
C {capa.sym} 640 2860 0 0 {name=Cw_m2_source
m=1
value=3f}
C {lab_pin.sym} 640 2830 0 0 {name=l144 lab=m2_source}
C {lab_pin.sym} 640 2890 0 0 {name=l145 lab=vss}
C {capa.sym} 1280 2860 0 0 {name=Cw_m5_drain
m=1
value=2f}
C {lab_pin.sym} 1280 2830 0 0 {name=l146 lab=m5_drain}
C {lab_pin.sym} 1280 2890 0 0 {name=l147 lab=vss}
C {capa.sym} 1920 2860 0 0 {name=Cw_vbn_sink
m=1
value=8f}
C {lab_pin.sym} 1920 2830 0 0 {name=l148 lab=vbn_sink}
C {lab_pin.sym} 1920 2890 0 0 {name=l149 lab=vss}
C {capa.sym} 2560 2860 0 0 {name=Cw_kick
m=1
value=3f}
C {lab_pin.sym} 2560 2830 0 0 {name=l150 lab=kick}
C {lab_pin.sym} 2560 2890 0 0 {name=l151 lab=vss}
