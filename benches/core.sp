* yanpuls output core driven by the driver stage into the board network, fed by the power-down block

* 45 % trigger duty, where the drain peaks
.param duty=0.45
.include core_drive.inc

.end
