* yanpuls with TRIG stopping high in the middle of a burst

.include ../spice/yanpuls.spice
.include ../spice/sequencer.spice
.include board.sp

.param tcycle={1/fop} tedge=0.4n
.param tstart=150n
.param tsecond={tstart + 28*tcycle}

* EN 1 ns after rising edge 2, so pulses 1 to 16 pass on rising edges 4 to 19,
* and rising edge 20 never falls
* first burst: EN falls where the falling edge of rising edge 20 would have come,
* half a period into the long phase and short of the watchdog's earliest trip
* at 0.62 period, so the clamp is the one of EN low
* second burst: EN stays high, so the watchdog ends the burst, and the run
* goes on 1.3 us past the latest re-clamp for the supply current
.param ton1={tstart + 2*tcycle + 1n} toff1={tstart + 20.5*tcycle} trel1={tstart + 24*tcycle}
.param ton2={tsecond + 2*tcycle + 1n}

* supplies, ramped with EN low
vsupl vddl_b 0 pwl(0 0 50n {vdd})
vsup1 vdd1_b 0 pwl(0 0 50n {vdd1})
vsup2 vdd2_b 0 pwl(0 0 50n {vdd2})

* trigger from 50 ohm, 20 cycles a burst, each followed by the stuck-high level
vtrig1 trig_s trig_m pulse(0 {vdd} {tstart} {tedge} {tedge} {0.5*tcycle - tedge} {tcycle} 20)
vtrig2 trig_m trig_n pulse(0 {vdd} {tsecond} {tedge} {tedge} {0.5*tcycle - tedge} {tcycle} 20)
vstuck trig_n 0 pwl(0 0 {tstart + 20*tcycle} 0 {tstart + 20*tcycle + tedge} {vdd}
+ {trel1} {vdd} {trel1 + tedge} 0 {tsecond + 20*tcycle} 0 {tsecond + 20*tcycle + tedge} {vdd})
rtrig trig_s trig_b 50

ven en_s 0 pwl(0 0 {ton1} 0 {ton1 + tedge} {vdd} {toff1} {vdd} {toff1 + tedge} 0
+ {ton2} 0 {ton2 + tedge} {vdd})
ren en_s en_b 50

* burst length 32, longer than the 16 pulses that pass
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
* tsecond + 21 periods + 1.3 us is 2.94 us
* largest step 0.2 ns, as the burst (doc/notes/signoff-time.md)
tran 50p 2.94u 0 0.2n
set wr_singlescale
set wr_vecnames
wrdata trig_stuck_high.dat v(trig) v(en) v(xdut.pd) v(d1) v(d2) v(lx1) v(lx2) v(vddl) v(vdd2) i(vsupl) i(vsup1) i(vsup2)
.endc

.end
