# Sequencer and its co-simulation

The sequencer opens the trigger gate for a burst of exactly `nb` trigger pulses. The analog side forms G1 = TRIG AND FIRE, so the sequencer only decides when FIRE and WAKE rise and fall. EN is sampled on the rising edge of TRIG and the gate state is clocked on the falling edge, so FIRE and WAKE move only while TRIG is low and G1 never carries a runt pulse. EN low is an asynchronous reset of every flop, and so is TIMEOUT high. The watchdog holds TIMEOUT high from a missing trigger until EN falls, so after a timeout no pulse passes until EN falls and rises again, and the burst after that is a full one of `nb` pulses.

## Ports

| Port | Direction | Function |
| --- | --- | --- |
| `trig` | input | trigger clock, 33 MHz |
| `en` | input | enable, asynchronous, active high, reset when low |
| `nb[5:0]` | input | burst length in pulses, static during a burst |
| `timeout` | input | watchdog timeout, asynchronous, clears like EN low while high |
| `wake` | output | level shifter enable, same timing as `fire` |
| `fire` | output | trigger gate enable |

## Registers

| Register | Clock | Function |
| --- | --- | --- |
| `en_sampled` | rising `trig` | first enable stage |
| `wake`, `fire` | falling `trig` | gate state |
| `done` | falling `trig` | burst finished, holds until `en` is low |
| `count[5:0]` | falling `trig` | pulses passed in this burst |

The gate opens at the falling edge of `trig` after `en_sampled` is set, unless `done` is set or `nb` is 0. Every falling edge with `fire` high ends a passed pulse and increments `count`. The falling edge that brings `count` to `nb` closes the gate and sets `done`. With EN arriving just after a rising edge of TRIG, the gate opens 1.5 periods after that edge and the first pulse passes at 2.0 periods. Yosys maps the design to 10 flops on sky130_fd_sc_hd (9 `dfrtn_1` and 1 `dfrtp_1`).

## Co-simulation

`make sequencer` compiles `rtl/sequencer.sv` with Icarus Verilog into `build/sequencer/sequencer.vvp`, the image that the ngspice `d_cosim` model loads through `ivlng`. Only the design goes into the image, because the Icarus shim connects to the first top-level module it finds. The subcircuit `sequencer_io` in `spice/sequencer.spice` places a `sky130_fd_sc_hd__buf_1` on every input pin (TIMEOUT included) and a `sky130_fd_sc_hd__buf_4` on WAKE and FIRE, so kit cells drive and load the analog side. The `d_cosim` inputs follow the order of the module's input ports (`trig`, `en`, `nb`, `timeout`), and vector `nb` is connected most significant bit first, which is the bit order the Icarus shim expects. The assembly spice/yanpuls.spice does not include a sequencer, so each deck includes this one or the routed netlist of the note "Sequencer through the stock flow", which has the same subcircuit name and ports.

| Model | Setting | Reason |
| --- | --- | --- |
| `adc_bridge` | `in_low` = `in_high` = `{vdd/2}` | no band in which the bridge outputs x |
| `adc_bridge` | `rise_delay` = `fall_delay` = 10 ps | the input cell carries the real delay |
| `d_cosim` | `delay` = 300 ps | clock-to-output time of `dfrtp_1` at tt |
| `dac_bridge` | `out_high` = `{vdd}`, `out_undef` = `{vdd/2}` | follows the VDDL corner |
| `dac_bridge` | `t_rise` = `t_fall` = 50 ps | close to a flop output edge at light load |

The XSPICE default of 1 ns for every bridge and for `d_cosim` must not be used, because it shifts every edge. ngspice 45 accepts parameter expressions in braces on these `.model` lines inside the subcircuit. An `adc_bridge` with `in_low` below `in_high` outputs x between the thresholds, and a 0-x-1 sequence on `trig` is two clock edges to the RTL, so the count would advance twice per pulse. The bridges refer their levels to VSS through `%vd` ports.

## Design failure: no reset at time zero

