# Missing-trigger watchdog

The sequencer is clocked by TRIG, so a trigger that stops while EN is high would hold the macro awake until EN falls, drawing 24.5 mA from VDD1 with TRIG stuck high or 46.8 mA from VDD2 with TRIG stuck low (ff_cold). The watchdog (xschem/watchdog.sch) ends this. It is a retriggerable RC timer on VDDL that every rising edge of TRIG empties. When no rising edge comes for about three periods, the timer crosses the threshold of a Schmitt trigger and sets a latch, whose output TIMEOUT clears the sequencer like EN low. WAKE falls, PD rises and the chain is clamped in the order of the power-down block. The latch holds TIMEOUT until EN falls, so a trigger that resumes starts no pulse until EN falls and rises again, and the burst after that is a full one.

## Ports

| Pin | Direction | Function |
|---|---|---|
| TRIG | in | trigger, taken from the TRIG pin beside the trigger buffer |
| EN | in | enable pin, low clears the latch |
| WAKE | in | the sequencer's WAKE, high runs the timer |
| TIMEOUT | out | latched timeout, to the sequencer's TIMEOUT input |
| VDDL, VSS | supply | logic rail |

## Circuit

| Part | Devices | Function |
|---|---|---|
| Edge detector | m1 to m12 | three slow inverters delay TRIG, and a NAND of TRIG with the delayed complement gives a pulse at each rising edge only (1.1 ns at ff_cold, 1.6 ns at tt, 2.5 ns at ss_cold), so a trigger stuck high times out like one stuck low |
| Timer | m13 to m17, r1, c1 | r1 charges c1 from VDDL through the feed switch m16 while WAKE is high, and m13 empties it at each pulse. While WAKE is low the feed is off and m17 holds c1 at VSS |
| Schmitt trigger | m18 to m25 | senses the timer, which crosses the threshold at only 6 to 7 mV/ns, with hysteresis so that SET switches cleanly |
| Latch | m26 to m35 | two cross-coupled NOR gates, set by SET and cleared by EN low. EN is low while VDDL ramps, so the latch powers up clear |

The timer is 190 um of res_high_po at the 0.69 um width and one 22 um square of MIM. Every PFET is a high-threshold device to keep the idle leakage down.

| Figure | tt | ss_cold | ff_cold |
|---|---|---|---|
| r1 (kohm), at 175 um | 82.9 | 91.8 | 70.9 |
| c1 (pF) | 0.99 | 1.11 | 0.87 |
| RC (ns), at 175 um | 81.8 | 101.8 | 61.7 |
| Rising threshold over VDDL | 0.662 | 0.691 | 0.652 |
| Timer after a full period of TRIG (V) | 0.50 | 0.36 | 0.70 |

The threshold sits near 1 - 1/e of VDDL, where the timeout moves least with it, so the spread of the timeout comes mostly from the RC product. The resistor and the capacitor both move high at the slow corners and low at the fast ones, which gives a ratio of about 1.86 between the longest and the shortest timeout. The RC was first set so that the timeout is centred on the geometric middle of 60 to 150 ns, and then raised by 9 % (r1 from 175 to 190 um) so that a trigger stuck low also meets 60 ns when it is timed from its last falling edge (see below).

## Results

The block bench benches/watchdog.sp drives TRIG and EN from 50 ohm with 0.4 ns edges, and WAKE through the sequencer's output cell (sky130_fd_sc_hd__buf_4) from 50 ohm. TIMEOUT is loaded with the sequencer's input cell (sky130_fd_sc_hd__buf_1) and 20 fF. VDDL ramps with EN low. Six cycles at 45 % duty are followed by TRIG stuck high, WAKE low, TRIG low and EN low. EN then rises again and six cycles at 55 % duty are followed by TRIG stuck low. Both timeouts are read from the last rising edge of TRIG to TIMEOUT at VDDL/2. Each corner was run with `signoff sim signoff/yanpuls.toml watchdog --corner CORNER --samples 0`.

| Figure | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| timeout_high_ns | 104.8 | 142.5 | 139.6 | 78.2 | 76.9 |
| timeout_low_ns | 104.8 | 142.5 | 139.6 | 78.2 | 76.9 |
| Timer peak with TRIG running (V) | 0.47 | 0.34 | 0.33 | 0.64 | 0.66 |
| latched_ua, TIMEOUT held with WAKE low and TRIG high | 0.0056 | 0.0182 | 0.0260 | 0.0039 | 0.0031 |
| idle_ua, EN, WAKE and TRIG low | 0.00028 | 0.00023 | 0.00029 | 0.00044 | 0.00025 |

These are the figures with r1 at 190 um. With the first 175 um the timeouts were 97.3, 132.5, 129.8, 72.5 and 71.4 ns in the same order. At 175 um TIMEOUT also read the full VDDL 1 ns before EN fell, 0 V 5 ns after it, and at most 0.089 V while VDDL ramped, at every corner.

With r1 at 175 um and 8 mismatch samples at ff_cold, the corner of the shortest timeout (`signoff sim signoff/yanpuls.toml watchdog --corner ff_cold --samples 8`), timeout_high_ns read 70.4 to 72.4 ns (standard deviation 0.72 ns) and timeout_low_ns 70.4 to 72.4 ns. In the sequencer's bench at tt (the note "Sequencer and its co-simulation"), PD rose 99.9 to 100.0 ns after the last rising edge of TRIG, 2.6 ns after the block's timeout, which is the path through the sequencer and the level shifter. That run used r1 at 175 um. With that delay and r1 at 190 um, the time from the last rising edge to PD high lies between about 80 and 145 ns over the corners, inside 60 to 152 ns. Mismatch of the block was not run at ss_cold, where the timeout is longest.

Note that for a trigger stuck low the timer runs from the last rising edge, half a period before the last falling edge. The stuck-trigger benches of the pulser time the re-clamp from the last TRIG edge of either kind, so a trigger stuck low is timed from its falling edge. With r1 at 175 um that was about 56 ns at ff_cold at 50 % duty, under 60 ns, and r1 went to 190 um. The pulser's figures with the whole chain are in its sign-off run (rows stuck_high_reclamp, stuck_low_reclamp and stuck_low_reclamp_mismatch).

## Design failures

### Idle leakage of the first cut

The first cut used standard-threshold PFETs (pfet_01v8). With EN, WAKE and TRIG low, the block drew 0.142 uA at ff_hot. Its largest PFET that is off while idle is the 4 um PFET of the pulse driver (m11). The figure is a seventh of the specification's 1 uA for the whole macro. With every PFET a pfet_01v8_hvt the figure fell to 0.00044 uA at ff_hot, and the timeout moved by less than 2 %. Both figures are idle_ua of `signoff sim signoff/yanpuls.toml watchdog --corner ff_hot --samples 0`.

### Timeout too long at the slow corners

With r1 at 216 um (about 100 kohm) the timeout read 86.4 ns at ff_cold, 117.7 ns at tt and 159.8 ns at ss_cold, so ss_cold missed 150 ns. The ratio of 1.85 between the corners fits the 2.5 of the window, but the centre was too high, because the Schmitt trigger's threshold is 0.65 to 0.69 of VDDL rather than the 0.6 that r1 was first sized for. Scaling r1 by 0.81 to 175 um gave 71.4 to 132.5 ns, centred on 97 ns.

### Measures in the block deck

The block deck first computed its figures with `let` in the control section, where ngspice does not see the results of `.meas` cards. Computed as `.meas ... param=` they printed once and then as failed, because in batch mode ngspice ran the analysis a second time after the control section, where the param measures failed. The control section now ends with `quit`.
