* watchdog block: TRIG stopping high, then low, with WAKE high

.include ../build/xschem/watchdog.spice

.param tcycle={1/33e6} tedge=0.4n
.param ton1=120n tstart1=150n tstop1={tstart1 + 6*tcycle}
.param tsleep1={tstop1 + 250n} trel1={tstop1 + 300n} toff1={tstop1 + 350n}
.param ton2=770n tstart2=800n tstop2={tstart2 + 5*tcycle}
.param tsleep2={tstop2 + 250n} toff2={tstop2 + 350n}
.param tend=1.6u

* supply, ramped with EN low
vsupl vddl 0 pwl(0 0 50n {vdd})
vsupw vddw 0 pwl(0 0 50n {vdd})

* trigger from 50 ohm: six cycles at 45 % duty then stuck high, six at 55 % then stuck low
vtrig1 trig_s trig_m pulse(0 {vdd} {tstart1} {tedge} {tedge} {0.45*tcycle - tedge} {tcycle} 6)
vtrig2 trig_m trig_n pulse(0 {vdd} {tstart2} {tedge} {tedge} {0.55*tcycle - tedge} {tcycle} 6)
vstuck trig_n 0 pwl(0 0 {tstop1} 0 {tstop1 + tedge} {vdd} {trel1} {vdd} {trel1 + tedge} 0)
rtrig trig_s trig 50

ven en_s 0 pwl(0 0 {ton1} 0 {ton1 + tedge} {vdd} {toff1} {vdd} {toff1 + tedge} 0
+ {ton2} 0 {ton2 + tedge} {vdd} {toff2} {vdd} {toff2 + tedge} 0)
ren en_s en 50

* wake through the sequencer's output cell, rising at the falling edge that opens the gate
.param twake1={tstart1 + 1.45*tcycle} twake2={tstart2 + 1.55*tcycle}
vwake wake_s 0 pwl(0 0 {twake1} 0 {twake1 + tedge} {vdd} {tsleep1} {vdd} {tsleep1 + tedge} 0
+ {twake2} 0 {twake2 + tedge} {vdd} {tsleep2} {vdd} {tsleep2 + tedge} 0)
rwake wake_s wake_b 50
xwake wake_b 0 0 vddw vddw wake sky130_fd_sc_hd__buf_4

* timeout into the sequencer's input cell, with the wire-load estimate of the assembly
xload timeout 0 0 vddw vddw timeout_load sky130_fd_sc_hd__buf_1
cwire timeout 0 20f

xdut trig en wake timeout vddl 0 watchdog

* timeout from the last rising edge of TRIG
.meas tran trig_last1 when v(trig)={vdd/2} rise=1 td={tstop1 - 2n}
.meas tran timeout_rise1 when v(timeout)={vdd/2} rise=1 td={tstart1}
.meas tran trig_last2 when v(trig)={vdd/2} rise=1 td={tstop2 - 2n}
.meas tran timeout_rise2 when v(timeout)={vdd/2} rise=1 td={tstart2}
.meas tran timeout_high_ns param='(timeout_rise1 - trig_last1) * 1e9'
.meas tran timeout_low_ns param='(timeout_rise2 - trig_last2) * 1e9'

* a running trigger must not trip it, and the timer's highest point sets the margin
.meas tran running_timeout_v max v(timeout) from={twake1} to={tstop1}
.meas tran running_timer_v max v(xdut.timer) from={twake2} to={tstop2}

* latched through WAKE falling, cleared by EN falling, clear at power-up
.meas tran held_timeout_v find v(timeout) at={toff1 - 1n}
.meas tran cleared_timeout_v find v(timeout) at={toff1 + 5n}
.meas tran powerup_timeout_v max v(timeout) from=0 to={ton1}

* supply current with WAKE low: latched with TRIG high, then powered down
.meas tran latched_i avg i(vsupl) from={tsleep1 + 20n} to={trel1 - 5n}
.meas tran idle_i avg i(vsupl) from={tend - 200n} to={tend}
.meas tran latched_ua param='-latched_i * 1e6'
.meas tran idle_ua param='-idle_i * 1e6'

.control
set num_threads=1
save v(trig) v(en) v(wake) v(timeout) v(xdut.timer) i(vsupl)
tran 20p 1.6u 0 0.1n
rusage time
* batch mode would run the analysis a second time, where the param measures fail
quit
.endc

.end
