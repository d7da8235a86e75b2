v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TICAB comparator read-out and its latch} -600 -520 0 0 0.3 0.3 {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=out}
C {opin.sym} -600 -360 0 0 {name=p2 lab=cmp}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=cal}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=cal_b}
C {ipin.sym} -600 -240 0 0 {name=p5 lab=strobe}
C {ipin.sym} -600 -200 0 0 {name=p9 lab=pd}
C {ipin.sym} -600 -160 0 0 {name=p10 lab=pd_b}
C {iopin.sym} -600 -120 0 0 {name=p6 lab=dvdd}
C {iopin.sym} -600 -80 0 0 {name=p7 lab=vdd}
C {iopin.sym} -600 -40 0 0 {name=p8 lab=vss}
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
C {lab_pin.sym} -180 230 0 1 {name=l15 lab=footer_pd}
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
C {lab_pin.sym} 920 -170 0 1 {name=l23 lab=sensed}
C {lab_pin.sym} 920 -200 0 1 {name=l24 lab=dvdd}
T {W=2 to balance the W=1 NMOS} 1040 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 0 0 0 {name=M7 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l25 lab=sensed}
C {lab_pin.sym} 880 0 0 0 {name=l26 lab=decision_b}
C {lab_pin.sym} 920 30 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=l28 lab=vss}
T {W=1 drives the latch's input} 1040 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 -400 0 0 {name=M8 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 -430 0 1 {name=l35 lab=dvdd}
C {lab_pin.sym} 1480 -400 0 0 {name=l36 lab=strobe}
C {lab_pin.sym} 1520 -370 0 1 {name=l37 lab=strobe_b}
C {lab_pin.sym} 1520 -400 0 1 {name=l38 lab=dvdd}
T {thick oxide on dvdd like the whole latch, so strobe comes from ticab_cal with no level shifter; W=1 against the W=0.5 NMOS} 1640 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 -200 0 0 {name=M9 L=0.5 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 -230 0 1 {name=l39 lab=strobe_b}
C {lab_pin.sym} 1480 -200 0 0 {name=l40 lab=strobe}
C {lab_pin.sym} 1520 -170 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 1520 -200 0 1 {name=l42 lab=vss}
T {minimum size, drives two small gates} 1640 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 -400 0 0 {name=M10 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2120 -430 0 1 {name=l43 lab=dvdd}
C {lab_pin.sym} 2080 -400 0 0 {name=l44 lab=sensed}
C {lab_pin.sym} 2120 -370 0 1 {name=l45 lab=pass_p}
C {lab_pin.sym} 2120 -400 0 1 {name=l46 lab=dvdd}
T {W=1, small so that held_b carries little capacitance and regenerates fast} 2240 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 -200 0 0 {name=M11 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2120 -230 0 1 {name=l47 lab=pass_p}
C {lab_pin.sym} 2080 -200 0 0 {name=l48 lab=strobe}
C {lab_pin.sym} 2120 -170 0 1 {name=l49 lab=held_b}
C {lab_pin.sym} 2120 -200 0 1 {name=l50 lab=dvdd}
T {same size as M10; opens the input while strobe is high} 2240 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 0 0 0 {name=M12 L=0.5 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l51 lab=held_b}
C {lab_pin.sym} 2080 0 0 0 {name=l52 lab=strobe_b}
C {lab_pin.sym} 2120 30 0 1 {name=l53 lab=pass_n}
C {lab_pin.sym} 2120 0 0 1 {name=l54 lab=vss}
T {same size as M13; opens the input while strobe is high} 2240 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 200 0 0 {name=M13 L=0.5 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2120 170 0 1 {name=l55 lab=pass_n}
C {lab_pin.sym} 2080 200 0 0 {name=l56 lab=sensed}
C {lab_pin.sym} 2120 230 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 2120 200 0 1 {name=l58 lab=vss}
T {W=0.5, small so that held_b carries little capacitance} 2240 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2700 -200 0 0 {name=M14 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2720 -230 0 1 {name=l59 lab=dvdd}
C {lab_pin.sym} 2680 -200 0 0 {name=l60 lab=held_b}
C {lab_pin.sym} 2720 -170 0 1 {name=l61 lab=cmp}
C {lab_pin.sym} 2720 -200 0 1 {name=l62 lab=dvdd}
T {W=1 as every latch PMOS: twice the widths gave a regeneration time constant of 59 ns against 34 ns at ss_cold, wire loads left out} 2840 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2700 0 0 0 {name=M15 L=0.5 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 1 {name=l63 lab=cmp}
C {lab_pin.sym} 2680 0 0 0 {name=l64 lab=held_b}
C {lab_pin.sym} 2720 30 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 2720 0 0 1 {name=l66 lab=vss}
T {W=0.5 as every latch NMOS; drives the flip-flop's input} 2840 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3300 -400 0 0 {name=M16 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3320 -430 0 1 {name=l67 lab=dvdd}
C {lab_pin.sym} 3280 -400 0 0 {name=l68 lab=cmp}
C {lab_pin.sym} 3320 -370 0 1 {name=l69 lab=keep_p}
C {lab_pin.sym} 3320 -400 0 1 {name=l70 lab=dvdd}
T {as M14, so that the loop trips near the forward inverter's threshold} 3440 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3300 -200 0 0 {name=M17 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3320 -230 0 1 {name=l71 lab=keep_p}
C {lab_pin.sym} 3280 -200 0 0 {name=l72 lab=strobe_b}
C {lab_pin.sym} 3320 -170 0 1 {name=l73 lab=held_b}
C {lab_pin.sym} 3320 -200 0 1 {name=l74 lab=dvdd}
T {same size as M16; closes the loop while strobe is high} 3440 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3300 0 0 0 {name=M18 L=0.5 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3320 -30 0 1 {name=l75 lab=held_b}
C {lab_pin.sym} 3280 0 0 0 {name=l76 lab=strobe}
C {lab_pin.sym} 3320 30 0 1 {name=l77 lab=keep_n}
C {lab_pin.sym} 3320 0 0 1 {name=l78 lab=vss}
T {same size as M19; closes the loop while strobe is high} 3440 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3300 200 0 0 {name=M19 L=0.5 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3320 170 0 1 {name=l79 lab=keep_n}
C {lab_pin.sym} 3280 200 0 0 {name=l80 lab=cmp}
C {lab_pin.sym} 3320 230 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 3320 200 0 1 {name=l82 lab=vss}
T {as M15, for a symmetric loop} 3440 190 0 0 0.2 0.2 {}

T {Power-down} -600 500 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -200 700 0 0 {name=M20 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -180 670 0 1 {name=l201 lab=footer_pd}
C {lab_pin.sym} -220 700 0 0 {name=l202 lab=pd_b}
C {lab_pin.sym} -180 730 0 1 {name=l203 lab=vss}
C {lab_pin.sym} -180 700 0 1 {name=l204 lab=vss}
T {W=2 as M4, opens the footer in power-down whatever cal does} -140 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 440 700 0 0 {name=M21 L=0.5 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 460 670 0 1 {name=l205 lab=vdd}
C {lab_pin.sym} 420 700 0 0 {name=l206 lab=pd_b}
C {lab_pin.sym} 460 730 0 1 {name=l207 lab=decision_b}
C {lab_pin.sym} 460 700 0 1 {name=l208 lab=vdd}
T {minimum size as M5, holds decision_b at vdd in power-down, so sensed is low and cmp reads low while strobe is low} 500 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1080 700 0 0 {name=M22 L=0.5 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1100 670 0 1 {name=l221 lab=vdd}
C {lab_pin.sym} 1060 700 0 0 {name=l222 lab=pd_b}
C {lab_pin.sym} 1100 730 0 1 {name=l223 lab=header}
C {lab_pin.sym} 1100 700 0 1 {name=l224 lab=vdd}
T {minimum size, holds header at vdd in power-down, where M1 and M2 may both be off and an edge on out would lift it} 1140 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1720 700 0 0 {name=M23 L=0.5 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1740 670 0 1 {name=l231 lab=vdd}
C {lab_pin.sym} 1700 700 0 0 {name=l232 lab=pd_b}
C {lab_pin.sym} 1740 730 0 1 {name=l233 lab=footer_pd}
C {lab_pin.sym} 1740 700 0 1 {name=l234 lab=vdd}
T {minimum size, holds footer_pd at vdd in power-down, so M20's channel charge cannot leave it below vss} 1780 640 0 0 0.2 0.2 {}
