* yanpuls sequencer bench: the d_cosim sequencer around the chain, one group of cases a run

.include "${header}"
.include "${netlist}"
${model}
.include assembly.spice
.include sequencer.spice
.include "${root}/benches/board.sp"

* supplies, ramped with EN low
vsupl vddl_b 0 pwl(0 0 50n {vdd})
vsup1 vdd1_b 0 pwl(0 0 50n {vdd1})
vsup2 vdd2_b 0 pwl(0 0 50n {vdd2})

* trigger, enable and burst length of each case, from 50 ohm
.include stimulus.spice

xdut trig en nb0 nb1 nb2 nb3 nb4 nb5 vddl vdd1 vdd2 vss lx1 lx2 d1 d2 yanpuls

.control
${control}
set num_threads=1
save v(trig) v(en) v(xdut.g1) v(xdut.pd) v(d2) v(elem)
tran 50p ${stop} 0 ${step}
rusage time
* totalcputime prints the wall time since ngspice started, not CPU time
rusage totalcputime
set wr_singlescale
set wr_vecnames
wrdata sequencer.dat v(trig) v(en) v(xdut.g1) v(xdut.pd) v(d2) v(elem)
.endc

.end
