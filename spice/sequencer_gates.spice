* the routed sequencer as kit cells, from make flow. Its own buf_2 cells sit on every pin.

.include ../build/flow/sequencer.spice

.subckt sequencer_io TRIG EN NB0 NB1 NB2 NB3 NB4 NB5 TIMEOUT WAKE FIRE VDDL VSS
xcore EN FIRE TIMEOUT TRIG WAKE VSS VDDL NB0 NB1 NB2 NB3 NB4 NB5 sequencer
.ends sequencer_io
