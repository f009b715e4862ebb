* yanpuls driver stage into the output core and the board network, a burst of sixteen
* pulses from the clamped state

* 55 % trigger duty, where the output-switch gate peaks
.param duty=0.55
.include core_drive.inc

.end
