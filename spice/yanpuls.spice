* yanpuls transmit pulser, one element

* every deck includes a sequencer_io of its own: spice/sequencer.spice (d_cosim)
* or spice/sequencer_gates.spice (the routed netlist as kit cells)

.subckt yanpuls TRIG EN NB0 NB1 NB2 NB3 NB4 NB5 VDDL VDD1 VDD2 VSS LX1 LX2 D1 D2

* trigger input, closed while EN is low or after a timeout, with its run from the pad
xtrig_delay TRIG EN TIMEOUT TRIGD VDDL VSS trig_delay
cwire_trig TRIG VSS 10f

* burst sequencer with its pin buffers
xsequencer TRIGD EN NB0 NB1 NB2 NB3 NB4 NB5 TIMEOUT WAKE FIRE VDDL VSS sequencer_io

* missing-trigger watchdog, with its runs from the trigger input and to the sequencer
xwatchdog TRIGD EN WAKE TIMEOUT ARM VDDL VSS watchdog
cwire_trigd_watchdog TRIGD VSS 10f
cwire_timeout TIMEOUT VSS 20f

* class e chain
xtrig TRIGD FIRE ARM PD G1 VDDL VSS trig_buffer
xdriver G1 D1 VSS driver_stage
xoutput D1 D2 PD VSS output_core

* runs between the blocks and to the pads, outside the drawn core
cwire_d1 D1 VSS 30f
cwire_d2 D2 VSS 40f
cwire_pd PD VSS 20f

* headers, clamps and level shifter
xpower WAKE PD LX1 LX2 VDDL VDD1 VDD2 VSS power_down

.ends yanpuls
