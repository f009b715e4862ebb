* yanpuls with TRIG stopping low in the middle of a burst

* 20 cycles: pulses 1 to 16 pass on rising edges 4 to 19, and the watchdog
* trips on the low phase after falling edge 19, with a period held
.param cycles=20
.include trig_stop_low.inc

.end
