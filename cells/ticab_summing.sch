v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TICAB folded-cascode summing stage} -200 -720 0 0 0.5 0.5 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=ntop_l}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=ntop_r}
C {iopin.sym} -400 -520 0 0 {name=p3 lab=pbot_l}
C {iopin.sym} -400 -480 0 0 {name=p4 lab=pbot_r}
C {opin.sym} -400 -440 0 0 {name=p5 lab=gate_p}
C {opin.sym} -400 -400 0 0 {name=p6 lab=gate_n}
C {iopin.sym} -400 -360 0 0 {name=p7 lab=ib_top}
C {iopin.sym} -400 -320 0 0 {name=p8 lab=ib_pcas}
C {iopin.sym} -400 -280 0 0 {name=p9 lab=ib_ncas}
C {iopin.sym} -400 -240 0 0 {name=p10 lab=ib_abp}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=ib_abn}
C {iopin.sym} -400 -160 0 0 {name=p12 lab=ib_fn}
C {iopin.sym} -400 -120 0 0 {name=p13 lab=vdd}
C {iopin.sym} -400 -80 0 0 {name=p14 lab=vss}

T {top current sources and cascodes} 0 -680 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -600 0 0 {name=MP5 L=4 W=48 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -630 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=ib_top}
C {lab_pin.sym} 20 -570 0 1 {name=l3 lab=ntop_l}
C {lab_pin.sym} 20 -600 0 1 {name=l4 lab=vdd}
T {12 uA, six times MPB1, three tail currents per branch} 40 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -600 0 0 {name=MP6 L=4 W=48 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -630 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 380 -600 0 0 {name=l6 lab=ib_top}
C {lab_pin.sym} 420 -570 0 1 {name=l7 lab=ntop_r}
C {lab_pin.sym} 420 -600 0 1 {name=l8 lab=vdd}
T {matched to MP5} 440 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -600 0 0 {name=MPB1 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -630 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 780 -600 0 0 {name=l10 lab=ib_top}
C {lab_pin.sym} 820 -570 0 1 {name=l11 lab=ib_top}
C {lab_pin.sym} 820 -600 0 1 {name=l12 lab=vdd}
T {2 uA reference diode} 840 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -450 0 0 {name=MP7 L=1 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -480 0 1 {name=l13 lab=ntop_l}
C {lab_pin.sym} -20 -450 0 0 {name=l14 lab=ib_pcas}
C {lab_pin.sym} 20 -420 0 1 {name=l15 lab=a_l}
C {lab_pin.sym} 20 -450 0 1 {name=l16 lab=vdd}
T {L=1 for speed; below the bad 1.2 to 3 um bins} 40 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -450 0 0 {name=MP8 L=1 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -480 0 1 {name=l17 lab=ntop_r}
C {lab_pin.sym} 380 -450 0 0 {name=l18 lab=ib_pcas}
C {lab_pin.sym} 420 -420 0 1 {name=l19 lab=gate_p}
C {lab_pin.sym} 420 -450 0 1 {name=l20 lab=vdd}
T {matched to MP7} 440 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -450 0 0 {name=MPB2 L=5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -480 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 780 -450 0 0 {name=l22 lab=ib_pcas}
C {lab_pin.sym} 820 -420 0 1 {name=l23 lab=ib_pcas}
C {lab_pin.sym} 820 -450 0 1 {name=l24 lab=vdd}
T {narrow diode puts 0.4 to 0.5 V across MP5 and MP6 at every corner} 840 -470 0 0 0.2 0.2 {}

T {floating current source, left branch} -100 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -250 0 0 {name=MP25 L=4 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -280 0 1 {name=l25 lab=a_l}
C {lab_pin.sym} -20 -250 0 0 {name=l26 lab=vabp}
C {lab_pin.sym} 20 -220 0 1 {name=l27 lab=x1}
C {lab_pin.sym} 20 -250 0 1 {name=l28 lab=vdd}
T {same as MP19 so a_l sits where gate_p does} 40 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -120 0 0 {name=MP25C L=4 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -150 0 1 {name=l29 lab=x1}
C {lab_pin.sym} -20 -120 0 0 {name=l30 lab=ib_abp}
C {lab_pin.sym} 20 -90 0 1 {name=l31 lab=b_l}
C {lab_pin.sym} 20 -120 0 1 {name=l32 lab=vdd}
T {cascode, splits the drop with MP25} 40 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -120 0 0 {name=MN26 L=2 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -150 0 1 {name=l33 lab=y1}
C {lab_pin.sym} 180 -120 0 0 {name=l34 lab=vfn}
C {lab_pin.sym} 220 -90 0 1 {name=l35 lab=b_l}
C {lab_pin.sym} 220 -120 0 1 {name=l36 lab=vss}
T {same as MN20} 240 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -250 0 0 {name=MN26C L=2 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -280 0 1 {name=l37 lab=a_l}
C {lab_pin.sym} 180 -250 0 0 {name=l38 lab=ib_fn}
C {lab_pin.sym} 220 -220 0 1 {name=l39 lab=y1}
C {lab_pin.sym} 220 -250 0 1 {name=l40 lab=vss}
T {cascode of MN26} 240 -270 0 0 0.2 0.2 {}

T {class-AB control, right branch} 400 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -250 0 0 {name=MP19 L=4 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -280 0 1 {name=l41 lab=gate_p}
C {lab_pin.sym} 380 -250 0 0 {name=l42 lab=vabp}
C {lab_pin.sym} 420 -220 0 1 {name=l43 lab=x2}
C {lab_pin.sym} 420 -250 0 1 {name=l44 lab=vdd}
T {density of MS2 at about 5 uA, closes the loop around MPO} 440 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -120 0 0 {name=MP19C L=4 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -150 0 1 {name=l45 lab=x2}
C {lab_pin.sym} 380 -120 0 0 {name=l46 lab=ib_abp}
C {lab_pin.sym} 420 -90 0 1 {name=l47 lab=gate_n}
C {lab_pin.sym} 420 -120 0 1 {name=l48 lab=vdd}
T {cascode, so gate_n sees a current source} 440 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -120 0 0 {name=MN20 L=2 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -150 0 1 {name=l49 lab=y2}
C {lab_pin.sym} 580 -120 0 0 {name=l50 lab=vabn}
C {lab_pin.sym} 620 -90 0 1 {name=l51 lab=gate_n}
C {lab_pin.sym} 620 -120 0 1 {name=l52 lab=vss}
T {density of MT2 at about 5 uA, closes the loop around MNO} 640 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -250 0 0 {name=MN20C L=2 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -280 0 1 {name=l53 lab=gate_p}
C {lab_pin.sym} 580 -250 0 0 {name=l54 lab=ib_abn}
C {lab_pin.sym} 620 -220 0 1 {name=l55 lab=y2}
C {lab_pin.sym} 620 -250 0 1 {name=l56 lab=vss}
T {cascode of MN20} 640 -270 0 0 0.2 0.2 {}

T {bottom mirror and cascodes} 0 20 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 100 0 0 {name=MN11 L=1 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l57 lab=b_l}
C {lab_pin.sym} -20 100 0 0 {name=l58 lab=ib_ncas}
C {lab_pin.sym} 20 130 0 1 {name=l59 lab=pbot_l}
C {lab_pin.sym} 20 100 0 1 {name=l60 lab=vss}
T {wide cascode, low vdsat for headroom above pbot} 40 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 100 0 0 {name=MN12 L=1 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l61 lab=gate_n}
C {lab_pin.sym} 380 100 0 0 {name=l62 lab=ib_ncas}
C {lab_pin.sym} 420 130 0 1 {name=l63 lab=pbot_r}
C {lab_pin.sym} 420 100 0 1 {name=l64 lab=vss}
T {matched to MN11} 440 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 250 0 0 {name=MN9 L=4 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l65 lab=pbot_l}
C {lab_pin.sym} -20 250 0 0 {name=l66 lab=b_l}
C {lab_pin.sym} 20 280 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 20 250 0 1 {name=l68 lab=vss}
T {mirror sink, about 14 uA; L=4 for output resistance} 40 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 250 0 0 {name=MN10 L=4 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 220 0 1 {name=l69 lab=pbot_r}
C {lab_pin.sym} 380 250 0 0 {name=l70 lab=b_l}
C {lab_pin.sym} 420 280 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 420 250 0 1 {name=l72 lab=vss}
T {matched to MN9} 440 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 100 0 0 {name=MNB3 L=6 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 70 0 1 {name=l73 lab=ib_ncas}
C {lab_pin.sym} 780 100 0 0 {name=l74 lab=ib_ncas}
C {lab_pin.sym} 820 130 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 820 100 0 1 {name=l76 lab=vss}
T {narrow diode puts about 0.3 V on MN9 and MN10, room for the trim sinks} 840 80 0 0 0.2 0.2 {}

T {class-AB bias stacks} 1200 -680 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -600 0 0 {name=MS1 L=1 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 -630 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 1180 -600 0 0 {name=l78 lab=s1}
C {lab_pin.sym} 1220 -570 0 1 {name=l79 lab=s1}
C {lab_pin.sym} 1220 -600 0 1 {name=l80 lab=vdd}
T {MPO density at 8 uA sets 120 uA quiescent, 16 um2 for matching} 1240 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -480 0 0 {name=MS2 L=4 W=64 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 -510 0 1 {name=l81 lab=s1}
C {lab_pin.sym} 1180 -480 0 0 {name=l82 lab=vabp}
C {lab_pin.sym} 1220 -450 0 1 {name=l83 lab=vabp}
C {lab_pin.sym} 1220 -480 0 1 {name=l84 lab=vdd}
T {replica of MP19 and MP25} 1240 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 -360 0 0 {name=MS3 L=2 W=12.8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 -390 0 1 {name=l85 lab=vabp}
C {lab_pin.sym} 1180 -360 0 0 {name=l86 lab=vabp}
C {lab_pin.sym} 1220 -330 0 1 {name=l87 lab=ib_abp}
C {lab_pin.sym} 1220 -360 0 1 {name=l88 lab=vss}
T {cascode gate, an NMOS diode below vabp: a third PMOS diode left the bias sink no headroom at ss_cold} 1240 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 -360 0 0 {name=MT1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 -390 0 1 {name=l89 lab=t1}
C {lab_pin.sym} 1580 -360 0 0 {name=l90 lab=t1}
C {lab_pin.sym} 1620 -330 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1620 -360 0 1 {name=l92 lab=vss}
T {MNO density at 8 uA, 4 um2 for matching} 1640 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 -480 0 0 {name=MT2 L=2 W=12.8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 -510 0 1 {name=l93 lab=vabn}
C {lab_pin.sym} 1580 -480 0 0 {name=l94 lab=vabn}
C {lab_pin.sym} 1620 -450 0 1 {name=l95 lab=t1}
C {lab_pin.sym} 1620 -480 0 1 {name=l96 lab=vss}
T {replica of MN20} 1640 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 -600 0 0 {name=MT3 L=2 W=12.8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 -630 0 1 {name=l97 lab=ib_abn}
C {lab_pin.sym} 1580 -600 0 0 {name=l98 lab=ib_abn}
C {lab_pin.sym} 1620 -570 0 1 {name=l99 lab=vabn}
C {lab_pin.sym} 1620 -600 0 1 {name=l100 lab=vss}
T {cascode gate, one diode above vabn} 1640 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 -360 0 0 {name=MF1 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 -390 0 1 {name=l101 lab=f1}
C {lab_pin.sym} 1980 -360 0 0 {name=l102 lab=f1}
C {lab_pin.sym} 2020 -330 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 2020 -360 0 1 {name=l104 lab=vss}
T {MN9 density at 2 uA} 2040 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 -480 0 0 {name=MF2 L=2 W=3.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 -510 0 1 {name=l105 lab=vfn}
C {lab_pin.sym} 1980 -480 0 0 {name=l106 lab=vfn}
C {lab_pin.sym} 2020 -450 0 1 {name=l107 lab=f1}
C {lab_pin.sym} 2020 -480 0 1 {name=l108 lab=vss}
T {replica of MN26} 2040 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 -600 0 0 {name=MF3 L=2 W=3.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 -630 0 1 {name=l109 lab=ib_fn}
C {lab_pin.sym} 1980 -600 0 0 {name=l110 lab=ib_fn}
C {lab_pin.sym} 2020 -570 0 1 {name=l111 lab=vfn}
C {lab_pin.sym} 2020 -600 0 1 {name=l112 lab=vss}
T {cascode gate, one diode above vfn} 2040 -620 0 0 0.2 0.2 {}

