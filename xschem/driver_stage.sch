v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=G1}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=D1}
C {iopin.sym} -400 -120 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -200 0 0 0 {name=M1
W=250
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
C {lab_pin.sym} -180 -30 0 1 {name=l1 lab=D1}
C {lab_pin.sym} -220 0 0 0 {name=l2 lab=G1}
C {lab_pin.sym} -180 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} -180 0 0 1 {name=l4 lab=VSS}
T {m1: 250 um, pulls d1 down within a few ns on 1.62 v of gate drive at ss_cold} -260 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=27 L=27 MF=2 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l5 lab=D1}
C {lab_pin.sym} 0 30 0 1 {name=l6 lab=VSS}
T {cp1: 3 pF, twice the m2 gate, so the gate's nonlinearity moves the d1 resonance little} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 0 0 0 {name=R1
L=10.2
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 -30 0 1 {name=l7 lab=D1}
C {lab_pin.sym} 200 30 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 180 0 0 0 {name=l9 lab=VSS}
T {r1: 2.6 kohm at the kit's 1.41 um width, dc path for d1, damps the first swing after wake under 5 v at ff_hot} 140 50 0 0 0.2 0.2 {}
C {capa.sym} -200 200 0 0 {name=C2 m=1 value=20f}
C {lab_pin.sym} -200 170 0 1 {name=l10 lab=G1}
C {lab_pin.sym} -200 230 0 1 {name=l11 lab=VSS}
T {wire-load estimate: g1 runs from the buffer to the m1 fingers} -260 260 0 0 0.2 0.2 {}
