* yanpuls with one malformed TRIG phase in a running burst, ${title}

.include "${header}"
.include "${netlist}"
.include "${root}/spice/yanpuls.spice"
.include sequencer.spice
.include "${root}/benches/board.sp"

* supplies, ramped with EN low
vsupl vddl_b 0 pwl(0 0 50n {vdd})
vsup1 vdd1_b 0 pwl(0 0 50n {vdd1})
vsup2 vdd2_b 0 pwl(0 0 50n {vdd2})

* trigger and enable of the pattern, from 50 ohm
.include stimulus.spice

* burst length 63, longer than the run
vnbhigh nb_high 0 {vdd}
rnb0 nb0_b nb_high 50
rnb1 nb1_b nb_high 50
rnb2 nb2_b nb_high 50
rnb3 nb3_b nb_high 50
rnb4 nb4_b nb_high 50
rnb5 nb5_b nb_high 50

xdut trig en nb0 nb1 nb2 nb3 nb4 nb5 vddl vdd1 vdd2 vss lx1 lx2 d1 d2 yanpuls

* the run stops ${periods} periods after the pattern, or at a trip; after a trip it
* resumes for ${tail} s with TRIG still running, for the supply current
.control
set num_threads=1
save v(trig) v(en) v(xdut.g1) v(xdut.timeout) v(d1) v(d2) v(lx1) v(lx2) v(vddl) i(vsupl) i(vsup1) i(vsup2)
stop when v(xdut.timeout) > ${half}
stop when time > ${short}
* steps of at most 0.5 ns, since the error control already takes finer ones where D1 and D2
* swing, and the long tail after a trip is quiet
tran 50p ${long} 0 0.5n
if v(xdut.timeout)[length(time) - 1] > ${half}
  let tail_end = time[length(time) - 1] + ${tail}
  delete all
  stop when time > $$&tail_end
  resume
end
set wr_singlescale
set wr_vecnames
wrdata trig_faults.dat v(trig) v(en) v(xdut.g1) v(xdut.timeout) v(d1) v(d2) v(lx1) v(lx2) v(vddl) i(vsupl) i(vsup1) i(vsup2)
quit
.endc

.end
