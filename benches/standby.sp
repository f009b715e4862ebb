* yanpuls power-down current after a two-pulse burst

.include ../spice/yanpuls.spice
.include ../spice/sequencer_gates.spice
.include board.sp

.param tcycle={1/fop} tedge=0.4n
.param tstart=150n
.param ton={tstart + 2*tcycle + 1n} toff={tstart + 8*tcycle}

* supplies, ramped with EN low
vsupl vddl_b 0 pwl(0 0 50n {vdd})
vsup1 vdd1_b 0 pwl(0 0 50n {vdd1})
vsup2 vdd2_b 0 pwl(0 0 50n {vdd2})

* seven trigger cycles from 50 ohm, then TRIG low
vtrig trig_s 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {0.5*tcycle - tedge} {tcycle} 7)
rtrig trig_s trig_b 50

* enable 1 ns after a trigger rising edge, low once TRIG has stopped
ven en_s 0 pwl(0 0 {ton} 0 {ton + tedge} {vdd} {toff} {vdd} {toff + tedge} 0)
ren en_s en_b 50

* burst length 2
vnbhigh nb_high 0 {vdd}
rnb0 nb0_b 0 50
rnb1 nb1_b nb_high 50
rnb2 nb2_b 0 50
rnb3 nb3_b 0 50
rnb4 nb4_b 0 50
rnb5 nb5_b 0 50

xdut trig en nb0 nb1 nb2 nb3 nb4 nb5 vddl vdd1 vdd2 vss lx1 lx2 d1 d2 yanpuls

.control
set num_threads=1
save v(vddl) v(vdd1) v(vdd2) i(vsupl) i(vsup1) i(vsup2)
tran 50p 2.45u 0 1n
rusage time
set wr_singlescale
set wr_vecnames
wrdata standby.dat v(vddl) v(vdd1) v(vdd2) i(vsupl) i(vsup1) i(vsup2)
.endc

.end