The first cosim run with EN low from time zero and TRIG idle never opened the gate after EN rose. The flops held x, because event-driven simulation only runs the reset branch on a falling edge of `en`, and the shim sets `en` to 0 before any process waits on it. Icarus then kept `fire` at x, which the shim never passes to ngspice, so the outputs looked like a clean 0 while the burst was lost. In silicon the low level of EN holds the flops reset. A simulation-only `initial` block, excluded from synthesis by `SYNTHESIS`, now clears every flop when `en` is not high at time zero. The testbench starts with this case.

## Verification

`make sequencer-check` runs `tests/sequencer_tb.sv` and the reset test. The testbench covers power-up with TRIG idle, bursts of 0, 1, 2, 3, 7, 32, 62 and 63 pulses with EN after a rising and after a falling edge, an abort by EN low in the middle of a pulse and a burst after the abort. It also stops TRIG in the middle of a burst and raises TIMEOUT three periods later, as the watchdog would:

| Case | NB | TRIG stops | Checked |
| --- | --- | --- | --- |
| timeout, stuck high | 32 | high, in pulse 5 | WAKE and FIRE high until TIMEOUT, low at once after it |
| timeout, stuck low | 32 | low, after pulse 9 | the same |
| timeout near the end | 63 | high, in pulse 62 | the same |
| timeout at 63 | 63 | low, after pulse 40 | the same |
| timeout, short burst | 2 | low, after pulse 1 | the same |

After each timeout TRIG runs again for NB + 4 periods with EN and TIMEOUT high, and no pulse may pass. EN then falls, TIMEOUT falls 1 ns later as the watchdog's latch clears, and a full burst of NB follows with the same checks as the bursts above. The testbench fails on any x or z on WAKE or FIRE, on an output change while TRIG is high unless EN is low or TIMEOUT is high, on WAKE or FIRE rising while TIMEOUT is high, and after 2000 trigger periods. It exits non-zero on any failure. A copy of the RTL that ignores TIMEOUT gave 10 failures.

### Reset test

`tests/sequencer_reset_tb.sv` starts four sequencers with unknown flops, then takes EN low and runs a burst of 3 with WAKE and FIRE watched at every edge. It prints `unknown_outputs = N`, the number of x or z values seen on WAKE or FIRE from 5 ns after EN falls.

| Case | EN at time zero | TRIG before EN falls |
| --- | --- | --- |
| en high, trig idle | high | idle |
| en high, trig running | high | two cycles |
| en unknown | x | two cycles |
| timeout unknown | high, TIMEOUT x until EN falls | two cycles |

With EN high from time zero the simulation-only block that clears the flops does nothing, so only the reset can clear them. The test stops with an error if WAKE and FIRE are already known just before EN falls in those two cases, because the case would then prove nothing. `make sequencer` builds the test on the RTL, and `make flow` builds it on the routed netlist with the kit's functional cell models (`-DFUNCTIONAL -DUNIT_DELAY=#1`). Both print `unknown_outputs = 0`. A copy of the RTL without the reset of `wake` printed 15 with the four cases.

### Self-checking bench

The bench `sequencer` of signoff/yanpuls.toml runs `python3 -m measure.sequencer`. It runs both reset tests, fits the smooth-switch model of the chain at the corner of the run (`python3 -m model.characterise`), and simulates the cases below in four ngspice runs of benches/sequencer/chain.sp that run side by side, each in its own folder (group1 to group4) with its own schedule from the same start. The cases are dealt out longest first, each to the group with the fewest trigger periods so far, which gives groups of 71 to 78 periods against 295 for all cases in one run. A group whose ngspice run fails fails the bench, the misses name their group and case, and `chain_cpu_s` is the sum of the four CPU times. The assembly is spice/yanpuls.spice with driver_stage and output_core replaced by driver_stage_model and output_core_model, so the trigger buffer, the power-down block, the watchdog and the pin cells stay transistors and the sequencer runs in d_cosim. TRIG runs at 33 MHz and 50 % duty from 50 ohm, except where a case stops it, and TRIG, EN and NB come from 50 ohm with 0.4 ns edges. NB changes one period before EN rises, while EN is low. EN rises 1 ns after a TRIG edge.

