* yanpuls output core driven by the driver stage into the board network

.include board.sp

.param tcycle={1/fop} tedge=0.4n
.param tstart=50n

* chain alone: headers, sequencer and power-down are left out
xtrig trig fire g1 vddl vss trig_buffer
xdriver g1 d1 vss driver_stage
xoutput d1 d2 pd vss output_core

* runs between the blocks and to the pads, as in the assembly
cwire_d1 d1 vss 30f
cwire_d2 d2 vss 40f
cwire_pd pd vss 20f

* the headers close and pd falls half a cycle before the first trigger, as at wake
.param twake={tstart - 0.5*tcycle}
vsupl vddl_b 0 {vdd}
vsup1 lx1_b 0 pwl(0 0 {twake} 0 {twake + 2n} {vdd1})
vsup2 lx2_b 0 pwl(0 0 {twake} 0 {twake + 2n} {vdd2})
vfire fire 0 {vdd}
vpd pd 0 pwl(0 {vdd2} {twake} {vdd2} {twake + tedge} 0)

* sixteen trigger cycles at 45 % duty from 50 ohm
vtrig trig_s 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {0.45*tcycle - tedge} {tcycle} 16)
rtrig trig_s trig_b 50

* package pins the chain does not use
ren en_b 0 50
rnb0 nb0_b 0 50
rnb1 nb1_b 0 50
rnb2 nb2_b 0 50
rnb3 nb3_b 0 50
rnb4 nb4_b 0 50
rnb5 nb5_b 0 50
rvdd1 vdd1_b 0 1k
rvdd2 vdd2_b 0 1k

.control
set num_threads=1
save v(d1) v(d2) v(elem)
tran 50p 570n 0 50p
meas tran drain_peak_v max v(d2)
meas tran gate_peak_v max v(d1)
.endc

.end
