* yanpuls with TRIG stopping low after the first passed pulse, before a period is held

* 5 cycles: pulse 1 passes on rising edge 4 and TRIG stays low after it, so only
* the backstop timer can end the burst
.param cycles=5
.include trig_stop_low.inc

.end
