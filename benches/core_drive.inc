* yanpuls output core driven by the driver stage into the board network, fed by the power-down
* block, from the clamped state: the body shared by core.sp and driver.sp, which set duty

.include board.sp

.param tcycle={1/fop} tedge=0.4n
.param tstart=150n

* chain with its power-down block; the sequencer and the watchdog are left out, so ARM is tied high
xtrig trig fire vddl pd g1 vddl vss trig_buffer
xdriver g1 d1 vss driver_stage
xoutput d1 d2 pd vss output_core
xpower wake pd lx1 lx2 vddl vdd1 vdd2 vss power_down

* runs between the blocks and to the pads, as in the assembly
cwire_d1 d1 vss 30f
cwire_d2 d2 vss 40f
cwire_pd pd vss 20f

* supplies, ramped while wake is low
vsupl vddl_b 0 pwl(0 0 50n {vdd})
vsup1 vdd1_b 0 pwl(0 0 50n {vdd1})
vsup2 vdd2_b 0 pwl(0 0 50n {vdd2})

* wake and fire rise half a cycle before the first trigger, at a trig falling edge
* as the sequencer raises them, each from 50 ohm in place of its pin buffer
.param twake={tstart - 0.5*tcycle}
vwake wake_s 0 pwl(0 0 {twake} 0 {twake + tedge} {vdd})
rwake wake_s wake 50
vfire fire_s 0 pwl(0 0 {twake} 0 {twake + tedge} {vdd})
rfire fire_s fire 50

* sixteen trigger cycles at the duty of the deck from 50 ohm
vtrig trig_s 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {duty*tcycle - tedge} {tcycle} 16)
rtrig trig_s trig_b 50

* package pins the chain does not use
ren en_b 0 50
rnb0 nb0_b 0 50
rnb1 nb1_b 0 50
rnb2 nb2_b 0 50
rnb3 nb3_b 0 50
rnb4 nb4_b 0 50
rnb5 nb5_b 0 50

.control
set num_threads=1
save v(d1) v(d2) v(elem)
tran 50p 670n 0 50p
meas tran drain_peak_v max v(d2)
meas tran gate_peak_v max v(d1)
.endc