| Case | NB | EN | Checked |
| --- | --- | --- | --- |
| n0 | 0 | after a rising edge, high for 8 cycles | no G1 or D2 pulse, PD stays above VDD2/2, element swing below 0.1 V peak to peak |
| n1, n2 | 1, 2 | after a rising edge | the common checks |
| en_after_fall | 2 | after a falling edge | the common checks |
| n32, n63 | 32, 63 | after a rising edge | the common checks, element amplitude at least 5.5 V over the 10 cycles before the re-clamp |
| en_drop | 32 | falls a quarter period into pulse 6 | pulses 1 to 6 only, G1 low and PD high within 5 ns of EN falling |
| en_again | 3, then 3 | rises again 3 cycles after the first burst | the common checks on both bursts |
| stuck_high | 32 | after a rising edge | TRIG stops high in pulse 6 for 5 periods, then runs 1 period with EN high: the common checks with 6 pulses and the timeout re-clamp |
| stuck_low | 32 | after a rising edge | TRIG stops low after pulse 6 for 5 periods, then runs 1 period with EN high: the same |
| timeout_again | 3, then 3 | rises again 3 cycles after EN falls | TRIG stops low after pulse 1 for 5 periods, then runs 3 periods with EN high: the same with 1 pulse, then the common checks on a full burst of 3 |
| timeout_n63 | 63 | after a rising edge | TRIG stops high in pulse 2: the same with 2 pulses |

The common checks of a burst run from its EN edge to the next case's EN edge:

| Check | Rule |
| --- | --- |
| G1 pulses | each G1 rising edge follows a TRIG rising edge by less than a quarter period, and the edges passed are exactly the 2nd to the (N+1)th after the TRIG rising edge that precedes EN |
| G1 width | each G1 pulse is as wide as its TRIG pulse within 1 ns, so no runt passes, except the pulse that EN cuts or the watchdog ends |
| D2 pulses | a drain pulse is D2 above VDD2 while TRIG is high, and drain pulses fall on exactly the same TRIG cycles as the G1 pulses |
| Clamp release | PD falls once, after the TRIG falling edge that opens the gate and before the first passed rising edge |
| Re-clamp | PD rises once, 0 to 5 ns after the TRIG falling edge that ends the N-th pulse |
| Timeout re-clamp | where TRIG stops or a phase is too long, PD rises once, 17 to 25.2 ns after the last TRIG edge of either kind, and no G1 pulse passes after it, also once TRIG runs again with EN high |
| Backstop re-clamp | where TRIG stops after a single passed pulse, so that no period is held, PD rises once, 2 to 5 periods after the last TRIG rising edge, and no G1 pulse passes after it |
| Clamp held | D2 stays below VDD2/2 from one period after the re-clamp |

The re-clamp bound is a sixth of a period, because M2 turns on at that falling edge and the clamp must close while M2 holds the drain near 0 V. A trigger that stops low is timed from its falling edge, where the watchdog starts to measure the low phase. The cases long_high (pulse 3 high for 1.5 periods) and missing_rise (the rising edge after pulse 3 missing) are described in the note on trigger stops. The figures below predate the watchdog that watches every phase. The first run of the four groups at tt (about 7 minutes of wall time and 1530 s of CPU) found timeout_again re-clamping 107.6 ns after its last rising edge: with one passed pulse only the backstop can trip, so that case is now held to the backstop's window, and `backstop_reclamp_max_ns` prints its delay. With that window the bench at tt read no failures, a largest re-clamp of 2.99 ns, timeout re-clamps of 22.57 to 23.13 ns and the backstop re-clamp at 107.7 ns (`signoff sim signoff/yanpuls.toml sequencer --corner tt --samples 0`, with KLU selected in the chain for that run only). Each failed check counts once in `failures`, and the bench prints the misses on standard error. `reclamp_delay_ns` is the largest re-clamp delay of the bursts that end normally, and `timeout_reclamp_min_ns` and `timeout_reclamp_max_ns` bound the timeout re-clamps.

