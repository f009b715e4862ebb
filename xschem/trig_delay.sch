v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=TRIG}
C {ipin.sym} -400 -370 0 0 {name=p2 lab=EN}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=TIMEOUT}
C {opin.sym} -400 -310 0 0 {name=p4 lab=TRIGD}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=VDDL}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=VSS}
T {enable} -60 -500 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -400 0 0 {name=M1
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
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=VDDL}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=ENB}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=VDDL}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 -400 0 0 {name=M3
W=0.84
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
C {lab_pin.sym} 320 -430 0 1 {name=l5 lab=VDDL}
C {lab_pin.sym} 280 -400 0 0 {name=l6 lab=TIMEOUT}
C {lab_pin.sym} 320 -370 0 1 {name=l7 lab=D_STACK}
C {lab_pin.sym} 320 -400 0 1 {name=l8 lab=VDDL}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 -400 0 0 {name=M4
W=0.84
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
C {lab_pin.sym} 620 -430 0 1 {name=l9 lab=D_STACK}
C {lab_pin.sym} 580 -400 0 0 {name=l10 lab=ENB}
C {lab_pin.sym} 620 -370 0 1 {name=l11 lab=D}
C {lab_pin.sym} 620 -400 0 1 {name=l12 lab=VDDL}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 -400 0 0 {name=M7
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
C {lab_pin.sym} 920 -430 0 1 {name=l13 lab=VDDL}
C {lab_pin.sym} 880 -400 0 0 {name=l14 lab=D}
C {lab_pin.sym} 920 -370 0 1 {name=l15 lab=DB}
C {lab_pin.sym} 920 -400 0 1 {name=l16 lab=VDDL}
C {sky130_fd_pr/nfet_01v8.sym} 0 -250 0 0 {name=M2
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
C {lab_pin.sym} 20 -280 0 1 {name=l17 lab=ENB}
C {lab_pin.sym} -20 -250 0 0 {name=l18 lab=EN}
C {lab_pin.sym} 20 -220 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 -250 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 -250 0 0 {name=M5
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
C {lab_pin.sym} 320 -280 0 1 {name=l21 lab=D}
C {lab_pin.sym} 280 -250 0 0 {name=l22 lab=TIMEOUT}
C {lab_pin.sym} 320 -220 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 320 -250 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -250 0 0 {name=M6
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
C {lab_pin.sym} 620 -280 0 1 {name=l25 lab=D}
C {lab_pin.sym} 580 -250 0 0 {name=l26 lab=ENB}
C {lab_pin.sym} 620 -220 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 620 -250 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 -250 0 0 {name=M8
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
C {lab_pin.sym} 920 -280 0 1 {name=l29 lab=DB}
C {lab_pin.sym} 880 -250 0 0 {name=l30 lab=D}
C {lab_pin.sym} 920 -220 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 920 -250 0 1 {name=l32 lab=VSS}
T {m1, m2: en complement, minimum size, en is static} -60 -155 0 0 0.25 0.25 {}
T {m3 to m6: d = en and not timeout, minimum nfets, pfets doubled for their stack} 240 -135 0 0 0.25 0.25 {}
T {m7, m8: db, minimum size} 840 -115 0 0 0.25 0.25 {}
T {set and reset} -60 0 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 100 0 0 {name=M9
W=0.84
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
C {lab_pin.sym} 20 70 0 1 {name=l33 lab=VDDL}
C {lab_pin.sym} -20 100 0 0 {name=l34 lab=DB}
C {lab_pin.sym} 20 130 0 1 {name=l35 lab=S_STACK1}
C {lab_pin.sym} 20 100 0 1 {name=l36 lab=VDDL}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 100 0 0 {name=M10
W=0.84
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
C {lab_pin.sym} 320 70 0 1 {name=l37 lab=S_STACK1}
C {lab_pin.sym} 280 100 0 0 {name=l38 lab=Q}
C {lab_pin.sym} 320 130 0 1 {name=l39 lab=S_STACK2}
C {lab_pin.sym} 320 100 0 1 {name=l40 lab=VDDL}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 100 0 0 {name=M11
W=0.84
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
C {lab_pin.sym} 620 70 0 1 {name=l41 lab=S_STACK2}
C {lab_pin.sym} 580 100 0 0 {name=l42 lab=TRIG}
C {lab_pin.sym} 620 130 0 1 {name=l43 lab=S}
C {lab_pin.sym} 620 100 0 1 {name=l44 lab=VDDL}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 100 0 0 {name=M15
W=0.84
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
C {lab_pin.sym} 920 70 0 1 {name=l45 lab=VDDL}
C {lab_pin.sym} 880 100 0 0 {name=l46 lab=D}
C {lab_pin.sym} 920 130 0 1 {name=l47 lab=R_STACK1}
C {lab_pin.sym} 920 100 0 1 {name=l48 lab=VDDL}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 100 0 0 {name=M16
W=0.84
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
C {lab_pin.sym} 1220 70 0 1 {name=l49 lab=R_STACK1}
C {lab_pin.sym} 1180 100 0 0 {name=l50 lab=QB}
C {lab_pin.sym} 1220 130 0 1 {name=l51 lab=R_STACK2}
C {lab_pin.sym} 1220 100 0 1 {name=l52 lab=VDDL}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1500 100 0 0 {name=M17
W=0.84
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
C {lab_pin.sym} 1520 70 0 1 {name=l53 lab=R_STACK2}
C {lab_pin.sym} 1480 100 0 0 {name=l54 lab=TRIG}
C {lab_pin.sym} 1520 130 0 1 {name=l55 lab=R}
C {lab_pin.sym} 1520 100 0 1 {name=l56 lab=VDDL}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=M12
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
C {lab_pin.sym} 20 220 0 1 {name=l57 lab=S}
C {lab_pin.sym} -20 250 0 0 {name=l58 lab=DB}
C {lab_pin.sym} 20 280 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 20 250 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 250 0 0 {name=M13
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
C {lab_pin.sym} 320 220 0 1 {name=l61 lab=S}
C {lab_pin.sym} 280 250 0 0 {name=l62 lab=Q}
C {lab_pin.sym} 320 280 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 320 250 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 250 0 0 {name=M14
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
C {lab_pin.sym} 620 220 0 1 {name=l65 lab=S}
C {lab_pin.sym} 580 250 0 0 {name=l66 lab=TRIG}
C {lab_pin.sym} 620 280 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 620 250 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 250 0 0 {name=M18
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
C {lab_pin.sym} 920 220 0 1 {name=l69 lab=R}
C {lab_pin.sym} 880 250 0 0 {name=l70 lab=D}
C {lab_pin.sym} 920 280 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 920 250 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 250 0 0 {name=M19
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
C {lab_pin.sym} 1220 220 0 1 {name=l73 lab=R}
C {lab_pin.sym} 1180 250 0 0 {name=l74 lab=QB}
C {lab_pin.sym} 1220 280 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1220 250 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 250 0 0 {name=M20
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
C {lab_pin.sym} 1520 220 0 1 {name=l77 lab=R}
C {lab_pin.sym} 1480 250 0 0 {name=l78 lab=TRIG}
C {lab_pin.sym} 1520 280 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1520 250 0 1 {name=l80 lab=VSS}
T {m9 to m14: s = nor(trig, db, q) sets q only while trig is low and ends once q is high} -60 345 0 0 0.25 0.25 {}
T {m15 to m20: r = nor(trig, d, qb) clears q only while trig is low and ends once q is low} 840 365 0 0 0.25 0.25 {}
T {minimum nfets, pfets doubled for the stack of three; none of them switches while d holds} -60 385 0 0 0.25 0.25 {}
T {latch} -60 500 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 600 0 0 {name=M21
W=0.84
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
C {lab_pin.sym} 20 570 0 1 {name=l81 lab=VDDL}
C {lab_pin.sym} -20 600 0 0 {name=l82 lab=QB}
C {lab_pin.sym} 20 630 0 1 {name=l83 lab=Q_STACK}
C {lab_pin.sym} 20 600 0 1 {name=l84 lab=VDDL}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 600 0 0 {name=M22
W=0.84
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
C {lab_pin.sym} 320 570 0 1 {name=l85 lab=Q_STACK}
C {lab_pin.sym} 280 600 0 0 {name=l86 lab=R}
C {lab_pin.sym} 320 630 0 1 {name=l87 lab=Q}
C {lab_pin.sym} 320 600 0 1 {name=l88 lab=VDDL}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 600 0 0 {name=M25
W=0.84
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
C {lab_pin.sym} 620 570 0 1 {name=l89 lab=VDDL}
C {lab_pin.sym} 580 600 0 0 {name=l90 lab=Q}
C {lab_pin.sym} 620 630 0 1 {name=l91 lab=QB_STACK}
C {lab_pin.sym} 620 600 0 1 {name=l92 lab=VDDL}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 600 0 0 {name=M26
W=0.84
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
C {lab_pin.sym} 920 570 0 1 {name=l93 lab=QB_STACK}
C {lab_pin.sym} 880 600 0 0 {name=l94 lab=S}
C {lab_pin.sym} 920 630 0 1 {name=l95 lab=QB}
C {lab_pin.sym} 920 600 0 1 {name=l96 lab=VDDL}
C {sky130_fd_pr/nfet_01v8.sym} 0 750 0 0 {name=M23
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
C {lab_pin.sym} 20 720 0 1 {name=l97 lab=Q}
C {lab_pin.sym} -20 750 0 0 {name=l98 lab=QB}
C {lab_pin.sym} 20 780 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 20 750 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 750 0 0 {name=M24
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
C {lab_pin.sym} 320 720 0 1 {name=l101 lab=Q}
C {lab_pin.sym} 280 750 0 0 {name=l102 lab=R}
C {lab_pin.sym} 320 780 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 320 750 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 750 0 0 {name=M27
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
C {lab_pin.sym} 620 720 0 1 {name=l105 lab=QB}
C {lab_pin.sym} 580 750 0 0 {name=l106 lab=Q}
C {lab_pin.sym} 620 780 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 620 750 0 1 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 750 0 0 {name=M28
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
C {lab_pin.sym} 920 720 0 1 {name=l109 lab=QB}
C {lab_pin.sym} 880 750 0 0 {name=l110 lab=S}
C {lab_pin.sym} 920 780 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 920 750 0 1 {name=l112 lab=VSS}
T {m21 to m24: q = nor(r, qb), minimum size, switches only when the gate opens or closes} -60 845 0 0 0.25 0.25 {}
T {m25 to m28: qb = nor(s, q), as m21 to m24} 540 865 0 0 0.25 0.25 {}
T {output} -60 1000 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 1100 0 0 {name=M29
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
C {lab_pin.sym} 20 1070 0 1 {name=l113 lab=VDDL}
C {lab_pin.sym} -20 1100 0 0 {name=l114 lab=TRIG}
C {lab_pin.sym} 20 1130 0 1 {name=l115 lab=TRIGDB}
C {lab_pin.sym} 20 1100 0 1 {name=l116 lab=VDDL}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 1100 0 0 {name=M30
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
C {lab_pin.sym} 320 1070 0 1 {name=l117 lab=VDDL}
C {lab_pin.sym} 280 1100 0 0 {name=l118 lab=Q}
C {lab_pin.sym} 320 1130 0 1 {name=l119 lab=TRIGDB}
C {lab_pin.sym} 320 1100 0 1 {name=l120 lab=VDDL}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 1100 0 0 {name=M33
W=5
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
C {lab_pin.sym} 620 1070 0 1 {name=l121 lab=VDDL}
C {lab_pin.sym} 580 1100 0 0 {name=l122 lab=TRIGDB}
C {lab_pin.sym} 620 1130 0 1 {name=l123 lab=TRIGD}
C {lab_pin.sym} 620 1100 0 1 {name=l124 lab=VDDL}
C {sky130_fd_pr/nfet_01v8.sym} 0 1250 0 0 {name=M31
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
C {lab_pin.sym} 20 1220 0 1 {name=l125 lab=TRIGDB}
C {lab_pin.sym} -20 1250 0 0 {name=l126 lab=TRIG}
C {lab_pin.sym} 20 1280 0 1 {name=l127 lab=NAND_STACK}
C {lab_pin.sym} 20 1250 0 1 {name=l128 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 1250 0 0 {name=M32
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
C {lab_pin.sym} 320 1220 0 1 {name=l129 lab=NAND_STACK}
C {lab_pin.sym} 280 1250 0 0 {name=l130 lab=Q}
C {lab_pin.sym} 320 1280 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 320 1250 0 1 {name=l132 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 1250 0 0 {name=M34
W=1.5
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
C {lab_pin.sym} 620 1220 0 1 {name=l133 lab=TRIGD}
C {lab_pin.sym} 580 1250 0 0 {name=l134 lab=TRIGDB}
C {lab_pin.sym} 620 1280 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 620 1250 0 1 {name=l136 lab=VSS}
T {m29 to m32: nand of trig and q; m29 at 4 um matches the fall delay to the rise through the stack,} -60 1345 0 0 0.25 0.25 {}
T {m30 at 1 um holds trigdb against the coupling from trig while the gate is closed} -60 1365 0 0 0.25 0.25 {}
T {m33, m34: about 60 fF of trigd (sequencer cell, trigger buffer, watchdog, runs), rises in 0.2 to 0.33 ns and falls in 0.13 to 0.21 ns} 540 1385 0 0 0.25 0.25 {}
T {every pfet is hvt to keep the leakage down} -60 1405 0 0 0.25 0.25 {}
