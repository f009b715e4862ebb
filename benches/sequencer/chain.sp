* yanpuls sequencer bench: the d_cosim sequencer around the chain, every case in one run

.include "${header}"
.include "${netlist}"
${model}
.include assembly.spice
.include sequencer.spice
.include "${root}/benches/board.sp"

.param tcycle=${period} tedge=${edge}

* supplies, ramped with EN low
vsupl vddl_b 0 pwl(0 0 50n {vdd})
vsup1 vdd1_b 0 pwl(0 0 50n {vdd1})
vsup2 vdd2_b 0 pwl(0 0 50n {vdd2})

* trigger from 50 ohm, running throughout
vtrig trig_s 0 pulse(0 {vdd} ${start} {tedge} {tedge} {0.5*tcycle - tedge} {tcycle})
rtrig trig_s trig_b 50

* enable and burst length of each case
.include stimulus.spice

xdut trig en nb0 nb1 nb2 nb3 nb4 nb5 vddl vdd1 vdd2 vss lx1 lx2 d1 d2 yanpuls

.control
${control}
set num_threads=1
save v(trig) v(en) v(xdut.g1) v(xdut.pd) v(d2) v(elem)
tran 50p ${stop} 0 ${step}
rusage time
set wr_singlescale
set wr_vecnames
wrdata sequencer.dat v(trig) v(en) v(xdut.g1) v(xdut.pd) v(d2) v(elem)
.endc

.end