Results at tt (`signoff sim signoff/yanpuls.toml sequencer --corner tt --samples 0 -j 1`, figures of the model and of the schematics around it):

| Figure | Model chain | Transistor chain |
| --- | --- | --- |
| failures | 0 | 0 |
| unknown_outputs | 0 | 0 |
| reclamp_delay_ns | 2.77 | 2.78 |
| element amplitude, n32 and n63 (V) | 7.62 | 7.62 |
| element swing, n0 (V peak to peak) | 0.008 | 0.009 |
| CPU time of the chain run (s) | 205 | 248 |

The transistor column is the same deck run with `--chain transistors`, and its waveform was checked again after the change to the drain count described below. G1 follows TRIG by 0.30 ns and PD falls 2.24 ns after the opening TRIG edge in both. Both columns predate the watchdog and its four cases.

With the watchdog in the assembly and the four timeout cases, the model chain at tt (`signoff sim signoff/yanpuls.toml sequencer`) printed:

| Figure | Model chain |
| --- | --- |
| failures | 0 |
| unknown_outputs | 0 |
| reclamp_delay_ns | 2.77 |
| timeout_reclamp_min_ns | 99.91 |
| timeout_reclamp_max_ns | 99.98 |
| CPU time of the chain run (s) | 688 |

The timeout re-clamps lie 2.6 ns after the block bench's timeout of 97.3 ns at tt, which is the path through the sequencer and the level shifter. The run is 7.6 us long against 5.6 us before the timeout cases, and the watchdog's 35 transistors add about a third to the cost of each time step: a 1.5 us piece of the chain took 164 s with the watchdog and 108 s with TIMEOUT tied low in its place, with 15 % more time steps. Every CPU time here was taken while other simulations shared the machine. The transistor chain was not run with the watchdog.

The first version counted drain pulses as excursions above VDD2/2 that fell below VDD2/5 in between, and found 2 pulses for N = 1 and 41 for N = 32 on a correct sequencer. The clamp release lifts D2 to about 2 to 2.9 V in the low phase before the first pulse, and in the early cycles D2 rings back above 1.1 V after M2 turns on. Both happen while TRIG is low, so drain pulses are now taken only while TRIG is high.

### Transistor-level check of the bridges

The transistor-level check drives TRIG at 33 MHz from 50 ohm with 0.3 ns edges, at tt and VDDL of 1.8 V, with `nb` = 32. WAKE is loaded with 20 fF and a `sky130_fd_sc_hd__inv_1`, and FIRE with 8 fF and one input of the `sky130_fd_sc_hd__and2_1` that forms G1. Times are taken at VDDL/2 on the pins.

| Result | EN 0.65 ns after a rising edge | EN 0.65 ns after a falling edge |
| --- | --- | --- |
| FIRE rises | 1.518 periods after the edge | 1.018 periods after the edge |
| FIRE rises after the opening TRIG fall | 0.534 ns | 0.534 ns |
| WAKE rises after the opening TRIG fall | 0.559 ns | 0.559 ns |
| first G1 rising edge | 2.006 periods after the edge | 1.506 periods after the edge |
| G1 pulses passed | 32, each 15.17 ns wide | 32, each 15.17 ns wide |
| FIRE falls after the TRIG fall ending pulse 32 | 0.569 ns | 0.569 ns |
| WAKE falls after the TRIG fall ending pulse 32 | 0.586 ns | 0.586 ns |
| FIRE falls after EN falls | 0.569 ns | 0.569 ns |
| `nb` = 0 | no WAKE, FIRE or G1 edge | no WAKE, FIRE or G1 edge |

The buf_4 outputs step about 80 mV beyond the rails at each transition in this check (FIRE above VDDL as it falls and below VSS as it rises, WAKE 60 mV), and about 0.1 V when FIRE drives the AND input alone. This is coupling inside the kit cell and is not caused by the bridge.
