* yanpuls burst from power-down, 45 % then 55 % trigger duty, EN just after a TRIG rising edge

* EN 1 ns after a TRIG rising edge: the first fired edge comes latest, 2.0 periods after EN
.param enphase=0
.include burst_drive.inc

.end
