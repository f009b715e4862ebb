* yanpuls restart: a burst, EN low for a set number of trigger periods, and a second burst of 32

.include ../spice/yanpuls.spice
.include ../spice/sequencer.spice
.include board.sp

.param tcycle={1/fop} tedge=0.4n
.param tstart=150n

* EN 1 ns after rising edge 2, so pulse k passes on rising edge k + 3. EN falls at
* rising edge enfall (fractional), here 2.6 periods after the edge of pulse 32, and
* rises again enlow periods later; TRIG runs throughout at 45 % duty
.param enfall=37.6 enlow=2

* signoff sim --at finds a swept parameter only where the deck reads it in braces
.param fall={enfall} pause={enlow}
.param ton1={tstart + 2*tcycle + 1n} toff1={tstart + fall*tcycle}
.param ton2={toff1 + pause*tcycle} tstop={ton2 + 42*tcycle}
.csparam tstop={tstop}

* supplies, ramped with EN low
vsupl vddl_b 0 pwl(0 0 50n {vdd})
vsup1 vdd1_b 0 pwl(0 0 50n {vdd1})
vsup2 vdd2_b 0 pwl(0 0 50n {vdd2})

* trigger from 50 ohm, running to the end of the run
vtrig trig_s 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {0.45*tcycle - tedge} {tcycle})
rtrig trig_s trig_b 50

ven en_s 0 pwl(0 0 {ton1} 0 {ton1 + tedge} {vdd} {toff1} {vdd} {toff1 + tedge} 0
+ {ton2} 0 {ton2 + tedge} {vdd})
ren en_s en_b 50

* burst length 32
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
save v(trig) v(en) v(xdut.g1) v(xdut.pd) v(d1) v(d2) v(lx1) v(lx2) v(elem) v(vddl) v(vdd2)
* largest step 0.2 ns, as the burst (doc/notes/signoff-time.md)
tran 50p $&tstop 0 0.2n
set wr_singlescale
set wr_vecnames
wrdata restart.dat v(trig) v(en) v(xdut.g1) v(xdut.pd) v(d1) v(d2) v(lx1) v(lx2) v(elem) v(vddl) v(vdd2)
.endc

.end
