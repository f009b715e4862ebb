* yanpuls with EN falling as the output switch turns off, when Ldc2 carries its largest current

.include ../spice/yanpuls.spice
.include ../spice/sequencer.spice
.include board.sp

.param tcycle={1/fop} tedge=0.4n
.param tstart=150n

* EN 1 ns after rising edge 2, so pulses pass from rising edge 4. EN falls 2 ns before
* rising edge 17, so PD rises as M2 turns off at the end of its on-phase,
* when Ldc2 carries the most current (about 20 mA at tt); an earlier or later edge meets less.
.param ton={tstart + 2*tcycle + 1n} toff={tstart + 17*tcycle - 2n}

* supplies, ramped with EN low
vsupl vddl_b 0 pwl(0 0 50n {vdd})
vsup1 vdd1_b 0 pwl(0 0 50n {vdd1})
vsup2 vdd2_b 0 pwl(0 0 50n {vdd2})

* trigger from 50 ohm, two cycles past the EN edge, then low
vtrig trig_s 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {0.45*tcycle - tedge} {tcycle} 19)
rtrig trig_s trig_b 50

ven en_s 0 pwl(0 0 {ton} 0 {ton + tedge} {vdd} {toff} {vdd} {toff + tedge} 0)
ren en_s en_b 50

* burst length 32, longer than the pulses that pass
vnbhigh nb_high 0 {vdd}
rnb0 nb0_b 0 50
rnb1 nb1_b 0 50
rnb2 nb2_b 0 50
rnb3 nb3_b 0 50
rnb4 nb4_b 0 50
rnb5 nb5_b nb_high 50

xdut trig en nb0 nb1 nb2 nb3 nb4 nb5 vddl vdd1 vdd2 vss lx1 lx2 d1 d2 yanpuls

.control
set num_threads=1
save v(en) v(xdut.g1) v(xdut.pd) v(d1) v(d2) v(lx1) v(lx2) v(vddl) v(vdd2) i(lchoke2)
* largest step 0.2 ns, as the burst (doc/notes/signoff-time.md)
tran 50p 1u 0 0.2n
set wr_singlescale
set wr_vecnames
wrdata en_drop.dat v(en) v(xdut.g1) v(xdut.pd) v(d1) v(d2) v(lx1) v(lx2) v(vddl) v(vdd2) i(lchoke2)
.endc

.end
