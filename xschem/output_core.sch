v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -240 0 0 {name=p1 lab=D1}
C {iopin.sym} -400 -200 0 0 {name=p2 lab=D2}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=PD}
C {iopin.sym} -400 -120 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -200 0 0 0 {name=M2
W=800
L=0.5
nf=40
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
C {lab_pin.sym} -180 -30 0 1 {name=l1 lab=D2}
C {lab_pin.sym} -220 0 0 0 {name=l2 lab=D1}
C {lab_pin.sym} -180 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} -180 0 0 1 {name=l4 lab=VSS}
T {m2: 800 um in 20 um fingers, about 3 ohm on, about 1 % of the 240 ohm load at the drain} -260 50 0 0 0.2 0.2 {}
T {its 0.35 pF drain junction is about 4 % of cp2} -260 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=5 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l5 lab=D2}
C {lab_pin.sym} 0 30 0 1 {name=l6 lab=VSS}
T {cp2: 9.1 pf mim, top plate on d2; 9.7 pf with junction, pad and wiring puts wcp.r near the finite-feed 0.46} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 0 0 0 {name=M3
W=100
L=0.5
nf=10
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
C {lab_pin.sym} 220 -30 0 1 {name=l7 lab=D2}
C {lab_pin.sym} 180 0 0 0 {name=l8 lab=PD}
C {lab_pin.sym} 220 30 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=l10 lab=VSS}
T {m3 drain clamp: takes the choke current at re-clamp with d2 under 1 v} 140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 0 0 0 {name=M4
W=30
L=0.5
nf=3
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
C {lab_pin.sym} 420 -30 0 1 {name=l11 lab=D1}
C {lab_pin.sym} 380 0 0 0 {name=l12 lab=PD}
C {lab_pin.sym} 420 30 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l14 lab=VSS}
T {m4 gate clamp: holds m2 off against the driver choke current} 340 90 0 0 0.2 0.2 {}
