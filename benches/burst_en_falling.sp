* yanpuls burst from power-down, 45 % then 55 % trigger duty, EN just after a TRIG falling edge

* EN 1 ns after a TRIG falling edge: the first fired edge comes 1.5 periods after EN
.param enphase=1
.include burst_drive.inc

.end
