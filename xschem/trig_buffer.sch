v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -500 -300 0 0 {name=p1 lab=TRIG}
C {ipin.sym} -500 -260 0 0 {name=p2 lab=FIRE}
C {ipin.sym} -500 -340 0 0 {name=p7 lab=ARM}
C {ipin.sym} -500 -220 0 0 {name=p6 lab=PD}
C {opin.sym} -460 -180 0 0 {name=p3 lab=G1}
C {iopin.sym} -500 -140 0 0 {name=p4 lab=VDDL}
C {iopin.sym} -500 -100 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -300 -500 0 0 {name=M1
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
C {lab_pin.sym} -280 -530 0 1 {name=l1 lab=VDDL}
C {lab_pin.sym} -320 -500 0 0 {name=l2 lab=TRIG}
C {lab_pin.sym} -280 -470 0 1 {name=l3 lab=PASS_B}
C {lab_pin.sym} -280 -500 0 1 {name=l4 lab=VDDL}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -100 -500 0 0 {name=M2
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
C {lab_pin.sym} -80 -530 0 1 {name=l5 lab=VDDL}
C {lab_pin.sym} -120 -500 0 0 {name=l6 lab=FIRE}
C {lab_pin.sym} -80 -470 0 1 {name=l7 lab=HOLD_P}
C {lab_pin.sym} -80 -500 0 1 {name=l8 lab=VDDL}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -100 -400 0 0 {name=M11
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
C {lab_pin.sym} -80 -430 0 1 {name=l9 lab=HOLD_P}
C {lab_pin.sym} -120 -400 0 0 {name=l10 lab=INV1}
C {lab_pin.sym} -80 -370 0 1 {name=l11 lab=PASS_B}
C {lab_pin.sym} -80 -400 0 1 {name=l12 lab=VDDL}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 -500 0 0 {name=M12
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
C {lab_pin.sym} 120 -530 0 1 {name=l13 lab=HOLD_P}
C {lab_pin.sym} 80 -500 0 0 {name=l14 lab=LONG}
C {lab_pin.sym} 120 -470 0 1 {name=l15 lab=RELEASE_P}
C {lab_pin.sym} 120 -500 0 1 {name=l16 lab=VDDL}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 -400 0 0 {name=M13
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
C {lab_pin.sym} 120 -430 0 1 {name=l17 lab=RELEASE_P}
C {lab_pin.sym} 80 -400 0 0 {name=l18 lab=PDLB}
C {lab_pin.sym} 120 -370 0 1 {name=l19 lab=PASS_B}
C {lab_pin.sym} 120 -400 0 1 {name=l20 lab=VDDL}
C {sky130_fd_pr/nfet_01v8.sym} -300 100 0 0 {name=M3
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
C {lab_pin.sym} -280 70 0 1 {name=l21 lab=PASS_B}
C {lab_pin.sym} -320 100 0 0 {name=l22 lab=TRIG}
C {lab_pin.sym} -280 130 0 1 {name=l23 lab=STACK}
C {lab_pin.sym} -280 100 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -300 200 0 0 {name=M4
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
C {lab_pin.sym} -280 170 0 1 {name=l25 lab=STACK}
C {lab_pin.sym} -320 200 0 0 {name=l26 lab=FIRE}
C {lab_pin.sym} -280 230 0 1 {name=l27 lab=FIRE_ARM}
C {lab_pin.sym} -280 200 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -100 200 0 0 {name=M14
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
C {lab_pin.sym} -80 170 0 1 {name=l29 lab=STACK}
C {lab_pin.sym} -120 200 0 0 {name=l30 lab=INV1}
C {lab_pin.sym} -80 230 0 1 {name=l31 lab=HOLD_N}
C {lab_pin.sym} -80 200 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=M15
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
C {lab_pin.sym} 120 170 0 1 {name=l33 lab=HOLD_N}
C {lab_pin.sym} 80 200 0 0 {name=l34 lab=LONG}
C {lab_pin.sym} 120 230 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 120 200 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 300 0 0 {name=M16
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
C {lab_pin.sym} 120 270 0 1 {name=l37 lab=HOLD_N}
C {lab_pin.sym} 80 300 0 0 {name=l38 lab=PDLB}
C {lab_pin.sym} 120 330 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 120 300 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -300 300 0 0 {name=M27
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
C {lab_pin.sym} -280 270 0 1 {name=l114 lab=FIRE_ARM}
C {lab_pin.sym} -320 300 0 0 {name=l115 lab=ARM}
C {lab_pin.sym} -280 330 0 1 {name=l116 lab=VSS}
C {lab_pin.sym} -280 300 0 1 {name=l117 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 -500 0 0 {name=M28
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
C {lab_pin.sym} 320 -530 0 1 {name=l118 lab=VDDL}
C {lab_pin.sym} 280 -500 0 0 {name=l119 lab=ARM}
C {lab_pin.sym} 320 -470 0 1 {name=l120 lab=HOLD_P}
C {lab_pin.sym} 320 -500 0 1 {name=l121 lab=VDDL}
T {m27, m28: a new pulse needs arm as well as fire; arm is held while trig is high, so a passed pulse is never cut by it} -360 310 0 0 0.2 0.2 {}
T {gate: fire passes trig; a pulse that is high when fire falls is held by inv1} -360 250 0 0 0.2 0.2 {}
T {until pd reads high (pdlb low), or until trig falls if trig has been high for longer than a trigger pulse (long),} -360 270 0 0 0.2 0.2 {}
T {so m1 stays on and the ldc1 current decays in the lx1 clamp instead of flying d1; no pulse starts once fire is low} -360 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -100 0 0 {name=M5
W=4.5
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
C {lab_pin.sym} 20 -130 0 1 {name=l41 lab=VDDL}
C {lab_pin.sym} -20 -100 0 0 {name=l42 lab=PASS_B}
C {lab_pin.sym} 20 -70 0 1 {name=l43 lab=INV1}
C {lab_pin.sym} 20 -100 0 1 {name=l44 lab=VDDL}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M6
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
C {lab_pin.sym} 20 70 0 1 {name=l45 lab=INV1}
C {lab_pin.sym} -20 100 0 0 {name=l46 lab=PASS_B}
C {lab_pin.sym} 20 130 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l48 lab=VSS}
T {taper of about 4 a stage from the gate to the m1 gate} -60 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 -100 0 0 {name=M7
W=18
L=0.15
nf=2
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
C {lab_pin.sym} 220 -130 0 1 {name=l49 lab=VDDL}
C {lab_pin.sym} 180 -100 0 0 {name=l50 lab=INV1}
C {lab_pin.sym} 220 -70 0 1 {name=l51 lab=INV2}
C {lab_pin.sym} 220 -100 0 1 {name=l52 lab=VDDL}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M8
W=8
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
C {lab_pin.sym} 220 70 0 1 {name=l53 lab=INV2}
C {lab_pin.sym} 180 100 0 0 {name=l54 lab=INV1}
C {lab_pin.sym} 220 130 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 220 100 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 -100 0 0 {name=M9
W=66
L=0.15
nf=12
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
C {lab_pin.sym} 420 -130 0 1 {name=l57 lab=VDDL}
C {lab_pin.sym} 380 -100 0 0 {name=l58 lab=INV2}
C {lab_pin.sym} 420 -70 0 1 {name=l59 lab=G1}
C {lab_pin.sym} 420 -100 0 1 {name=l60 lab=VDDL}
T {hvt pfets keep the idle leakage down} 340 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=M10
W=30
L=0.15
nf=6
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
C {lab_pin.sym} 420 70 0 1 {name=l61 lab=G1}
C {lab_pin.sym} 380 100 0 0 {name=l62 lab=INV2}
C {lab_pin.sym} 420 130 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 420 100 0 1 {name=l64 lab=VSS}
T {last stage: 0.6 pF of m1 gate and miller in under 0.3 ns} 340 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -100 0 0 {name=M17
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 720 -130 0 1 {name=l65 lab=VDDL}
C {lab_pin.sym} 680 -100 0 0 {name=l66 lab=PD}
C {lab_pin.sym} 720 -70 0 1 {name=l67 lab=PDLB}
C {lab_pin.sym} 720 -100 0 1 {name=l68 lab=VDDL}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 100 0 0 {name=M18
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 720 70 0 1 {name=l69 lab=PDLB}
C {lab_pin.sym} 680 100 0 0 {name=l70 lab=PD}
C {lab_pin.sym} 720 130 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 720 100 0 1 {name=l72 lab=VSS}
T {m17, m18: pd swings to vdd2, so thick oxide; the weak m18 trips at 1.85 to 2.07 V of pd, with m4 well on;} 640 150 0 0 0.2 0.2 {}
T {pd at vdd2, above vddl, holds m17 off, so no static current in power-down} 640 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 -100 0 0 {name=M19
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
C {lab_pin.sym} 1020 -130 0 1 {name=l73 lab=VDDL}
C {lab_pin.sym} 980 -100 0 0 {name=l74 lab=TRIG}
C {lab_pin.sym} 1020 -70 0 1 {name=l75 lab=TRIGB}
C {lab_pin.sym} 1020 -100 0 1 {name=l76 lab=VDDL}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=M20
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
C {lab_pin.sym} 1020 70 0 1 {name=l77 lab=TRIGB}
C {lab_pin.sym} 980 100 0 0 {name=l78 lab=TRIG}
C {lab_pin.sym} 1020 130 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1020 100 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 -100 0 0 {name=M21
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
C {lab_pin.sym} 1220 -130 0 1 {name=l81 lab=VDDL}
C {lab_pin.sym} 1180 -100 0 0 {name=l82 lab=TRIGB}
C {lab_pin.sym} 1220 -70 0 1 {name=l83 lab=TIMER_FEED}
C {lab_pin.sym} 1220 -100 0 1 {name=l84 lab=VDDL}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 -100 0 0 {name=R1
L=120
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 -130 0 1 {name=l85 lab=TIMER_FEED}
C {lab_pin.sym} 1400 -70 0 1 {name=l86 lab=TIMER}
C {lab_pin.sym} 1380 -100 0 0 {name=l87 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 100 0 0 {name=C2 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 70 0 1 {name=l88 lab=TIMER}
C {lab_pin.sym} 1400 130 0 1 {name=l89 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=M22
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
C {lab_pin.sym} 1220 70 0 1 {name=l90 lab=TIMER}
C {lab_pin.sym} 1180 100 0 0 {name=l91 lab=TRIGB}
C {lab_pin.sym} 1220 130 0 1 {name=l92 lab=VSS}
C {lab_pin.sym} 1220 100 0 1 {name=l93 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1600 -100 0 0 {name=M23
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
C {lab_pin.sym} 1620 -130 0 1 {name=l94 lab=VDDL}
C {lab_pin.sym} 1580 -100 0 0 {name=l95 lab=TIMER}
C {lab_pin.sym} 1620 -70 0 1 {name=l96 lab=LONGB}
C {lab_pin.sym} 1620 -100 0 1 {name=l97 lab=VDDL}
C {sky130_fd_pr/nfet_01v8.sym} 1600 100 0 0 {name=M24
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
C {lab_pin.sym} 1620 70 0 1 {name=l98 lab=LONGB}
C {lab_pin.sym} 1580 100 0 0 {name=l99 lab=TIMER}
C {lab_pin.sym} 1620 130 0 1 {name=l100 lab=VSS}
C {lab_pin.sym} 1620 100 0 1 {name=l101 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1800 -100 0 0 {name=M25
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
C {lab_pin.sym} 1820 -130 0 1 {name=l102 lab=VDDL}
C {lab_pin.sym} 1780 -100 0 0 {name=l103 lab=LONGB}
C {lab_pin.sym} 1820 -70 0 1 {name=l104 lab=LONG}
C {lab_pin.sym} 1820 -100 0 1 {name=l105 lab=VDDL}
C {sky130_fd_pr/nfet_01v8.sym} 1800 100 0 0 {name=M26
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
C {lab_pin.sym} 1820 70 0 1 {name=l106 lab=LONG}
C {lab_pin.sym} 1780 100 0 0 {name=l107 lab=LONGB}
C {lab_pin.sym} 1820 130 0 1 {name=l108 lab=VSS}
C {lab_pin.sym} 1820 100 0 1 {name=l109 lab=VSS}
T {timer: 120 kohm into 0.3 pF while trig is high, reset while it is low; long rises 17 to 32 ns into a high trig,} 940 150 0 0 0.2 0.2 {}
T {just beyond the 16.7 ns of a 55 % pulse, so a cut ordinary pulse still ends at pd and a stuck one is held} 940 170 0 0 0.2 0.2 {}
C {capa.sym} -300 400 0 0 {name=C1 m=1 value=30f}
C {lab_pin.sym} -300 370 0 1 {name=l110 lab=TRIG}
C {lab_pin.sym} -300 430 0 1 {name=l111 lab=VSS}
T {wire-load estimate: trig runs from its pad to the gate} -360 460 0 0 0.2 0.2 {}
C {capa.sym} 700 400 0 0 {name=C3 m=1 value=15f}
C {lab_pin.sym} 700 370 0 1 {name=l112 lab=PD}
C {lab_pin.sym} 700 430 0 1 {name=l113 lab=VSS}
T {wire-load estimate: pd runs from the power-down block to the sense} 640 460 0 0 0.2 0.2 {}
T {gate} -500 -600 0 0 0.4 0.4 {}
T {pd sense} 640 -200 0 0 0.4 0.4 {}
T {long-pulse timer} 940 -200 0 0 0.4 0.4 {}
