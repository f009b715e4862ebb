** driver_stage
.subckt driver_stage G1 D1 VSS
.ends
