v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=WAKE}
C {opin.sym} -400 -370 0 0 {name=p2 lab=PD}
C {opin.sym} -400 -340 0 0 {name=p3 lab=LX1}
C {opin.sym} -400 -310 0 0 {name=p4 lab=LX2}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=VDDL}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=VDD1}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=VDD2}
C {iopin.sym} -400 -190 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=M1
W=3
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=VDDL}
C {lab_pin.sym} 20 -370 0 1 {name=l2 lab=WAKEB}
C {lab_pin.sym} -20 -400 0 0 {name=l3 lab=WAKE}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=VDDL}
T {m1: 3/0.35 for a sharp wakeb, l 0.35 keeps ff leakage in pA} -60 -355 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -250 0 0 {name=M2
W=1.5
L=0.35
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
C {lab_pin.sym} 20 -280 0 1 {name=l5 lab=WAKEB}
C {lab_pin.sym} 20 -220 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} -20 -250 0 0 {name=l7 lab=WAKE}
C {lab_pin.sym} 20 -250 0 1 {name=l8 lab=VSS}
T {m2: half of m1, same long l} -60 -205 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -400 0 0 {name=M5
W=4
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
C {lab_pin.sym} 320 -430 0 1 {name=l9 lab=VDD2}
C {lab_pin.sym} 320 -370 0 1 {name=l10 lab=ASLEEP}
C {lab_pin.sym} 280 -400 0 0 {name=l11 lab=AWAKE}
C {lab_pin.sym} 320 -400 0 1 {name=l12 lab=VDD2}
T {m5: 4 um sets the asleep rise, 0.3 ns at ss} 240 -355 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -400 0 0 {name=M6
W=4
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
C {lab_pin.sym} 620 -430 0 1 {name=l13 lab=VDD2}
C {lab_pin.sym} 620 -370 0 1 {name=l14 lab=AWAKE}
C {lab_pin.sym} 580 -400 0 0 {name=l15 lab=ASLEEP}
C {lab_pin.sym} 620 -400 0 1 {name=l16 lab=VDD2}
T {m6: 4 um, mirror of m5} 540 -355 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -250 0 0 {name=M3
W=10
L=0.5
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
C {lab_pin.sym} 320 -280 0 1 {name=l17 lab=ASLEEP}
C {lab_pin.sym} 320 -220 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 280 -250 0 0 {name=l19 lab=WAKE}
C {lab_pin.sym} 320 -250 0 1 {name=l20 lab=VSS}
T {m3: 10 um overpowers m5 with 1.62 V gate drive} 240 -205 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -250 0 0 {name=M4
W=10
L=0.5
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
C {lab_pin.sym} 620 -280 0 1 {name=l21 lab=AWAKE}
C {lab_pin.sym} 620 -220 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 580 -250 0 0 {name=l23 lab=WAKEB}
C {lab_pin.sym} 620 -250 0 1 {name=l24 lab=VSS}
T {m4: 10 um overpowers m6 with 1.62 V gate drive} 540 -205 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=M7
W=0.42
L=20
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
C {lab_pin.sym} 20 -30 0 1 {name=l25 lab=VDD2}
C {lab_pin.sym} 20 30 0 1 {name=l26 lab=VDDL_LOST}
C {lab_pin.sym} -20 0 0 0 {name=l27 lab=VDDL}
C {lab_pin.sym} 20 0 0 1 {name=l28 lab=VDD2}
T {m7: 0.42/20 leaks pA with vddl up} -60 45 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 150 0 0 {name=M8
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
C {lab_pin.sym} 20 120 0 1 {name=l29 lab=VDDL_LOST}
C {lab_pin.sym} 20 180 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} -20 150 0 0 {name=l31 lab=VDDL}
C {lab_pin.sym} 20 150 0 1 {name=l32 lab=VSS}
T {m8: minimum width, easily beats m7} -60 195 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 150 0 0 {name=M9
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 320 120 0 1 {name=l33 lab=AWAKE}
C {lab_pin.sym} 320 180 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 280 150 0 0 {name=l35 lab=VDDL_LOST}
C {lab_pin.sym} 320 150 0 1 {name=l36 lab=VSS}
T {m9: 2 um holds awake low without vddl} 240 195 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -400 0 0 {name=M10
W=4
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
C {lab_pin.sym} 920 -430 0 1 {name=l37 lab=VDD2}
C {lab_pin.sym} 920 -370 0 1 {name=l38 lab=BUF1}
C {lab_pin.sym} 880 -400 0 0 {name=l39 lab=ASLEEP}
C {lab_pin.sym} 920 -400 0 1 {name=l40 lab=VDD2}
T {m10: 4 um, light load on asleep} 840 -355 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 -250 0 0 {name=M11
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 920 -280 0 1 {name=l41 lab=BUF1}
C {lab_pin.sym} 920 -220 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 880 -250 0 0 {name=l43 lab=ASLEEP}
C {lab_pin.sym} 920 -250 0 1 {name=l44 lab=VSS}
T {m11: 2 um, light load on asleep} 840 -205 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -400 0 0 {name=M12
W=12
L=0.5
nf=2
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
C {lab_pin.sym} 1220 -430 0 1 {name=l45 lab=VDD2}
C {lab_pin.sym} 1220 -370 0 1 {name=l46 lab=BUF2}
C {lab_pin.sym} 1180 -400 0 0 {name=l47 lab=BUF1}
C {lab_pin.sym} 1220 -400 0 1 {name=l48 lab=VDD2}
T {m12: 12 um, taper about 4} 1140 -355 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 -250 0 0 {name=M13
W=5
L=0.5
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
C {lab_pin.sym} 1220 -280 0 1 {name=l49 lab=BUF2}
C {lab_pin.sym} 1220 -220 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 1180 -250 0 0 {name=l51 lab=BUF1}
C {lab_pin.sym} 1220 -250 0 1 {name=l52 lab=VSS}
T {m13: 5 um, taper about 4} 1140 -205 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 -400 0 0 {name=M14
W=60
L=0.5
nf=6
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
C {lab_pin.sym} 1520 -430 0 1 {name=l53 lab=VDD2}
C {lab_pin.sym} 1520 -370 0 1 {name=l54 lab=PDB}
C {lab_pin.sym} 1480 -400 0 0 {name=l55 lab=BUF2}
C {lab_pin.sym} 1520 -400 0 1 {name=l56 lab=VDD2}
T {m14: 60 um drives m16 and m18} 1440 -355 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 -250 0 0 {name=M15
W=24
L=0.5
nf=4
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
C {lab_pin.sym} 1520 -280 0 1 {name=l57 lab=PDB}
C {lab_pin.sym} 1520 -220 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 1480 -250 0 0 {name=l59 lab=BUF2}
C {lab_pin.sym} 1520 -250 0 1 {name=l60 lab=VSS}
T {m15: 24 um drives m17 and m19} 1440 -205 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -400 0 0 {name=M16
W=250
L=0.5
nf=25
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
C {lab_pin.sym} 1820 -430 0 1 {name=l61 lab=VDD2}
C {lab_pin.sym} 1820 -370 0 1 {name=l62 lab=PD}
C {lab_pin.sym} 1780 -400 0 0 {name=l63 lab=PDB}
C {lab_pin.sym} 1820 -400 0 1 {name=l64 lab=VDD2}
T {m16: 250 um raises pd in 0.8 ns at ss} 1740 -355 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 -250 0 0 {name=M17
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
C {lab_pin.sym} 1820 -280 0 1 {name=l65 lab=PD}
C {lab_pin.sym} 1820 -220 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} 1780 -250 0 0 {name=l67 lab=PDB}
C {lab_pin.sym} 1820 -250 0 1 {name=l68 lab=VSS}
T {m17: 100 um drops pd in 0.5 ns at ss} 1740 -205 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 0 0 0 {name=M18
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 920 -30 0 1 {name=l69 lab=VDD1}
C {lab_pin.sym} 920 30 0 1 {name=l70 lab=GATE1}
C {lab_pin.sym} 880 0 0 0 {name=l71 lab=PDB}
C {lab_pin.sym} 920 0 0 1 {name=l72 lab=VDD1}
T {m18: 100 um, only vdd1 of gate drive} 840 45 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 150 0 0 {name=M19
W=40
L=0.5
nf=4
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
C {lab_pin.sym} 920 120 0 1 {name=l73 lab=GATE1}
C {lab_pin.sym} 920 180 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} 880 150 0 0 {name=l75 lab=PDB}
C {lab_pin.sym} 920 150 0 1 {name=l76 lab=VSS}
T {m19: 40 um, gate1 at mid-rail 2.1 ns after wake at ss} 840 195 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 0 0 0 {name=MHP1
W=1000
L=0.5
nf=100
mult=6
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1320 -30 0 1 {name=l77 lab=VDD1}
C {lab_pin.sym} 1320 30 0 1 {name=l78 lab=LX1}
C {lab_pin.sym} 1280 0 0 0 {name=l79 lab=GATE1}
C {lab_pin.sym} 1320 0 0 1 {name=l80 lab=VDD1}
T {hp1: 6 mm in six 1 mm copies, the model bins stop at 1 mm; 40 mV at 3 mA with 1.2 V drive} 1240 45 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 0 0 0 {name=MHP2
W=700
L=0.5
nf=70
mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1620 -30 0 1 {name=l81 lab=VDD2}
C {lab_pin.sym} 1620 30 0 1 {name=l82 lab=LX2}
C {lab_pin.sym} 1580 0 0 0 {name=l83 lab=PD}
C {lab_pin.sym} 1620 0 0 1 {name=l84 lab=VDD2}
T {hp2: 3.5 mm in five copies, 40 mV at 11 mA with 2.0 V drive} 1540 45 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 300 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=15 spiceprefix=X}
C {lab_pin.sym} 1300 270 0 1 {name=l85 lab=LX1}
C {lab_pin.sym} 1300 330 0 1 {name=l86 lab=VSS}
T {c1: 15 units of 30x30 um, 27 pF for ripple and kick} 1240 345 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 300 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=15 spiceprefix=X}
C {lab_pin.sym} 1600 270 0 1 {name=l87 lab=LX2}
C {lab_pin.sym} 1600 330 0 1 {name=l88 lab=VSS}
T {c2: 15 units of 30x30 um, 27 pF for ripple and kick} 1540 345 0 0 0.25 0.25 {}
C {capa.sym} 1900 0 0 0 {name=C3
m=1
value=50f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1900 -30 0 1 {name=l89 lab=PD}
C {lab_pin.sym} 1900 30 0 1 {name=l90 lab=VSS}
T {c3: wire-load estimate for pd} 1840 45 0 0 0.25 0.25 {}
C {capa.sym} 1900 300 0 0 {name=C4
m=1
value=30f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1900 270 0 1 {name=l91 lab=GATE1}
C {lab_pin.sym} 1900 330 0 1 {name=l92 lab=VSS}
T {c4: wire-load estimate for gate1} 1840 345 0 0 0.25 0.25 {}
T {wakeb} -60 -500 0 0 0.4 0.4 {}
T {level shifter} 240 -500 0 0 0.4 0.4 {}
T {pd buffer} 840 -500 0 0 0.4 0.4 {}
T {vddl loss} -60 -100 0 0 0.4 0.4 {}
T {hp1 gate driver} 840 -100 0 0 0.4 0.4 {}
T {headers} 1240 -100 0 0 0.4 0.4 {}
T {decaps} 1240 200 0 0 0.4 0.4 {}
T {wire load} 1840 -100 0 0 0.4 0.4 {}
