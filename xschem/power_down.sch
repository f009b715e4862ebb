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
W=300
L=0.5
nf=30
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
T {m18: 300 um, only vdd1 of gate drive; it takes gate1 the last part of the way to vdd1} 840 45 0 0 0.25 0.25 {}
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 600 0 0 {name=M20
W=6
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
C {lab_pin.sym} 20 570 0 1 {name=l93 lab=VDD2}
C {lab_pin.sym} 20 630 0 1 {name=l94 lab=HEADERS_ON}
C {lab_pin.sym} -20 600 0 0 {name=l95 lab=PD}
C {lab_pin.sym} 20 600 0 1 {name=l96 lab=VDD2}
T {m20, m21: headers_on falls once pd is high, after hp2 and, through m40, hp1 are off; 6/3 um for the load of both nor gates} -60 645 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 750 0 0 {name=M21
W=3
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
C {lab_pin.sym} 20 720 0 1 {name=l97 lab=HEADERS_ON}
C {lab_pin.sym} 20 780 0 1 {name=l98 lab=VSS}
C {lab_pin.sym} -20 750 0 0 {name=l99 lab=PD}
C {lab_pin.sym} 20 750 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 600 0 0 {name=M22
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
C {lab_pin.sym} 320 570 0 1 {name=l101 lab=VDD2}
C {lab_pin.sym} 320 630 0 1 {name=l102 lab=CLAMP2_STACK}
C {lab_pin.sym} 280 600 0 0 {name=l103 lab=BUF1}
C {lab_pin.sym} 320 600 0 1 {name=l104 lab=VDD2}
T {m22 to m25: buf1 leads pd by two stages at wake, so clamp2 falls before hp2 conducts} 240 645 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 600 0 0 {name=M23
W=8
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
C {lab_pin.sym} 620 570 0 1 {name=l105 lab=CLAMP2_STACK}
C {lab_pin.sym} 620 630 0 1 {name=l106 lab=CLAMP2_NOR}
C {lab_pin.sym} 580 600 0 0 {name=l107 lab=HEADERS_ON}
C {lab_pin.sym} 620 600 0 1 {name=l108 lab=VDD2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 750 0 0 {name=M24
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 320 720 0 1 {name=l109 lab=CLAMP2_NOR}
C {lab_pin.sym} 320 780 0 1 {name=l110 lab=VSS}
C {lab_pin.sym} 280 750 0 0 {name=l111 lab=BUF1}
C {lab_pin.sym} 320 750 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 750 0 0 {name=M25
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 620 720 0 1 {name=l113 lab=CLAMP2_NOR}
C {lab_pin.sym} 620 780 0 1 {name=l114 lab=VSS}
C {lab_pin.sym} 580 750 0 0 {name=l115 lab=HEADERS_ON}
C {lab_pin.sym} 620 750 0 1 {name=l116 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 600 0 0 {name=M26
W=24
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
C {lab_pin.sym} 920 570 0 1 {name=l117 lab=VDD2}
C {lab_pin.sym} 920 630 0 1 {name=l118 lab=CLAMP2_B}
C {lab_pin.sym} 880 600 0 0 {name=l119 lab=CLAMP2_NOR}
C {lab_pin.sym} 920 600 0 1 {name=l120 lab=VDD2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 750 0 0 {name=M27
W=6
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
C {lab_pin.sym} 920 720 0 1 {name=l121 lab=CLAMP2_B}
C {lab_pin.sym} 920 780 0 1 {name=l122 lab=VSS}
C {lab_pin.sym} 880 750 0 0 {name=l123 lab=CLAMP2_NOR}
C {lab_pin.sym} 920 750 0 1 {name=l124 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 600 0 0 {name=M28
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
C {lab_pin.sym} 1220 570 0 1 {name=l125 lab=VDD2}
C {lab_pin.sym} 1220 630 0 1 {name=l126 lab=CLAMP2}
C {lab_pin.sym} 1180 600 0 0 {name=l127 lab=CLAMP2_B}
C {lab_pin.sym} 1220 600 0 1 {name=l128 lab=VDD2}
T {m26 to m29: taper into 1 pF of clamp gate; at ff a stuck-low trigger's 47 mA takes lx2 through 0 V about 1.3 ns after pd, as clamp2 reaches 1 V} 1140 645 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 750 0 0 {name=M29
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1220 720 0 1 {name=l129 lab=CLAMP2}
C {lab_pin.sym} 1220 780 0 1 {name=l130 lab=VSS}
C {lab_pin.sym} 1180 750 0 0 {name=l131 lab=CLAMP2_B}
C {lab_pin.sym} 1220 750 0 1 {name=l132 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 750 0 0 {name=MCLAMP2
W=400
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
C {lab_pin.sym} 1620 720 0 1 {name=l133 lab=LX2}
C {lab_pin.sym} 1620 780 0 1 {name=l134 lab=VSS}
C {lab_pin.sym} 1580 750 0 0 {name=l135 lab=CLAMP2}
C {lab_pin.sym} 1620 750 0 1 {name=l136 lab=VSS}
T {mclamp2: 400 um, 79 mA at lx2 = -0.5 V with the gate at 2.4 V (ff_cold) and 50 mA at 2.0 V (ss_hot), against 47 mA of ldc2 with trig stuck low at ff_cold; lx2 -0.28 V there} 1540 795 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 1000 0 0 {name=M32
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
C {lab_pin.sym} 320 970 0 1 {name=l145 lab=VDD2}
C {lab_pin.sym} 320 1030 0 1 {name=l146 lab=CLAMP1_STACK}
C {lab_pin.sym} 280 1000 0 0 {name=l147 lab=BUF1}
C {lab_pin.sym} 320 1000 0 1 {name=l148 lab=VDD2}
T {m32 to m35: as m22 to m25} 240 1045 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 1000 0 0 {name=M33
W=8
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
C {lab_pin.sym} 620 970 0 1 {name=l149 lab=CLAMP1_STACK}
C {lab_pin.sym} 620 1030 0 1 {name=l150 lab=CLAMP1_NOR}
C {lab_pin.sym} 580 1000 0 0 {name=l151 lab=HEADERS_ON}
C {lab_pin.sym} 620 1000 0 1 {name=l152 lab=VDD2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 1150 0 0 {name=M34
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 320 1120 0 1 {name=l153 lab=CLAMP1_NOR}
C {lab_pin.sym} 320 1180 0 1 {name=l154 lab=VSS}
C {lab_pin.sym} 280 1150 0 0 {name=l155 lab=BUF1}
C {lab_pin.sym} 320 1150 0 1 {name=l156 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 1150 0 0 {name=M35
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 620 1120 0 1 {name=l157 lab=CLAMP1_NOR}
C {lab_pin.sym} 620 1180 0 1 {name=l158 lab=VSS}
C {lab_pin.sym} 580 1150 0 0 {name=l159 lab=HEADERS_ON}
C {lab_pin.sym} 620 1150 0 1 {name=l160 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 1000 0 0 {name=M36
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
C {lab_pin.sym} 920 970 0 1 {name=l161 lab=VDD2}
C {lab_pin.sym} 920 1030 0 1 {name=l162 lab=CLAMP1_B}
C {lab_pin.sym} 880 1000 0 0 {name=l163 lab=CLAMP1_NOR}
C {lab_pin.sym} 920 1000 0 1 {name=l164 lab=VDD2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 1150 0 0 {name=M37
W=6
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
C {lab_pin.sym} 920 1120 0 1 {name=l165 lab=CLAMP1_B}
C {lab_pin.sym} 920 1180 0 1 {name=l166 lab=VSS}
C {lab_pin.sym} 880 1150 0 0 {name=l167 lab=CLAMP1_NOR}
C {lab_pin.sym} 920 1150 0 1 {name=l168 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 1000 0 0 {name=M38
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
C {lab_pin.sym} 1220 970 0 1 {name=l169 lab=VDD2}
C {lab_pin.sym} 1220 1030 0 1 {name=l170 lab=CLAMP1}
C {lab_pin.sym} 1180 1000 0 0 {name=l171 lab=CLAMP1_B}
C {lab_pin.sym} 1220 1000 0 1 {name=l172 lab=VDD2}
T {m36 to m39: taper into the clamp gate; clamp1 must close within 1.2 ns of hp1 at ff_cold, where 24.5 mA of a stuck-high trigger takes lx1 through 0 V, and within 2 ns at ss; it reaches 1 V 0.5 to 0.9 ns before that} 1140 1045 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 1150 0 0 {name=M39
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
C {lab_pin.sym} 1220 1120 0 1 {name=l173 lab=CLAMP1}
C {lab_pin.sym} 1220 1180 0 1 {name=l174 lab=VSS}
C {lab_pin.sym} 1180 1150 0 0 {name=l175 lab=CLAMP1_B}
C {lab_pin.sym} 1220 1150 0 1 {name=l176 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 1150 0 0 {name=MCLAMP1
W=200
L=0.5
nf=20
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
C {lab_pin.sym} 1620 1120 0 1 {name=l177 lab=LX1}
C {lab_pin.sym} 1620 1180 0 1 {name=l178 lab=VSS}
C {lab_pin.sym} 1580 1150 0 0 {name=l179 lab=CLAMP1}
C {lab_pin.sym} 1620 1150 0 1 {name=l180 lab=VSS}
T {mclamp1: 200 um, 40 mA at lx1 = -0.5 V with 2.4 V of gate (ff_cold), against 24.5 mA of ldc1 with trig stuck high; it carries that current while m1 is held on} 1540 1195 0 0 0.25 0.25 {}
T {pd sense and lx2 clamp} -60 500 0 0 0.4 0.4 {}
T {lx1 clamp} -60 900 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 0 0 0 {name=M40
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
C {lab_pin.sym} 620 -30 0 1 {name=l901 lab=VDD1}
C {lab_pin.sym} 580 0 0 0 {name=l902 lab=PD}
C {lab_pin.sym} 620 30 0 1 {name=l903 lab=GATE1}
C {lab_pin.sym} 620 0 0 1 {name=l904 lab=VSS}
T {m40: follower from vdd1, gate on pd; lifts gate1 to pd minus a threshold within about 0.3 ns, so hp1 is off as pd rises at every corner.} 540 45 0 0 0.25 0.25 {}
T {m18 alone, with 1.2 V of drive at ss_cold, took 15 ns. off with pd low or vdd2 absent, and no current once gate1 is at vdd1} 540 70 0 0 0.25 0.25 {}
