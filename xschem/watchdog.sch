v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=TRIG}
C {ipin.sym} -400 -370 0 0 {name=p2 lab=EN}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=WAKE}
C {opin.sym} -400 -310 0 0 {name=p4 lab=TIMEOUT}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=VDDL}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=VSS}
T {rising edge of trig} -60 -500 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -400 0 0 {name=M1
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=VDDL}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=TRIG}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=TA}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=VDDL}
T {m1 to m6: three stages at l = 1 set the discharge pulse, 1.1 ns at ff_cold to 2.5 ns at ss_cold} -60 -355 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -250 0 0 {name=M2
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -280 0 1 {name=l5 lab=TA}
C {lab_pin.sym} -20 -250 0 0 {name=l6 lab=TRIG}
C {lab_pin.sym} 20 -220 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -250 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 -400 0 0 {name=M3
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 320 -430 0 1 {name=l9 lab=VDDL}
C {lab_pin.sym} 280 -400 0 0 {name=l10 lab=TA}
C {lab_pin.sym} 320 -370 0 1 {name=l11 lab=TB}
C {lab_pin.sym} 320 -400 0 1 {name=l12 lab=VDDL}
C {sky130_fd_pr/nfet_01v8.sym} 300 -250 0 0 {name=M4
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 -280 0 1 {name=l13 lab=TB}
C {lab_pin.sym} 280 -250 0 0 {name=l14 lab=TA}
C {lab_pin.sym} 320 -220 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 320 -250 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 -400 0 0 {name=M5
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 620 -430 0 1 {name=l17 lab=VDDL}
C {lab_pin.sym} 580 -400 0 0 {name=l18 lab=TB}
C {lab_pin.sym} 620 -370 0 1 {name=l19 lab=TDB}
C {lab_pin.sym} 620 -400 0 1 {name=l20 lab=VDDL}
C {sky130_fd_pr/nfet_01v8.sym} 600 -250 0 0 {name=M6
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 -280 0 1 {name=l21 lab=TDB}
C {lab_pin.sym} 580 -250 0 0 {name=l22 lab=TB}
C {lab_pin.sym} 620 -220 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 620 -250 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 -400 0 0 {name=M7
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 920 -430 0 1 {name=l25 lab=VDDL}
C {lab_pin.sym} 880 -400 0 0 {name=l26 lab=TRIG}
C {lab_pin.sym} 920 -370 0 1 {name=l27 lab=PULSEB}
C {lab_pin.sym} 920 -400 0 1 {name=l28 lab=VDDL}
T {m7 to m10: nand of trig and its delayed complement, so only a rising edge makes a pulse} 840 -355 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 -400 0 0 {name=M8
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 1220 -430 0 1 {name=l29 lab=VDDL}
C {lab_pin.sym} 1180 -400 0 0 {name=l30 lab=TDB}
C {lab_pin.sym} 1220 -370 0 1 {name=l31 lab=PULSEB}
C {lab_pin.sym} 1220 -400 0 1 {name=l32 lab=VDDL}
C {sky130_fd_pr/nfet_01v8.sym} 900 -250 0 0 {name=M9
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 -280 0 1 {name=l33 lab=PULSEB}
C {lab_pin.sym} 880 -250 0 0 {name=l34 lab=TRIG}
C {lab_pin.sym} 920 -220 0 1 {name=l35 lab=NAND_STACK}
C {lab_pin.sym} 920 -250 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -250 0 0 {name=M10
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 -280 0 1 {name=l37 lab=NAND_STACK}
C {lab_pin.sym} 1180 -250 0 0 {name=l38 lab=TDB}
C {lab_pin.sym} 1220 -220 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1220 -250 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1500 -400 0 0 {name=M11
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 1520 -430 0 1 {name=l41 lab=VDDL}
C {lab_pin.sym} 1480 -400 0 0 {name=l42 lab=PULSEB}
C {lab_pin.sym} 1520 -370 0 1 {name=l43 lab=PULSE}
C {lab_pin.sym} 1520 -400 0 1 {name=l44 lab=VDDL}
T {m11, m12: drive the 6 um gate of m13} 1440 -355 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -250 0 0 {name=M12
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 -280 0 1 {name=l45 lab=PULSE}
C {lab_pin.sym} 1480 -250 0 0 {name=l46 lab=PULSEB}
C {lab_pin.sym} 1520 -220 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1520 -250 0 1 {name=l48 lab=VSS}
T {timer} -60 -100 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M13
W=6
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l49 lab=TIMER}
C {lab_pin.sym} -20 0 0 0 {name=l50 lab=PULSE}
C {lab_pin.sym} 20 30 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l52 lab=VSS}
T {m13: empties c1 to within 3 mV in the 1.1 ns pulse at ff_cold} -60 45 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 0 0 0 {name=M14
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 320 -30 0 1 {name=l53 lab=VDDL}
C {lab_pin.sym} 280 0 0 0 {name=l54 lab=WAKE}
C {lab_pin.sym} 320 30 0 1 {name=l55 lab=WAKEB}
C {lab_pin.sym} 320 0 0 1 {name=l56 lab=VDDL}
T {m14, m15: wake complement} 240 45 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 150 0 0 {name=M15
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 120 0 1 {name=l57 lab=WAKEB}
C {lab_pin.sym} 280 150 0 0 {name=l58 lab=WAKE}
C {lab_pin.sym} 320 180 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 320 150 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 0 0 0 {name=M16
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 620 -30 0 1 {name=l61 lab=VDDL}
C {lab_pin.sym} 580 0 0 0 {name=l62 lab=WAKEB}
C {lab_pin.sym} 620 30 0 1 {name=l63 lab=FEED}
C {lab_pin.sym} 620 0 0 1 {name=l64 lab=VDDL}
T {m16: feed switch, off asleep, carries 18 uA at most} 540 45 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 150 0 0 {name=M17
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 120 0 1 {name=l65 lab=TIMER}
C {lab_pin.sym} 580 150 0 0 {name=l66 lab=WAKEB}
C {lab_pin.sym} 620 180 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 620 150 0 1 {name=l68 lab=VSS}
T {m17: holds c1 at vss while wake is low, minimum width} 540 195 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 900 0 0 0 {name=R1
L=190
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 900 -30 0 1 {name=l69 lab=FEED}
C {lab_pin.sym} 900 30 0 1 {name=l70 lab=TIMER}
C {lab_pin.sym} 880 0 0 0 {name=l71 lab=VSS}
T {r1: 90 kohm at tt, with c1 an rc of 89 ns; the timeout, 77 to 143 ns over the corners, leaves PD inside 60 to 152 ns from either last edge} 840 45 0 0 0.25 0.25 {}
T {pfets are hvt to keep the idle leakage down} 900 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 1 {name=l72 lab=TIMER}
C {lab_pin.sym} 1200 30 0 1 {name=l73 lab=VSS}
T {c1: 22 um square, 0.99 pF at tt} 1140 45 0 0 0.25 0.25 {}
T {schmitt trigger} -60 300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 400 0 0 {name=M18
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 20 370 0 1 {name=l74 lab=VDDL}
C {lab_pin.sym} -20 400 0 0 {name=l75 lab=TIMER}
C {lab_pin.sym} 20 430 0 1 {name=l76 lab=SCHMITT_P}
C {lab_pin.sym} 20 400 0 1 {name=l77 lab=VDDL}
T {m18 to m23: rising threshold 0.65 to 0.69 vddl over the corners, near 1 - 1/e where the timeout moves least with it} -60 445 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 400 0 0 {name=M19
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 320 370 0 1 {name=l78 lab=SCHMITT_P}
C {lab_pin.sym} 280 400 0 0 {name=l79 lab=TIMER}
C {lab_pin.sym} 320 430 0 1 {name=l80 lab=SETB}
C {lab_pin.sym} 320 400 0 1 {name=l81 lab=VDDL}
C {sky130_fd_pr/nfet_01v8.sym} 0 550 0 0 {name=M20
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 520 0 1 {name=l82 lab=SCHMITT_N}
C {lab_pin.sym} -20 550 0 0 {name=l83 lab=TIMER}
C {lab_pin.sym} 20 580 0 1 {name=l84 lab=VSS}
C {lab_pin.sym} 20 550 0 1 {name=l85 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 550 0 0 {name=M21
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 520 0 1 {name=l86 lab=SETB}
C {lab_pin.sym} 280 550 0 0 {name=l87 lab=TIMER}
C {lab_pin.sym} 320 580 0 1 {name=l88 lab=SCHMITT_N}
C {lab_pin.sym} 320 550 0 1 {name=l89 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 550 0 0 {name=M22
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 520 0 1 {name=l90 lab=VDDL}
C {lab_pin.sym} 580 550 0 0 {name=l91 lab=SETB}
C {lab_pin.sym} 620 580 0 1 {name=l92 lab=SCHMITT_N}
C {lab_pin.sym} 620 550 0 1 {name=l93 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 400 0 0 {name=M23
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 620 370 0 1 {name=l94 lab=SCHMITT_P}
C {lab_pin.sym} 580 400 0 0 {name=l95 lab=SETB}
C {lab_pin.sym} 620 430 0 1 {name=l96 lab=VSS}
C {lab_pin.sym} 620 400 0 1 {name=l97 lab=VDDL}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 400 0 0 {name=M24
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 920 370 0 1 {name=l98 lab=VDDL}
C {lab_pin.sym} 880 400 0 0 {name=l99 lab=SETB}
C {lab_pin.sym} 920 430 0 1 {name=l100 lab=SET}
C {lab_pin.sym} 920 400 0 1 {name=l101 lab=VDDL}
T {m24, m25: set, high once the timer crosses} 840 445 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 550 0 0 {name=M25
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 520 0 1 {name=l102 lab=SET}
C {lab_pin.sym} 880 550 0 0 {name=l103 lab=SETB}
C {lab_pin.sym} 920 580 0 1 {name=l104 lab=VSS}
C {lab_pin.sym} 920 550 0 1 {name=l105 lab=VSS}
T {timeout latch, cleared by en low} -60 700 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 800 0 0 {name=M26
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 20 770 0 1 {name=l106 lab=VDDL}
C {lab_pin.sym} -20 800 0 0 {name=l107 lab=EN}
C {lab_pin.sym} 20 830 0 1 {name=l108 lab=ENB}
C {lab_pin.sym} 20 800 0 1 {name=l109 lab=VDDL}
T {m26, m27: en complement, high while vddl ramps with en low, so the latch powers up clear} -60 845 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 950 0 0 {name=M27
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 920 0 1 {name=l110 lab=ENB}
C {lab_pin.sym} -20 950 0 0 {name=l111 lab=EN}
C {lab_pin.sym} 20 980 0 1 {name=l112 lab=VSS}
C {lab_pin.sym} 20 950 0 1 {name=l113 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 800 0 0 {name=M28
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 320 770 0 1 {name=l114 lab=VDDL}
C {lab_pin.sym} 280 800 0 0 {name=l115 lab=ENB}
C {lab_pin.sym} 320 830 0 1 {name=l116 lab=TIMEOUT_STACK}
C {lab_pin.sym} 320 800 0 1 {name=l117 lab=VDDL}
T {m28 to m31: nor of enb and timeoutb drives timeout and its wire to the sequencer} 240 845 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 800 0 0 {name=M29
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 620 770 0 1 {name=l118 lab=TIMEOUT_STACK}
C {lab_pin.sym} 580 800 0 0 {name=l119 lab=TIMEOUTB}
C {lab_pin.sym} 620 830 0 1 {name=l120 lab=TIMEOUT}
C {lab_pin.sym} 620 800 0 1 {name=l121 lab=VDDL}
C {sky130_fd_pr/nfet_01v8.sym} 300 950 0 0 {name=M30
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 920 0 1 {name=l122 lab=TIMEOUT}
C {lab_pin.sym} 280 950 0 0 {name=l123 lab=ENB}
C {lab_pin.sym} 320 980 0 1 {name=l124 lab=VSS}
C {lab_pin.sym} 320 950 0 1 {name=l125 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 950 0 0 {name=M31
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 920 0 1 {name=l126 lab=TIMEOUT}
C {lab_pin.sym} 580 950 0 0 {name=l127 lab=TIMEOUTB}
C {lab_pin.sym} 620 980 0 1 {name=l128 lab=VSS}
C {lab_pin.sym} 620 950 0 1 {name=l129 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 800 0 0 {name=M32
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 920 770 0 1 {name=l130 lab=VDDL}
C {lab_pin.sym} 880 800 0 0 {name=l131 lab=SET}
C {lab_pin.sym} 920 830 0 1 {name=l132 lab=TIMEOUTB_STACK}
C {lab_pin.sym} 920 800 0 1 {name=l133 lab=VDDL}
T {m32 to m35: nor of set and timeout, so timeout holds after wake falls and empties c1} 840 845 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 800 0 0 {name=M33
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 1220 770 0 1 {name=l134 lab=TIMEOUTB_STACK}
C {lab_pin.sym} 1180 800 0 0 {name=l135 lab=TIMEOUT}
C {lab_pin.sym} 1220 830 0 1 {name=l136 lab=TIMEOUTB}
C {lab_pin.sym} 1220 800 0 1 {name=l137 lab=VDDL}
C {sky130_fd_pr/nfet_01v8.sym} 900 950 0 0 {name=M34
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 920 0 1 {name=l138 lab=TIMEOUTB}
C {lab_pin.sym} 880 950 0 0 {name=l139 lab=SET}
C {lab_pin.sym} 920 980 0 1 {name=l140 lab=VSS}
C {lab_pin.sym} 920 950 0 1 {name=l141 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 950 0 0 {name=M35
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 920 0 1 {name=l142 lab=TIMEOUTB}
C {lab_pin.sym} 1180 950 0 0 {name=l143 lab=TIMEOUT}
C {lab_pin.sym} 1220 980 0 1 {name=l144 lab=VSS}
C {lab_pin.sym} 1220 950 0 1 {name=l145 lab=VSS}
