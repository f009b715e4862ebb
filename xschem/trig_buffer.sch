v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -500 -300 0 0 {name=p1 lab=TRIG}
C {ipin.sym} -500 -260 0 0 {name=p2 lab=FIRE}
C {opin.sym} -460 -220 0 0 {name=p3 lab=G1}
C {iopin.sym} -500 -180 0 0 {name=p4 lab=VDDL}
C {iopin.sym} -500 -140 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -300 -100 0 0 {name=M1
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
C {lab_pin.sym} -280 -130 0 1 {name=l1 lab=VDDL}
C {lab_pin.sym} -320 -100 0 0 {name=l2 lab=TRIG}
C {lab_pin.sym} -280 -70 0 1 {name=l3 lab=NAND}
C {lab_pin.sym} -280 -100 0 1 {name=l4 lab=VDDL}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -200 -100 0 0 {name=M2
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
C {lab_pin.sym} -180 -130 0 1 {name=l6 lab=VDDL}
C {lab_pin.sym} -220 -100 0 0 {name=l7 lab=FIRE}
C {lab_pin.sym} -180 -70 0 1 {name=l8 lab=NAND}
C {lab_pin.sym} -180 -100 0 1 {name=l9 lab=VDDL}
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
C {lab_pin.sym} -280 70 0 1 {name=l11 lab=NAND}
C {lab_pin.sym} -320 100 0 0 {name=l12 lab=TRIG}
C {lab_pin.sym} -280 130 0 1 {name=l13 lab=STACK}
C {lab_pin.sym} -280 100 0 1 {name=l14 lab=VSS}
T {nand: smallest stage, light load on the trig pad} -360 150 0 0 0.2 0.2 {}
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
C {lab_pin.sym} -280 170 0 1 {name=l17 lab=STACK}
C {lab_pin.sym} -320 200 0 0 {name=l18 lab=FIRE}
C {lab_pin.sym} -280 230 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} -280 200 0 1 {name=l20 lab=VSS}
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
C {lab_pin.sym} 20 -130 0 1 {name=l22 lab=VDDL}
C {lab_pin.sym} -20 -100 0 0 {name=l23 lab=NAND}
C {lab_pin.sym} 20 -70 0 1 {name=l24 lab=INV1}
C {lab_pin.sym} 20 -100 0 1 {name=l25 lab=VDDL}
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
C {lab_pin.sym} 20 70 0 1 {name=l27 lab=INV1}
C {lab_pin.sym} -20 100 0 0 {name=l28 lab=NAND}
C {lab_pin.sym} 20 130 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l30 lab=VSS}
T {taper of about 4 a stage from the nand to the m1 gate} -60 150 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 220 -130 0 1 {name=l33 lab=VDDL}
C {lab_pin.sym} 180 -100 0 0 {name=l34 lab=INV1}
C {lab_pin.sym} 220 -70 0 1 {name=l35 lab=INV2}
C {lab_pin.sym} 220 -100 0 1 {name=l36 lab=VDDL}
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
C {lab_pin.sym} 220 70 0 1 {name=l38 lab=INV2}
C {lab_pin.sym} 180 100 0 0 {name=l39 lab=INV1}
C {lab_pin.sym} 220 130 0 1 {name=l40 lab=VSS}
C {lab_pin.sym} 220 100 0 1 {name=l41 lab=VSS}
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
C {lab_pin.sym} 420 -130 0 1 {name=l43 lab=VDDL}
C {lab_pin.sym} 380 -100 0 0 {name=l44 lab=INV2}
C {lab_pin.sym} 420 -70 0 1 {name=l45 lab=G1}
C {lab_pin.sym} 420 -100 0 1 {name=l46 lab=VDDL}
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
C {lab_pin.sym} 420 70 0 1 {name=l49 lab=G1}
C {lab_pin.sym} 380 100 0 0 {name=l50 lab=INV2}
C {lab_pin.sym} 420 130 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 420 100 0 1 {name=l52 lab=VSS}
T {last stage: 0.6 pF of m1 gate and miller in under 0.3 ns} 340 150 0 0 0.2 0.2 {}
C {capa.sym} -300 400 0 0 {name=C1 m=1 value=30f}
C {lab_pin.sym} -300 370 0 1 {name=lw1 lab=TRIG}
C {lab_pin.sym} -300 430 0 1 {name=lw2 lab=VSS}
T {wire-load estimate: trig runs from its pad to the nand} -360 460 0 0 0.2 0.2 {}
