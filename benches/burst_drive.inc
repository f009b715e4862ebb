* yanpuls burst from power-down, 45 % then 55 % trigger duty: the body shared by
* burst.sp and burst_en_falling.sp, which set enphase

.include ../spice/yanpuls.spice
.include ../spice/sequencer.spice
.include board.sp

.param tcycle={1/fop} tedge=0.4n

.param tstart=150n

.param tsecond={tstart + 64*tcycle}
.param ton1={tstart + 2*tcycle + enphase*0.45*tcycle + 1n} toff1={tstart + 38*tcycle}
.param ton2={tsecond + 2*tcycle + enphase*0.55*tcycle + 1n} toff2={tsecond + 38*tcycle}

* supplies, ramped with EN low
vsupl vddl_b 0 pwl(0 0 50n {vdd})
vsup1 vdd1_b 0 pwl(0 0 50n {vdd1})
vsup2 vdd2_b 0 pwl(0 0 50n {vdd2})

* trigger from 50 ohm, 37 cycles a burst; the run ends 44 cycles after the second burst starts
vtrig1 trig_s trig_m pulse(0 {vdd} {tstart} {tedge} {tedge} {0.45*tcycle - tedge} {tcycle} 37)
vtrig2 trig_m 0 pulse(0 {vdd} {tsecond} {tedge} {tedge} {0.55*tcycle - tedge} {tcycle} 37)
rtrig trig_s trig_b 50

* enable 1 ns after a trigger rising edge (enphase = 0) or falling edge (enphase = 1)
ven en_s 0 pwl(0 0 {ton1} 0 {ton1 + tedge} {vdd} {toff1} {vdd} {toff1 + tedge} 0
+ {ton2} 0 {ton2 + tedge} {vdd} {toff2} {vdd} {toff2 + tedge} 0)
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
save v(trig) v(en) v(xdut.g1) v(d1) v(d2) v(lx1) v(lx2) v(elem) v(vddl) v(vdd1) v(vdd2)
+ i(vsupl) i(vsup1) i(vsup2) i(vmotion)
* largest step 0.2 ns: the burst figures within 0.06 % and 0.04 efficiency points of a
* 50 ps step at tt and ff_cold (doc/notes/signoff-time.md)
tran 50p 3.43u 0 0.2n

* the post takes rm from here, so the efficiency uses the resistance simulated
let rm_simulated = @rmotion[resistance]
echo "$&rm_simulated" > burst_rm.txt

* and checks cm against the value that signoff swept
let cm_simulated = @cmotion[capacitance]
echo "$&cm_simulated" > burst_cm.txt

set wr_singlescale
set wr_vecnames
wrdata burst.dat v(trig) v(en) v(xdut.g1) v(d1) v(d2) v(lx1) v(lx2) v(elem) v(vddl) v(vdd1) v(vdd2)
+ i(vsupl) i(vsup1) i(vsup2) i(vmotion)
.endc

