* yanpuls supply current with EN low while the supplies come up in three orders

.include ../spice/yanpuls.spice
.include ../spice/sequencer_gates.spice
.include board.sp

* vdd1 and vdd2 first, then vdd2 traded for vddl, then all up
vsupl vddl_b 0 pwl(0 0 1u 0 1.05u {vdd})
vsup1 vdd1_b 0 pwl(0 0 50n {vdd1})
vsup2 vdd2_b 0 pwl(0 0 50n {vdd2} 1u {vdd2} 1.05u 0 2u 0 2.05u {vdd2})

* every input low from 50 ohm
rtrig trig_b 0 50
ren en_b 0 50
rnb0 nb0_b 0 50
rnb1 nb1_b 0 50
rnb2 nb2_b 0 50
rnb3 nb3_b 0 50
rnb4 nb4_b 0 50
rnb5 nb5_b 0 50

xdut trig en nb0 nb1 nb2 nb3 nb4 nb5 vddl vdd1 vdd2 vss lx1 lx2 d1 d2 yanpuls

.control
set num_threads=1
save v(vddl) v(vdd1) v(vdd2) i(vsupl) i(vsup1) i(vsup2)
tran 50p 3u 0 1n
rusage time
set wr_singlescale
set wr_vecnames
wrdata powerup.dat v(vddl) v(vdd1) v(vdd2) i(vsupl) i(vsup1) i(vsup2)
.endc

.end
