# Sequencer and its co-simulation

The sequencer opens the trigger gate for a burst of exactly `nb` trigger pulses. The analog side forms G1 = TRIG AND FIRE, so the sequencer only decides when FIRE and WAKE rise and fall. EN is sampled on the rising edge of TRIG and the gate state is clocked on the falling edge, so FIRE and WAKE move only while TRIG is low and G1 never carries a runt pulse. EN low is an asynchronous reset of every flop.

## Ports

| Port | Direction | Function |
| --- | --- | --- |
| `trig` | input | trigger clock, 33 MHz |
| `en` | input | enable, asynchronous, active high, reset when low |
| `nb[5:0]` | input | burst length in pulses, static during a burst |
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

`make sequencer` compiles `rtl/sequencer.sv` with Icarus Verilog into `build/sequencer/sequencer.vvp`, the image that the ngspice `d_cosim` model loads through `ivlng`. Only the design goes into the image, because the Icarus shim connects to the first top-level module it finds. The subcircuit `sequencer_io` in `spice/sequencer.spice` places a `sky130_fd_sc_hd__buf_1` on every input pin and a `sky130_fd_sc_hd__buf_4` on WAKE and FIRE, so kit cells drive and load the analog side. Vector `nb` is connected to `d_cosim` most significant bit first, which is the bit order the Icarus shim expects.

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

`make sequencer-check` runs `tests/sequencer_tb.sv`. It covers power-up with TRIG idle, bursts of 0, 1, 2, 3, 7, 32, 62 and 63 pulses with EN after a rising and after a falling edge, an abort by EN low in the middle of a pulse and a burst after the abort. It fails on any x or z on WAKE or FIRE, on an output change while TRIG is high and EN is high, and after 2000 trigger periods. It exits non-zero on any failure.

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
