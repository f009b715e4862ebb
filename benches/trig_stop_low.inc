* yanpuls with TRIG stopping low with EN high: the body shared by trig_stuck_low.sp
* and trig_backstop.sp, which set the number of trigger cycles

.include ../spice/yanpuls.spice
.include ../spice/sequencer.spice
.include board.sp

.param tcycle={1/fop} tedge=0.4n
.param tstart=150n

* EN 1 ns after rising edge 2, so pulses pass from rising edge 4 on; TRIG stays low
* after its last falling edge and EN stays high, so the watchdog ends the burst, and
* the run goes on 1.3 us past the latest re-clamp for the supply current
.param ton={tstart + 2*tcycle + 1n}

* supplies, ramped with EN low
vsupl vddl_b 0 pwl(0 0 50n {vdd})
vsup1 vdd1_b 0 pwl(0 0 50n {vdd1})
vsup2 vdd2_b 0 pwl(0 0 50n {vdd2})

* trigger from 50 ohm, the deck's number of cycles
vtrig trig_s 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {0.5*tcycle - tedge} {tcycle} {cycles})
rtrig trig_s trig_b 50

ven en_s 0 pwl(0 0 {ton} 0 {ton + tedge} {vdd})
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
save v(trig) v(en) v(xdut.pd) v(d1) v(d2) v(lx1) v(lx2) v(vddl) v(vdd2) i(vsupl) i(vsup1) i(vsup2)
* tstart + 21 periods + 1.3 us is 2.09 us, past the latest backstop trip too
* largest step 0.2 ns: the figures within 2 mV and 0.02 ns of a 50 ps step at tt
* (doc/notes/signoff-time.md)
tran 50p 2.09u 0 0.2n
set wr_singlescale
set wr_vecnames
wrdata trig_stuck_low.dat v(trig) v(en) v(xdut.pd) v(d1) v(d2) v(lx1) v(lx2) v(vddl) v(vdd2) i(vsupl) i(vsup1) i(vsup2)
.endc

