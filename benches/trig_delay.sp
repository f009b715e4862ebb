* trig_delay block: the TRIG gate opened and closed by EN and TIMEOUT in either trigger phase

.param tcycle={1/33e6} tedge=0.4n tstart=100n

* gate events, each a fraction of a trigger cycle into its phase
.param topen1={tstart + 6.25*tcycle} tclose1={tstart + 12.25*tcycle}
.param topen2={tstart + 16.75*tcycle} ttimeout={tstart + 20.25*tcycle}
.param tclose2={tstart + 24.75*tcycle} tclear={tclose2 + 5n}
.param tidle={tstart + 30*tcycle} tend={tstart + 64*tcycle}

* supplies, the gate's own and the loads'
vsupl vddl 0 pwl(0 0 50n {vdd})
vsupw vddw 0 pwl(0 0 50n {vdd})

* trigger at 50 % duty from 50 ohm, running throughout
vtrig trig_s 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {0.5*tcycle - tedge} {tcycle})
rtrig trig_s trig 50

ven en_s 0 pwl(0 0 {topen1} 0 {topen1 + tedge} {vdd} {tclose1} {vdd} {tclose1 + tedge} 0
+ {topen2} 0 {topen2 + tedge} {vdd} {tclose2} {vdd} {tclose2 + tedge} 0)
ren en_s en 50

* timeout as the watchdog latches it, cleared after EN falls
vtimeout timeout_s 0 pwl(0 0 {ttimeout} 0 {ttimeout + tedge} {vdd} {tclear} {vdd} {tclear + tedge} 0)
rtimeout timeout_s timeout 50
cwire_timeout timeout 0 20f

xdut trig en timeout trigd vddl 0 trig_delay

* loads of the assembly: the sequencer's input cell, the trigger buffer, the watchdog and its run
xsequencer trigd 0 0 vddw vddw sequencer_trig sky130_fd_sc_hd__buf_1
xbuffer trigd fire arm pd g1 vddw 0 trig_buffer
xwatchdog trigd en 0 watchdog_timeout arm vddw 0 watchdog
cwire_trigd_watchdog trigd 0 10f

* fire follows EN, and PD is its complement at the output supply; g1 carries the driver's gate
vfire fire_s 0 pwl(0 0 {topen1} 0 {topen1 + tedge} {vdd} {tclose1} {vdd} {tclose1 + tedge} 0
+ {topen2} 0 {topen2 + tedge} {vdd} {tclose2} {vdd} {tclose2 + tedge} 0)
rfire fire_s fire 50
vpd pd_s 0 pwl(0 0 50n {vdd2} {topen1} {vdd2} {topen1 + tedge} 0 {tclose1} 0 {tclose1 + tedge} {vdd2}
+ {topen2} {vdd2} {topen2 + tedge} 0 {tclose2} 0 {tclose2 + tedge} {vdd2})
rpd pd_s pd 50
cg1 g1 0 0.6p

* ordinary edges, cycle 9
.meas tran trig_rise when v(trig)={vdd/2} rise=1 td={tstart + 9*tcycle - 2n}
.meas tran trig_fall when v(trig)={vdd/2} fall=1 td={tstart + 9.5*tcycle - 2n}
.meas tran trigd_rise when v(trigd)={vdd/2} rise=1 td={tstart + 9*tcycle - 2n}
.meas tran trigd_fall when v(trigd)={vdd/2} fall=1 td={tstart + 9.5*tcycle - 2n}
.meas tran rise_delay_ns param='(trigd_rise - trig_rise) * 1e9'
.meas tran fall_delay_ns param='(trigd_fall - trig_fall) * 1e9'
.meas tran duty_shift_pct param='100 * ((trigd_fall - trigd_rise) - (trig_fall - trig_rise)) / tcycle'

* trigd edges from 10 to 90 %
.meas tran trigd_rise_edge trig v(trigd) val={0.1*vdd} rise=1 td={tstart + 9*tcycle - 2n}
+ targ v(trigd) val={0.9*vdd} rise=1 td={tstart + 9*tcycle - 2n}
.meas tran trigd_fall_edge trig v(trigd) val={0.9*vdd} fall=1 td={tstart + 9.5*tcycle - 2n}
+ targ v(trigd) val={0.1*vdd} fall=1 td={tstart + 9.5*tcycle - 2n}
.meas tran rise_edge_ns param='trigd_rise_edge * 1e9'
.meas tran fall_edge_ns param='trigd_fall_edge * 1e9'

* closed after power-up, and opened by EN inside a high phase: that pulse stays out
.meas tran closed_powerup_v max v(trigd) from={tstart} to={topen1}
.meas tran open_high_v max v(trigd) from={topen1} to={tstart + 6.5*tcycle + 2n}
.meas tran open_trig_rise when v(trig)={vdd/2} rise=1 td={tstart + 7*tcycle - 2n}
.meas tran open_trigd_rise when v(trigd)={vdd/2} rise=1 td={tstart + 7*tcycle - 2n}
.meas tran open_high_next_ns param='(open_trigd_rise - open_trig_rise) * 1e9'

* EN falling inside a high phase: the pulse keeps its own falling edge
.meas tran close_trigd_rise when v(trigd)={vdd/2} rise=1 td={tstart + 12*tcycle - 2n}
.meas tran close_trigd_fall when v(trigd)={vdd/2} fall=1 td={tstart + 12*tcycle + 2n}
.meas tran close_trig_fall when v(trig)={vdd/2} fall=1 td={tstart + 12.5*tcycle - 2n}
.meas tran close_en_fall_ns param='(close_trigd_fall - close_trig_fall) * 1e9'
.meas tran close_en_width_ns param='(close_trigd_fall - close_trigd_rise) * 1e9'
.meas tran closed_en_v max v(trigd) from={tstart + 12.5*tcycle + 2n} to={topen2}

* EN rising inside a low phase: the next rising edge passes
.meas tran reopen_trig_rise when v(trig)={vdd/2} rise=1 td={tstart + 17*tcycle - 2n}
.meas tran reopen_trigd_rise when v(trigd)={vdd/2} rise=1 td={tstart + 17*tcycle - 2n}
.meas tran open_low_next_ns param='(reopen_trigd_rise - reopen_trig_rise) * 1e9'

* TIMEOUT rising inside a high phase
.meas tran timeout_trigd_fall when v(trigd)={vdd/2} fall=1 td={tstart + 20*tcycle + 2n}
.meas tran timeout_trig_fall when v(trig)={vdd/2} fall=1 td={tstart + 20.5*tcycle - 2n}
.meas tran close_timeout_fall_ns param='(timeout_trigd_fall - timeout_trig_fall) * 1e9'
.meas tran closed_timeout_v max v(trigd) from={tstart + 20.5*tcycle + 2n} to={tclose2}

* EN low with TRIG running, over a whole number of cycles
.meas tran closed_running_v max v(trigd) from={tidle} to={tend}
.meas tran closed_running_i avg i(vsupl) from={tidle} to={tend}
.meas tran closed_running_ua param='-closed_running_i * 1e6'

.control
set num_threads=1
save v(trig) v(trigd) i(vsupl)
* largest step 20 ps: the delays read within 0.3 ps of a 10 ps step at tt (doc/notes/signoff-time.md)
tran 10p 2.04u 0 20p
rusage time
* batch mode would run the analysis a second time, where the param measures fail
quit
.endc

.end
