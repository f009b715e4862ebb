* yanpuls with EN falling as the output switch turns off, when Ldc2 carries its largest current,
* and rising again after the least EN-low time of the input rules for a second burst

.include ../spice/yanpuls.spice
.include ../spice/sequencer.spice
.include board.sp

.param tcycle={1/fop} tedge=0.4n
.param tstart=150n

* EN 1 ns after rising edge 2, so pulses pass from rising edge 4. EN falls 2 ns before
* rising edge 17, so PD rises as M2 turns off at the end of its on-phase,
* when Ldc2 carries the most current (about 20 mA at tt); an earlier or later edge meets less.
.param ton={tstart + 2*tcycle + 1n} toff={tstart + 17*tcycle - 2n}

* EN low for exactly 0.3 us, the least that the input rules allow. The network rings down
* from the clamp, which EN low sets at once and a whole burst sets before EN falls, so a
* restart after EN falls mid-burst is the harder case. The run ends 8 periods past pulse 16.
.param ton2={toff + 0.3u} tstop={ton2 + 26*tcycle}
.csparam tstop={tstop}

* supplies, ramped with EN low
vsupl vddl_b 0 pwl(0 0 50n {vdd})
vsup1 vdd1_b 0 pwl(0 0 50n {vdd1})
vsup2 vdd2_b 0 pwl(0 0 50n {vdd2})

* trigger from 50 ohm, running throughout
vtrig trig_s 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {0.45*tcycle - tedge} {tcycle})
rtrig trig_s trig_b 50

ven en_s 0 pwl(0 0 {ton} 0 {ton + tedge} {vdd} {toff} {vdd} {toff + tedge} 0
+ {ton2} 0 {ton2 + tedge} {vdd})
ren en_s en_b 50

* burst length 16, longer than the 13 pulses that pass before EN falls; the network has
* rung down to a few percent of its swing by pulse 16 of the second burst, and the burst
* bench holds the later pulses of a burst of 32
vnbhigh nb_high 0 {vdd}
rnb0 nb0_b 0 50
rnb1 nb1_b 0 50
rnb2 nb2_b 0 50
rnb3 nb3_b 0 50
rnb4 nb4_b nb_high 50
rnb5 nb5_b 0 50

xdut trig en nb0 nb1 nb2 nb3 nb4 nb5 vddl vdd1 vdd2 vss lx1 lx2 d1 d2 yanpuls

.control
set num_threads=1
save v(en) v(xdut.g1) v(xdut.pd) v(d1) v(d2) v(lx1) v(lx2) v(elem) v(vddl) v(vdd2) i(lchoke2)
* largest step 0.2 ns, as the burst (doc/notes/signoff-time.md)
tran 50p $&tstop 0 0.2n
set wr_singlescale
set wr_vecnames
wrdata en_drop.dat v(en) v(xdut.g1) v(xdut.pd) v(d1) v(d2) v(lx1) v(lx2) v(elem) v(vddl) v(vdd2) i(lchoke2)
.endc

.end
