* watchdog block: a high phase and a low phase that outlast the period, and a trigger that stops before a period is held

.include ../build/xschem/watchdog.spice

.param tcycle={1/33e6} tedge=0.4n

* three enables: 8 periods at 55 % duty then stuck high, 8 at 45 % then stuck low,
* one pulse then stuck high with no period held yet; wake falls 40 ns after each
* stop as the sequencer would let it, so timeout is then held with wake low
.param ton1=120n tstart1=150n tstop1={tstart1 + 8*tcycle}
.param tsleep1={tstop1 + 40n} toff1={tstop1 + 340n}
.param ton2={toff1 + 50n} tstart2={ton2 + 30n} tstop2={tstart2 + 8*tcycle}
.param tsleep2={tstop2 + 40n} toff2={tstop2 + 340n}
.param ton3={toff2 + 50n} tstart3={ton3 + 30n}
.param tsleep3={tstart3 + 300n} toff3={tstart3 + 350n}

* supply, ramped with EN low
vsupl vddl 0 pwl(0 0 50n {vdd})
vsupw vddw 0 pwl(0 0 50n {vdd})

* trigger through the input cell's driver
vtrig1 trig_s trig_m pulse(0 {vdd} {tstart1} {tedge} {tedge} {0.55*tcycle - tedge} {tcycle} 8)
vtrig2 trig_m trig_n pulse(0 {vdd} {tstart2} {tedge} {tedge} {0.45*tcycle - tedge} {tcycle} 8)
vstuck trig_n 0 pwl(0 0 {tstop1} 0 {tstop1 + tedge} {vdd} {tsleep1} {vdd} {tsleep1 + tedge} 0
+ {tstart3} 0 {tstart3 + tedge} {vdd} {tsleep3} {vdd} {tsleep3 + tedge} 0)
rtrig trig_s trig_b 50
xtrig trig_b 0 0 vddw vddw trigd sky130_fd_sc_hd__buf_4
cwire_trigd trigd 0 30f

ven en_s 0 pwl(0 0 {ton1} 0 {ton1 + tedge} {vdd} {toff1} {vdd} {toff1 + tedge} 0
+ {ton2} 0 {ton2 + tedge} {vdd} {toff2} {vdd} {toff2 + tedge} 0
+ {ton3} 0 {ton3 + tedge} {vdd} {toff3} {vdd} {toff3 + tedge} 0)
ren en_s en 50

* wake through the sequencer's output cell, rising at the falling edge that opens the gate
.param twake1={tstart1 + 1.55*tcycle} twake2={tstart2 + 1.45*tcycle} twake3={tstart3 - 0.5*tcycle}
vwake wake_s 0 pwl(0 0 {twake1} 0 {twake1 + tedge} {vdd} {tsleep1} {vdd} {tsleep1 + tedge} 0
+ {twake2} 0 {twake2 + tedge} {vdd} {tsleep2} {vdd} {tsleep2 + tedge} 0
+ {twake3} 0 {twake3 + tedge} {vdd} {tsleep3} {vdd} {tsleep3 + tedge} 0)
rwake wake_s wake_b 50
xwake wake_b 0 0 vddw vddw wake sky130_fd_sc_hd__buf_4

* timeout into the sequencer's input cell and the trigger gate, arm into the trigger buffer
xload timeout 0 0 vddw vddw timeout_load sky130_fd_sc_hd__buf_1
cwire_timeout timeout 0 25f
cwire_arm arm 0 10f

xdut trigd en wake timeout arm vddl 0 watchdog

.control
set num_threads=1
save v(trigd) v(en) v(wake) v(timeout) v(arm) v(vddl) i(vsupl)
tran 50p 2.23u 0 100p
set wr_singlescale
set wr_vecnames
wrdata watchdog.dat v(trigd) v(en) v(wake) v(timeout) v(arm) v(vddl) i(vsupl)
quit
.endc

.end
