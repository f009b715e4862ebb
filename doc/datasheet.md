# Yanpuls transmit pulser datasheet

Yanpuls is an analog hard macro on SKY130 that drives one CMUT element of a two-dimensional array with a 33 MHz burst of at least 5.5 V peak, from supplies of at most 2.4 V. A 1.8 V trigger buffer switches a Class E driver stage, whose resonant drain swing (D1) is the gate drive of the Class E output switch M2. The output stage feeds an off-chip series resonator and an L-match, which step the drain fundamental up to the element. Between bursts pFET headers cut both choke feeds, and nFET clamps hold D1, D2, LX1 and LX2 at VSS. A burst sequencer, clocked by TRIG, wakes the macro, passes exactly N trigger pulses and clamps it again. Burst length N is set on the static pins NB[5:0]. A watchdog clamps the macro when TRIG stops while EN is high.

```
 TRIG ──┬──────────────► trig_buffer ──G1──► driver_stage ──D1──► output_core ──D2──┬─ Ldc2 ─ LX2
        │   FIRE, PD ──►(gate, hold, taper)  M1, Cp1, R1    │      M2, Cp2, clamps   │
 EN ────┤                                   Ldc1 ─ LX1 ────┘          ▲             └─ L0 C0 ─ L-match ─ element
 NB[5:0]┴─► sequencer ──WAKE──► power_down ──PD (VDD2 level)──────────┘
              ▲    └──WAKE──► watchdog ◄── TRIG, EN      level shifter, headers HP1 (VDD1→LX1), HP2 (VDD2→LX2)
              └─────TIMEOUT───┘
```

Every device of the macro is from the SKY130 PDK. M1, M2, the clamps and the headers are g5v0d10v5 devices, the shunt capacitors Cp1 and Cp2 and the LX decaps are cap_mim_m3_1, and R1 is res_high_po. The output core (M2, Cp2 and the D1 and D2 clamps) is drawn, and measures 233.5 um by 46.5 um. The inductors, the resonator, the L-match and the element are off-chip.

![Layout of the output core](output_core.png)

doc/output_core.png is drawn by `make layout-png` from the layout of `make layout`.

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| TRIG | in | VDDL | 33 MHz trigger, clock of the sequencer, gated by EN and watched by the watchdog |
| EN | in | VDDL | burst enable, asynchronous, low is power-down and sequencer reset |
| NB[5:0] | in | VDDL | burst length N, static, 0 fires nothing and never wakes |
| VDDL | supply | 1.62 to 1.98 V | trigger buffer, level shifter input, sequencer |
| VDD1 | supply | 1.2 to 1.4 V | driver stage, through HP1 |
| VDD2 | supply | 2.0 to 2.4 V | output stage through HP2, level shifter output |
| VSS | ground | | common ground and substrate |
| LX1 | out | VDD1 | header output to the choke Ldc1 |
| LX2 | out | VDD2 | header output to the choke Ldc2 |
| D1 | inout | up to 5.5 V | driver drain and output-switch gate, to Ldc1 |
| D2 | inout | up to 10 V | output-switch drain, to Ldc2 and the series resonator |

## Absolute maximum ratings

These are the limits that sign-off holds every simulated waveform to, at every corner and over the whole burst, including the first pulses after wake. No stress or lifetime simulation stands behind them.

| Node | Limit | Basis |
|---|---|---|
| D2, output-switch drain | at most 10.0 V | the specification's drain peak row, and the project's rows on EN falling mid-burst, on a restart after it and on a stopped trigger |
| D1, output-switch gate | at most 5.5 V | the specification's gate peak row, and the project's rows on EN falling mid-burst, on a restart after it and on a stopped trigger |
| LX1, LX2 | at least -0.5 V, at re-clamp, when EN falls mid-burst, in the burst after it and when TRIG stops | the project's own rows, where the pads' ESD diodes would begin to conduct |

The highest simulated values are in the electrical characteristics below.

## Recommended operating conditions

| Parameter | Least | Typical | Most | Unit |
|---|---|---|---|---|
| VDDL | 1.62 | 1.8 | 1.98 | V |
| VDD1 | 1.2 | 1.3 | 1.4 | V |
| VDD2 | 2.0 | 2.2 | 2.4 | V |
| Temperature | 0 | 27 | 70 | C |
| TRIG frequency | 33 | 33 | 33 | MHz |
| TRIG duty | 45 | | 55 | % |
| NB | 1 | 32 | 63 | pulses |

The off-chip network and the element are tuned at 33 MHz, and the figures of this datasheet hold there. At 36 MHz the drain peak fails its 10 V rating at the fast corners, and at 30 and 36 MHz the efficiency falls far under 50 %.

The macro is characterized with the off-chip network below, which is part of every testbench (benches/board.sp). Each inductor has a Q of 30, modelled as a series resistance of ωL/30, and every pin carries 0.2 pF and 0.5 nH.

| Part | Value | Connection |
|---|---|---|
| Ldc1 | 5.2 uH | LX1 to D1 |
| Ldc2 | 1.78 uH | LX2 to D2 |
| Series resonator | 4.0 uH and 6.73 pF | D2 to the L-match |
| L-match | 2.85 uH in series, 5.5 pF to VSS at the element | resonator to the element |
| Element bias | 1 Mohm | element to VSS, its only DC path |
| Element | C0 2 pF parallel to Rm 2 kohm, Lm 145 uH and Cm 0.161 pF in series | Butterworth-Van Dyke model |

### Input rules

- TRIG must run at 45 to 55 % duty from the EN rising edge until one cycle after the N-th fired pulse. Every phase, high and low, is compared with the previous period. A phase longer than 0.62 to 0.75 of it while EN is high trips the watchdog, and the macro then fires nothing until EN falls and rises again (see Trigger faults).
- A rising edge passes only once 0.35 to 0.44 of the period has passed since the last passed pulse fell. An earlier edge is dropped and the burst goes on.
- The TRIG period must hold steady within a burst. One period 5 % longer than the others took D2 to 9.88 V (a high phase of 0.55 period) and 9.94 V (a low phase of 0.55 period) at ff_cold, 6 % longer to 10.15 V, 10 % longer to 11.08 and 11.22 V, and one period 5 % shorter to 9.47 V, against D2's 10 V rating (trigger-fault record, patterns 20 to 24 and 1, see Trigger faults). The watchdog does not act on such a step: it trips on a phase of 0.62 to 0.75 of the previous period, and by analysis (not simulated) passes a period up to about 10 % longer than the last (0.62 over 0.56) and about 2 % shorter at 55 % duty (a low phase of 0.45 against an arm of up to 0.44 of the previous period). The watchdog block holds its windows at 30 and 36 MHz at ss_cold and ff_hot, the corners of the latest and the earliest arming.
- EN must be low while VDDL ramps, so that PD holds the macro clamped while the supplies come up.
- TRIG may keep running in power-down. The TRIG input is closed while EN is low, so nothing behind it toggles.
- NB[5:0] must be static while EN is high.
- EN low clamps the macro at once and resets the sequencer, also in the middle of a burst.
- EN must stay low for at least 0.3 us (10 TRIG periods at 33 MHz) before it rises again, after a burst and after EN falls in the middle of one, so that the chokes, the series resonator and the element ring down. A shorter pause takes D2 past its 10 V rating in the first pulses of the next burst (the note Restart after a short pause, doc/notes/restart.md).

## Operation

EN passes two flops, the first on the rising edge of TRIG and the second on the falling edge. At that falling edge WAKE rises, PD falls through the level shifter (headers on, clamps released) and FIRE opens the trigger gate. The gate passes exactly N rising edges of TRIG. At the falling edge that ends the N-th pulse, FIRE closes and PD rises, so the drain is clamped while M2 turns on at zero voltage and the resonator and element ring down into the clamp. FIRE and WAKE change only while TRIG is low, so the gated trigger carries no runt pulse.

Every re-clamp turns the D1 clamp on before M1 can open on more than its running current. A G1 pulse that is high when FIRE falls (EN low or a watchdog trip in the middle of a pulse) is held until the trigger buffer reads PD high, and a pulse that has lasted longer than an ordinary trigger pulse is held until TRIG falls, so that Ldc1 loses its current through M1 and the LX1 clamp instead of through D1. Once FIRE is low no new pulse starts. The note on the clamp order (doc/notes/clamp-order.md) gives the reasons and the block figures.

With EN rising just after a TRIG rising edge, the first pulse fires 2.0 trigger periods after EN, and with EN just after a falling edge 1.5 periods after it. Both phases fire their first pulse on the same rising edge of TRIG, and `make burst-en-falling` on commit 6505a4b gave the same burst figures within 0.01 %.

### Sequencer

The burst sequencer is synthesisable SystemVerilog (rtl/sequencer.sv) with 10 flip-flops, placed and routed by the stock OpenROAD flow on sky130hd (`make flow`) into 57 kit cells with a buf_2 on every pin. TIMEOUT enters its asynchronous clear beside EN. The flow times TRIG as a clock of 27.27 ns with a 13.64 ns high phase, so that every half-cycle path sees the shortest phase of a 45 % duty, at the ss_n40C_1v60 and ff_n40C_1v95 libraries with a 5 % derate. EN and NB carry no hold check, because EN is released through the first synchronizer stage and NB is static. The routed netlist has no routing violation, and its worst setup and hold slacks are in the electrical characteristics (doc/notes/sequencer-flow.md).

| Sequence | Checked by the sequencer testbench |
|---|---|
| N = 0 | no G1 pulse, PD never released, element under 0.1 V peak to peak |
| N = 1, 2, 32, 63 | exactly N full-width G1 pulses and N drain pulses, PD released before the first pulse and raised within 5 ns of the TRIG falling edge that ends pulse N |
| EN just after a TRIG rising or falling edge | the first G1 pulse on the rising edge that the synchronizer allows |
| EN falling mid-burst | PD raised at once, no further G1 pulse |
| EN raised again after a burst | a second full burst, with D2 within its rating once EN has been low for the least EN-low time of the input rules |
| TRIG stopping high or low mid-burst, EN high | PD raised 17 to 25.2 ns after the last TRIG edge, no further G1 pulse |
| TRIG resuming after a timeout, EN still high | no G1 pulse until EN falls and rises again |
| EN falling and rising after a timeout | a full burst of N |
| a timeout at N = 63 | as for TRIG stopping mid-burst |

The testbench runs the sequencer in d_cosim around the model of the chain with the trigger buffer and power-down block as transistors, at tt, and a reset test in Icarus checks that no output is unknown after EN falls from an unknown state, on the RTL and on the routed netlist.

## Electrical characteristics

The figures come from `signoff run signoff/yanpuls.toml` and `signoff run signoff/output_core.toml` in .ci/run on a clean clone of commit bd26091, where both ended SIGNOFF PASS. The commits after it change documents only. The output core is extracted from its layout in both runs. The trigger buffer, TRIG gate, driver stage, power-down block and watchdog are xschem schematics with junction areas. In the burst testbenches the sequencer runs in d_cosim behind kit-cell pin buffers, and in the standby and powerup testbenches it is the routed netlist of the stock flow, 57 kit cells (768 transistors) on VDDL. The model rows compare the smooth-switch model with the transistors (doc/model.md), and the sequencer rows come from its self-checking testbench around the model, its reset test in Icarus and its flow on sky130hd. signoff labels the pulser's rows "met on the schematic" because those blocks are not drawn. The burst testbench runs two bursts of N = 32 from power-down, the first at 45 % and the second at 55 % TRIG duty, with EN just after a TRIG rising edge, and each figure is the worse of the two. The corners are listed under Corners.

`make datasheet-tables` renders the tables marked as generated in this datasheet and the results table of the README from the runs' spec/values.csv. After a new sign-off run the commit named above must change with them.

<!-- generated: electrical, by make datasheet-tables (measure/datasheet.py) from build/signoff/yanpuls/spec/values.csv build/signoff/output_core/spec/values.csv; edit the generator, not this region -->

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| Element peak (V) | at least 5.5 | 7.07 | 6.19 | 6.16 | 7.98 | 8.05 |
| Drain peak (V) | at most 10.0 | 7.27 | 6.57 | 6.26 | 8.48 | 8.57 |
| Gate peak (V) | at most 5.5 | 4.64 | 4.13 | 4.24 | 4.92 | 4.90 |
| Efficiency (%) | at least 50 | 68.0 | 68.2 | 67.6 | 67.4 | 68.0 |
| Wake (cycles) | at most 10 | 5 | 6 | 6 | 5 | 5 |
| Standby (uA) | at most 1.0 | 0.0029 | 0.0020 | 0.0035 | 0.0149 | 0.0035 |
| Power-up, worst window (uA) | at most 1.0 | 0.070 | 0.061 | 0.081 | 0.092 | 0.066 |
| Burst power (mW) | at most 35 at tt | 22.3 | | | | |
| Trigger to peak delay (ns) | spread at most 1 (stretch) | 15.33 | 16.13 | 16.11 | 14.83 | 14.82 |
| LX1 least after re-clamp (V) | at least -0.5 (own row) | -0.04 | -0.03 | -0.04 | -0.05 | -0.04 |
| LX2 least after re-clamp (V) | at least -0.5 (own row) | -0.05 | -0.05 | -0.07 | -0.06 | -0.05 |
| LX1 least, EN falling at peak choke current (V) | at least -0.5 (own row) | -0.001 | -0.001 | -0.001 | -0.001 | -0.001 |
| LX2 least, EN falling at peak choke current (V) | at least -0.5 (own row) | -0.15 | -0.14 | -0.16 | -0.17 | -0.14 |
| Gate peak from EN falling at peak choke current (V) | at most 5.5 (own row) | 2.39 | 2.37 | 2.38 | 2.36 | 2.34 |
| Drain peak from EN falling at peak choke current (V) | at most 10.0 (own row) | 1.24 | 1.37 | 1.57 | 1.28 | 0.99 |
| Restart 0.3 us after EN falls: gate peak (V) | at most 5.5 (own row) | 4.11 | 3.77 | 3.82 | 4.31 | 4.29 |
| Restart 0.3 us after EN falls: drain peak (V) | at most 10.0 (own row) | 7.36 | 6.67 | 6.34 | 8.56 | 8.66 |
| Restart 0.3 us after EN falls: LX1 least (V) | at least -0.5 (own row) | -0.19 | -0.15 | -0.13 | -0.20 | -0.24 |
| Restart 0.3 us after EN falls: LX2 least (V) | at least -0.5 (own row) | -0.04 | -0.04 | -0.04 | -0.06 | -0.07 |
| Restart 0.3 us after EN falls: fired pulses of 16 | at least 16 and at most 16 (own row) | 16 | 16 | 16 | 16 | 16 |
| Fired pulses in a burst of 32 | at least 32 and at most 32 (own row) | 32 | 32 | 32 | 32 | 32 |
| TRIG stuck high, EN falling first: gate peak (V) | at most 5.5 (own row) | 4.39 | 3.96 | 4.04 | 4.63 | 4.60 |
| TRIG stuck high, EN falling first: drain peak (V) | at most 10.0 (own row) | 7.18 | 6.64 | 6.19 | 8.37 | 8.45 |
| TRIG stuck high, EN falling first: LX1 least (V) | at least -0.5 (own row) | -0.19 | -0.15 | -0.13 | -0.20 | -0.24 |
| TRIG stuck high, EN falling first: LX2 least (V) | at least -0.5 (own row) | -0.05 | -0.04 | -0.04 | -0.06 | -0.07 |
| TRIG stuck high, watchdog: gate peak (V) | at most 5.5 (own row) | 4.39 | 3.96 | 4.04 | 4.63 | 4.60 |
| TRIG stuck high, watchdog: drain peak (V) | at most 10.0 (own row) | 7.26 | 6.73 | 6.29 | 8.45 | 8.54 |
| TRIG stuck high, watchdog: LX1 least (V) | at least -0.5 (own row) | -0.19 | -0.15 | -0.13 | -0.20 | -0.24 |
| TRIG stuck high, watchdog: LX2 least (V) | at least -0.5 (own row) | -0.04 | -0.04 | -0.04 | -0.06 | -0.07 |
| TRIG stuck high, last edge to PD high (ns) | at least 17 and at most 25.2 (own row) | 23.1 | 24.9 | 24.8 | 22.5 | 22.4 |
| TRIG stuck high, supply 1 us after the re-clamp (uA) | at most 1.0 (own row) | 0.0020 | 0.0017 | 0.0030 | 0.0120 | 0.0020 |
| TRIG stuck low, watchdog: gate peak (V) | at most 5.5 (own row) | 4.39 | 3.96 | 4.04 | 4.63 | 4.60 |
| TRIG stuck low, watchdog: drain peak (V) | at most 10.0 (own row) | 7.18 | 6.64 | 6.18 | 8.37 | 8.44 |
| TRIG stuck low, watchdog: LX1 least (V) | at least -0.5 (own row) | -0.19 | -0.15 | -0.13 | -0.20 | -0.24 |
| TRIG stuck low, watchdog: LX2 least (V) | at least -0.5 (own row) | -0.11 | -0.07 | -0.08 | -0.15 | -0.12 |
| TRIG stuck low, last edge to PD high (ns) | at least 17 and at most 25.2 (own row) | 23.1 | 24.8 | 24.8 | 22.5 | 22.4 |
| TRIG stuck low, supply 1 us after the re-clamp (uA) | at most 1.0 (own row) | 0.0020 | 0.0015 | 0.0031 | 0.0111 | 0.0020 |
| Core bench drain peak (V) | at most 10.0 | 7.29 | 6.83 | 6.33 | 8.48 | 8.56 |
| Model against transistors, element amplitude (%) | at most 8 | 0.14 | 0.12 | 0.12 | 0.18 | 0.18 |
| Model against transistors, D1 peak (%) | at most 5 (own row) | 0.24 | 0.27 | 0.29 | 0.21 | 0.19 |
| Sequencer bench failures | at most 0 at tt | 0 | | | | |
| Sequencer unknown outputs after reset | at most 0 at tt | 0 | | | | |
| Sequencer routing violations | at most 0 at tt | 0 | | | | |
| Sequencer setup slack, slow and fast, 5 % derate (ns) | at least 0 at tt | 8.84 | | | | |
| Sequencer hold slack, slow and fast, 5 % derate (ns) | at least 0 at tt | 0.14 | | | | |

<!-- end generated: electrical -->

The element amplitude is half the peak-to-peak element voltage of each trigger cycle, taken over the last ten cycles before the re-clamp, and the element peak is the least of those ten. Efficiency is the power in Rm over the VDD2 power in the same window. Burst power is the power from all three supplies in that window. Wake is the trigger cycle, counted from the one in which EN rises, from which every cycle's element amplitude is at least 90 % of steady. The trigger to peak delay runs from a TRIG rising edge at VDDL/2 to the element maximum within the following period, averaged over the steady window and over both bursts. The core bench row drives the drawn core through the trigger buffer and driver stage and feeds it through the power-down block for 16 pulses at 45 % duty, starting from the clamped state, with WAKE and FIRE from 50 ohm in place of the sequencer. Rows marked "own row" belong to the project's configuration, not to the specification.

The netlists of each run, as read from its run folder:

<!-- generated: netlists, by make datasheet-tables (measure/datasheet.py) from build/signoff/yanpuls/spec/values.csv build/signoff/output_core/spec/values.csv; edit the generator, not this region -->

| Values | Extracted from the layout | Schematic | Kit cells |
|---|---|---|---|
| build/signoff/yanpuls/spec/values.csv | output_core | driver_stage, power_down, trig_buffer, trig_delay, watchdog | sky130_fd_sc_hd__a21o_1, sky130_fd_sc_hd__a21oi_1, sky130_fd_sc_hd__a31oi_1, sky130_fd_sc_hd__buf_1, sky130_fd_sc_hd__buf_2, sky130_fd_sc_hd__buf_4, sky130_fd_sc_hd__clkbuf_1, sky130_fd_sc_hd__clkbuf_16, sky130_fd_sc_hd__conb_1, sky130_fd_sc_hd__dfrtn_1, sky130_fd_sc_hd__dfrtp_1, sky130_fd_sc_hd__ha_1, sky130_fd_sc_hd__inv_1, sky130_fd_sc_hd__mux2_2, sky130_fd_sc_hd__nand2_1, sky130_fd_sc_hd__nand3_1, sky130_fd_sc_hd__nor2_1, sky130_fd_sc_hd__nor2b_2, sky130_fd_sc_hd__nor4_1, sky130_fd_sc_hd__nor4_2, sky130_fd_sc_hd__o21ai_0, sky130_fd_sc_hd__xnor2_1, sky130_fd_sc_hd__xor2_1 |
| build/signoff/output_core/spec/values.csv | output_core | | |

<!-- end generated: netlists -->

### Corners

| Corner | Devices | Passives | VDDL (V) | VDD1 (V) | VDD2 (V) | Temperature (C) |
|---|---|---|---|---|---|---|
| tt | tt | typical | 1.8 | 1.3 | 2.2 | 27 |
| ss_cold | ss | high | 1.62 | 1.2 | 2.0 | 0 |
| ss_hot | ss | high | 1.62 | 1.2 | 2.0 | 70 |
| ff_hot | ff | low | 1.98 | 1.4 | 2.4 | 70 |
| ff_cold | ff | low | 1.98 | 1.4 | 2.4 | 0 |

The six crossings that the operating ranges also allow (slow and cold at the highest supplies, fast and hot at the lowest, passives against devices) were run once outside CI with `make crossings` on commit 6505a4b, and the core bench alone again on commit fa3eb7f, with the output core extracted. Every row is met at every crossing. The gate peak reaches 5.14 V at ff_hot_rc_high, the highest over the corners and crossings. The tables are in doc/crossings.md.

## Timing

<!-- generated: timing, by make datasheet-tables (measure/datasheet.py) from build/signoff/yanpuls/spec/values.csv build/signoff/output_core/spec/values.csv; edit the generator, not this region -->

| Figure | Value | Limit |
|---|---|---|
| Wake under mismatch, 8 samples at ss_cold (cycles) | 6 | at most 10 at ss_cold |
| TRIG stuck low, last edge to PD high under mismatch, 8 samples at ff_cold (ns) | 21.5 to 23.4 | at least 17 and at most 25.2 at ff_cold |
| Trigger to peak delay, earliest corner (ns) | 14.82 at ff_cold | |
| Trigger to peak delay, latest corner (ns) | 16.13 at ss_cold | |
| Trigger to peak delay, spread over the corners (ns) | 1.30, missed | at most 1 (stretch) |

<!-- end generated: timing -->

The delay follows the passive corner rather than the devices or the supplies. Over the six crossings it spans 14.74 to 14.76 ns with low passives and 15.50 to 15.52 ns with high passives, a spread of 0.78 ns (`make crossings`, commit 6505a4b), and at the sign-off corners the high passives of ss_cold and ss_hot give the latest delay. A longer mismatch record at ss_cold, 30 samples of the burst (`make mismatch-ss-cold` on commit de5665e, output core extracted), gives a wake of 6 cycles in every sample and a delay of 15.761 ns mean with a standard deviation of 0.005 ns (least 15.749 ns, most 15.770 ns). Matching therefore moves the delay by about 20 ps, small against its spread over the corners. The record is doc/mismatch.md.

## Power-down and power-up

Standby is the current from all supplies, averaged over the last microsecond of 2 us with EN and TRIG low after a two-pulse burst. Power-up is the largest current with EN low in three windows: VDD1 and VDD2 up with VDDL at 0, VDD1 and VDDL up with VDD2 at 0, and all supplies up. Both are in the electrical characteristics, against the specification's 1 uA at every corner.

Both figures include the sequencer's own cells. In these two testbenches the sequencer is the flow's routed netlist, written as SPICE of the kit cells, so its leakage on VDDL enters both figures. The highest standby current, 0.013 uA at ff_hot, is about 1 % of the specification's 1 uA.

### Restart after EN low

EN low clamps the chain at once, but the chokes, the series resonator and the element ring down from the clamp with a time constant of about 145 ns, so the input rules hold EN low for at least 0.3 us before the next burst. The en_drop testbench lets EN fall at the peak Ldc2 current after 13 pulses, raises it again exactly 0.3 us later and runs a burst of N = 16. The rows restart_gate, restart_drain, restart_lx1, restart_lx2 and restart_pulses read that burst from its EN rising edge to the end of the run, at every corner. A burst cut by EN is the harder case, because after a whole burst the sequencer has clamped before EN falls, so the ring-down has had longer than the EN-low time. Their figures are the rows named "Restart 0.3 us after EN falls" in the electrical characteristics.

At ff_cold a burst from rest reads 8.57 V on D2. With EN low for 7 trigger periods (212 ns) after it fell at the peak Ldc2 current, the next burst read 9.67 V, for 6 periods 10.81 V and for 2 periods 12.50 V (the cases of `make restart-sweep`, run through a scratch configuration with the same bench, doc/notes/restart.md).

## Trigger faults

The sequencer is clocked by TRIG, so a trigger that stops while EN is high would hold the macro awake, and a single malformed phase can overstress the output stage: one high phase of 1.5 periods took D1 to 8.06 V and D2 to 13.6 V at ff_cold before the watchdog below, and an extra pulse of 6 ns 0.2 period after a falling edge took D2 to 11.77 V. The watchdog compares every TRIG phase, high and low, with the previous period held on matched capacitors. When a phase passes 0.62 to 0.75 of that period it latches TIMEOUT, which clears the sequencer like EN low and closes the TRIG input. WAKE falls, PD rises, and the chain is clamped in the order described under Operation. TIMEOUT stays latched until EN falls, so a trigger that resumes fires nothing until EN falls and rises again, and the burst after that is a full burst of N. The same capacitors arm the trigger buffer, so a rising edge earlier than 0.35 to 0.44 of the period after the last passed pulse fell is dropped and the burst goes on. An RC timer of 77 to 143 ns stays as the backstop for a trigger that stops before a whole period has been measured. In power-down the watchdog draws only leakage.

| Watchdog figure | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| High phase at the trip, fraction of the period | 0.671 | 0.696 | 0.693 | 0.661 | 0.664 |
| Low phase at the trip, fraction of the period | 0.666 | 0.694 | 0.687 | 0.659 | 0.662 |
| High phase at the trip at 33 MHz (ns) | 20.33 | 21.09 | 20.99 | 20.03 | 20.12 |
| Earliest arming, fraction of the period | 0.384 | 0.410 | 0.403 | 0.362 | 0.373 |
| Latest arming, fraction of the period | 0.391 | 0.417 | 0.410 | 0.378 | 0.382 |
| Backstop, last rising edge to TIMEOUT (ns) | 104.9 | 142.7 | 139.8 | 78.3 | 76.9 |

These come from the watchdog's block testbench (benches/watchdog.sp), `signoff sim signoff/yanpuls.toml watchdog --corner CORNER --samples 0` on the tree of the commit that adds this table. Over 8 mismatch samples the trip fractions stay within 0.642 to 0.732 at ff_cold and ss_cold. The arming does not hold its window under mismatch at every corner: the latest arming reads 0.4435 in the samples at ss_cold, and is listed in signoff/pending. At the six crossings the trip fractions are 0.648 to 0.705 and the arming 0.362 to 0.423 (doc/notes/watchdog.md).

The stuck-trigger testbenches run the whole macro from power-down. trig_stuck_high stops TRIG high after pulse 16 of a burst of 32 twice: in the first burst EN falls half a period after the stop, before the watchdog can trip, and in the second EN stays high and the watchdog ends the burst. trig_stuck_low stops TRIG low after pulse 16 and leaves EN high. D1, D2, LX1 and LX2 are read over the whole burst, through both clamps, until the next EN edge or the end of the run. The re-clamp time runs from the last TRIG edge of either kind to PD at VDD2/2 and must lie between 17 ns, the longest ordinary phase, and 25.2 ns, the latest trip plus 2.5 ns. The supply current is the sum of the three supplies' currents, each averaged over 0.25 us from 1 us after PD rises with EN still high. The rows are in the electrical characteristics. The note doc/notes/trigger-stops.md gives the figures of the present watchdog at tt and ff_cold, 23.2 to 23.4 ns from the last edge to PD high.

### Response to malformed trigger patterns

The testbench trig_faults (signoff/records.toml, `make trig-faults`) drives one malformed pattern into a running burst of 8 pulses with EN high, through the whole macro with the sequencer in d_cosim, and reads D1, D2, LX1 and LX2 from the first pattern edge to the end, whether the watchdog tripped and how many edges were dropped, and the supply current 1 us after a trip with TRIG still running. With seven runs side by side a run that trips takes about 7 minutes of one core and one that does not about 2.5, so the 24 patterns at five corners come to about 9 core-hours; the bench is not part of CI and its rows stand in signoff/pending. Patterns 1 to 19 are the malformed phases of the design review; patterns 20 to 24 are single periods 5 to 10 % longer or 5 % shorter than the others, added when pattern 1 showed that the drain follows the step in the period. Every pattern was run at ff_cold, where the drain and the trip are highest and soonest, on the circuits of commit 18164d6 (`signoff sim signoff/records.toml trig_faults --corner ff_cold --at pattern=N --samples 0`; patterns 20 to 24 on the tree of commit 80e667c); the watchdog's block run in the bench put the trip at 20.25 ns there:

| No. | Pattern, at ff_cold | D1 peak (V) | D2 peak (V) | LX1 least (V) | LX2 least (V) | Response | Supply 1 us after the trip (uA) |
|---|---|---|---|---|---|---|---|
| 1 | one high phase of 0.6 periods | 4.00 | 11.08 | 1.37 | 2.30 | passes | n/a |
| 2 | one high phase of 0.7 periods | 2.30 | 9.75 | -0.06 | -0.00 | trips | 0.0019 |
| 3 | one high phase of 0.8 periods | 2.30 | 9.77 | -0.06 | -0.00 | trips | 0.0019 |
| 4 | one high phase of 1 period | 2.30 | 9.77 | -0.07 | -0.00 | trips | 0.0020 |
| 5 | one high phase of 1.5 periods | 2.30 | 9.77 | -0.06 | -0.00 | trips | 0.0020 |
| 6 | one high phase of 3 periods | 2.30 | 9.77 | -0.06 | -0.00 | trips | 0.0019 |
| 7 | one high phase ending 0.5 ns after the trip time of 20.25 ns | 2.30 | 9.25 | -0.06 | -0.00 | trips | 0.0019 |
| 8 | one high phase ending 1.5 ns after the trip time of 20.25 ns | 2.30 | 9.76 | -0.06 | -0.00 | trips | 0.0019 |
| 9 | one high phase ending 2.5 ns after the trip time of 20.25 ns | 2.30 | 9.77 | -0.06 | -0.00 | trips | 0.0020 |
| 10 | one missing rising edge | 3.52 | 4.68 | -0.00 | -0.15 | trips | 0.0023 |
| 11 | an extra pulse of 2 ns, 0.05 period after a falling edge | 3.53 | 8.43 | 1.37 | 2.30 | dropped, burst goes on | n/a |
| 12 | an extra pulse of 2 ns, 0.2 period after a falling edge | 3.53 | 8.43 | 1.37 | 2.30 | dropped, burst goes on | n/a |
| 13 | an extra pulse of 2 ns, 0.35 period after a falling edge | 3.53 | 8.43 | 1.37 | 2.30 | dropped, burst goes on | n/a |
| 14 | an extra pulse of 6 ns, 0.05 period after a falling edge | 3.53 | 8.43 | 1.37 | 2.30 | dropped, burst goes on | n/a |
| 15 | an extra pulse of 6 ns, 0.2 period after a falling edge | 3.53 | 8.43 | 1.37 | 2.30 | dropped, burst goes on | n/a |
| 16 | an extra pulse of 6 ns, 0.35 period after a falling edge | 3.43 | 4.60 | -0.00 | -0.14 | dropped, then trips | 0.0023 |
| 17 | a low glitch of 2 ns inside a high phase | 2.38 | 8.37 | -0.00 | -0.14 | dropped, then trips | 0.0027 |
| 18 | EN falling 1.5 periods into a high phase | 2.30 | 9.77 | -0.06 | -0.00 | trips | 0.0019 |
| 19 | EN low for 3 ns inside a high phase | 4.47 | 8.45 | -0.27 | -0.13 | dropped, burst goes on | n/a |
| 20 | one high phase of 0.55 periods | 3.76 | 9.88 | 1.37 | 2.30 | passes | n/a |
| 21 | one high phase of 0.56 periods | 3.81 | 10.15 | 1.37 | 2.30 | passes | n/a |
| 22 | one low phase of 0.55 periods | 3.56 | 9.94 | 1.37 | 2.30 | passes | n/a |
| 23 | one low phase of 0.6 periods | 3.56 | 11.22 | 1.37 | 2.30 | passes | n/a |
| 24 | one high phase of 0.45 periods | 3.62 | 9.47 | 1.37 | 2.30 | passes | n/a |

A high phase of 0.6 period is longer than any ordinary phase (0.56 period with the trim's duty shift) and shorter than the trip (0.62 to 0.75 period), so it passes whole, and D2 reaches 11.08 V three periods later (10.37 V again two periods after that). The same pattern read D2 at 9.39 V at tt, 7.89 V at ss_hot, 7.99 V at ss_cold and 10.96 V at ff_hot. Patterns 20 to 24 show that the overshoot follows the step in the trigger's period, which moves every later edge, and not the length of the G1 pulse: a low phase of 0.6 period leaves G1 as it is and reads 11.22 V, and a cut of every passed G1 pulse at half the period (tried, not kept) left pattern 1 at 11.25 V (doc/notes/trigger-stops.md). D2 rises by about 0.27 V for each point of period step at ff_cold, so a period 6 % long (pattern 21) already reads 10.15 V, and a period 5 % long reads 9.88 and 9.94 V. Patterns 1, 21 and 23 miss the row trig_faults_drain (at most 10 V) at ff_cold, and the TRIG input rules bound the period step. Every other pattern met every row at ff_cold, patterns 20, 22 and 24 within 0.53 V of the limit: a phase of 0.7 period or longer trips, and so do a phase that ends 0.5 to 2.5 ns after the trip and EN falling 1.5 periods into a high phase; the extra pulses of 2 and 6 ns up to 0.35 period after a falling edge are dropped and the burst goes on, except the pulse of 6 ns at 0.35 period, which runs past the next ordinary rising edge and so becomes an early edge followed by a high phase of 0.65 period, which trips; a low glitch of 2 ns drops an edge and then trips; an EN glitch of 3 ns drops an edge and the burst goes on. The bench counts a dropped edge as a TRIG rising edge with EN high that gives no G1 pulse. Every pattern was also run at the other four corners on the same circuits, and patterns 2 to 24 each gave the same response at all five. D2 at each corner, and the worst D1, LX1, LX2 and supply over the five:

| No. | Pattern | Response | D2 tt | D2 ss_cold | D2 ss_hot | D2 ff_hot | D2 ff_cold | D1 peak | LX1 least | LX2 least | Supply after a trip (uA) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | one high phase of 0.6 periods | passes | 9.39 | 7.99 | 7.89 | 10.96 | 11.08 | 4.00 | 1.37 | 2.30 | n/a |
| 2 | one high phase of 0.7 periods | trips | 7.80 | 6.39 | 6.15 | 9.55 | 9.75 | 2.37 | -0.07 | -0.02 | 0.0108 |
| 3 | one high phase of 0.8 periods | trips | 8.18 | 7.58 | 7.36 | 9.67 | 9.77 | 2.37 | -0.08 | -0.00 | 0.0111 |
| 4 | one high phase of 1 periods | trips | 8.18 | 7.58 | 7.36 | 9.67 | 9.77 | 2.37 | -0.09 | -0.00 | 0.0110 |
| 5 | one high phase of 1.5 periods | trips | 8.18 | 7.58 | 7.36 | 9.67 | 9.77 | 2.37 | -0.08 | -0.00 | 0.0110 |
| 6 | one high phase of 3 periods | trips | 8.18 | 7.58 | 7.36 | 9.67 | 9.77 | 2.37 | -0.08 | -0.01 | 0.0110 |
| 7 | one high phase ending 0.5 ns after the corner's trip | trips | 7.47 | 6.82 | 6.50 | 8.92 | 9.25 | 2.37 | -0.07 | -0.01 | 0.0110 |
| 8 | one high phase ending 1.5 ns after the corner's trip | trips | 8.20 | 7.42 | 7.12 | 9.68 | 9.76 | 2.37 | -0.07 | -0.00 | 0.0112 |
| 9 | one high phase ending 2.5 ns after the corner's trip | trips | 8.19 | 7.58 | 7.37 | 9.67 | 9.77 | 2.37 | -0.07 | -0.00 | 0.0109 |
| 10 | one missing rising edge | trips | 4.83 | 4.94 | 4.79 | 4.39 | 4.68 | 3.53 | -0.00 | -0.18 | 0.0114 |
| 11 | an extra pulse of 2 ns, 0.05 period after a falling edge | dropped, burst goes on | 7.17 | 6.16 | 6.09 | 8.36 | 8.43 | 3.53 | 1.16 | 1.91 | n/a |
| 12 | an extra pulse of 2 ns, 0.2 period after a falling edge | dropped, burst goes on | 7.17 | 6.17 | 6.09 | 8.36 | 8.43 | 3.53 | 1.16 | 1.91 | n/a |
| 13 | an extra pulse of 2 ns, 0.35 period after a falling edge | dropped, burst goes on | 7.17 | 6.17 | 6.09 | 8.36 | 8.43 | 3.53 | 1.16 | 1.90 | n/a |
| 14 | an extra pulse of 6 ns, 0.05 period after a falling edge | dropped, burst goes on | 7.17 | 6.16 | 6.09 | 8.36 | 8.43 | 3.53 | 1.16 | 1.91 | n/a |
| 15 | an extra pulse of 6 ns, 0.2 period after a falling edge | dropped, burst goes on | 7.17 | 6.17 | 6.09 | 8.36 | 8.43 | 3.53 | 1.16 | 1.91 | n/a |
| 16 | an extra pulse of 6 ns, 0.35 period after a falling edge | dropped, then trips | 4.78 | 4.97 | 4.85 | 4.41 | 4.60 | 3.44 | -0.00 | -0.17 | 0.0113 |
| 17 | a low glitch of 2 ns inside a high phase | dropped, then trips | 7.16 | 6.13 | 6.06 | 8.30 | 8.37 | 2.39 | -0.00 | -0.17 | 0.0116 |
| 18 | EN falling 1.5 periods into a high phase | trips | 8.18 | 7.58 | 7.36 | 9.67 | 9.77 | 2.37 | -0.08 | -0.00 | 0.0109 |
| 19 | EN low for 3 ns inside a high phase | dropped, burst goes on | 7.66 | 8.35 | 7.26 | 8.46 | 8.45 | 4.51 | -0.27 | -0.13 | n/a |
| 20 | one high phase of 0.55 periods | passes | 8.36 | 7.11 | 7.02 | 9.78 | 9.88 | 3.76 | 1.16 | 1.90 | n/a |
| 21 | one high phase of 0.56 periods | passes | 8.59 | 7.30 | 7.21 | 10.05 | 10.15 | 3.81 | 1.16 | 1.90 | n/a |
| 22 | one low phase of 0.55 periods | passes | 8.46 | 7.21 | 7.11 | 9.83 | 9.94 | 3.56 | 1.16 | 1.90 | n/a |
| 23 | one low phase of 0.6 periods | passes | 9.64 | 8.26 | 8.13 | 11.06 | 11.22 | 3.56 | 1.16 | 1.89 | n/a |
| 24 | one high phase of 0.45 periods | passes | 8.09 | 6.99 | 6.88 | 9.38 | 9.47 | 3.62 | 1.16 | 1.90 | n/a |

Patterns 2 to 24 at ff_hot, tt, ss_cold and ss_hot ran with `signoff sim signoff/records.toml trig_faults --corner CORNER --at pattern=N --samples 0 -j 1`: ff_hot on the circuits of commit 18164d6, tt on the tree of commit 360bf72 for patterns 2 to 19, and the rest on the tree of commit 80e667c, all with the circuits of commit 18164d6. Pattern 1 away from ff_cold gives D2 only, from the runs of the first record. Only the period steps miss: patterns 1, 21 and 23 at ff_cold and ff_hot, by up to 1.22 V. Patterns 2 to 24 meet every row at tt, ss_cold and ss_hot, where D2 reads at most 9.64 V, and pattern 1 reads D2 at most 9.39 V there.

A trigger that stops after its first passed pulse, before a period is held, is ended by the backstop timer. The record trig_backstop (`make trig-backstop`, signoff/records.toml, outside CI) stops TRIG low after pulse 1 and reads the whole burst through the clamp, on the circuits of commit 18164d6:

| Figure | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| D1 peak (V), at most 5.5 | 4.39 | 3.96 | 4.04 | 4.63 | 4.60 |
| D2 peak (V), at most 10 | 5.69 | 6.33 | 5.57 | 7.22 | 7.20 |
| LX1 least (V), at least -0.5 | -0.19 | -0.15 | -0.13 | -0.20 | -0.24 |
| LX2 least (V), at least -0.5 | -0.24 | -0.12 | -0.15 | -0.23 | -0.19 |
| Last TRIG edge to PD high (ns) | 92.6 | 131.3 | 128.5 | 65.6 | 64.2 |
| Supply 1 us after the re-clamp (uA), at most 1 | 0.0019 | 0.0016 | 0.0030 | 0.0111 | 0.0020 |

With EN low and TRIG running, the TRIG input closes before the sequencer, the watchdog and the trigger buffer, so the macro draws its standby current (row standby_trig).

## Start-up

The element amplitude does not rise monotonically from the enable edge. The motional branch of the element starts with no current and builds it over about 145 ns (2 Lm/Rm), and until then the L-match sees a light load, so the element amplitude overshoots to about 1.5 times steady. The envelope then swings back below steady, to about 0.93 of it, and settles. The wake count relies on that overshoot to pass 90 % of steady early, and no row of the specification bounds the overshoot.

![Element amplitude of each trigger cycle of the first burst at tt](wake_tt.png)

doc/wake_tt.png is drawn by `make wake-tt`, which runs one burst at tt (`signoff sim signoff/yanpuls.toml burst --corner tt --samples 0 --out build/datasheet/burst_tt`) and plots the first burst of its burst.dat with measure.envelope. The run was made on commit 6505a4b with the output core extracted and the other blocks as schematics. Its figures equal those of the sign-off run at tt. Cycle 1 is the trigger cycle in which EN rises, as in the wake count, and the steady window is shaded.

The table below gives the overshoot and swing-back at every corner, the worse of the two bursts for each figure, from the burst waveforms of the sign-off run.

<!-- generated: startup, by make datasheet-tables (measure/datasheet.py) from build/signoff/yanpuls/spec/burst/CORNER/burst.dat; edit the generator, not this region -->

| Figure | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| Steady amplitude, burst of the largest overshoot (V) | 7.51 | 6.59 | 6.53 | 8.45 | 8.52 |
| Largest amplitude at start-up (V) | 11.04 | 9.82 | 9.67 | 12.35 | 12.49 |
| Largest amplitude over steady | 1.47 | 1.49 | 1.48 | 1.46 | 1.47 |
| Cycle of the largest amplitude | 9 | 9 | 9 | 8 | 8 |
| Least amplitude after it, over steady | 0.934 | 0.931 | 0.934 | 0.936 | 0.934 |
| Cycle of the least amplitude | 19 | 20 | 19 | 19 | 19 |

<!-- end generated: startup -->

The swing-back sets the margin of the wake count, which counts to the last cycle under 90 % of steady. With the series resonator at 2.8 uH and 10.3 pF it fell to 0.897 of steady at the crossing ff_cold_rc_high, and wake read 19 cycles there (`make crossings`, commit 7796654). The resonator was raised to 4.0 uH and 6.73 pF at the same excess reactance, which slows the drive to the L-match and damps the ring between the match and the motional branch. The least swing-back is now 0.923 of steady at that crossing, at a cost of about 4 % of element amplitude and 2 points of efficiency (doc/notes/wake-undershoot.md).

## Element spread

The element's motional resistance spreads over an array and moves with bias. `make element-spread` runs the burst at the five corners with Rm at 1.6, 2.0 and 2.4 kohm and judges every row that reads the burst. At 2.0 and 2.4 kohm every bound row is met at every corner. At 1.6 kohm two rows miss: the wake reads 21 to 22 cycles at every corner, because the element envelope overshoots to about 1.7 times steady and swings back to 0.87 of it near cycle 19, and the element peak is 5.28 V at ss_hot and 5.30 V at ss_cold. Three recorded attempts at a wider network each missed a row that the present network meets, so the network is unchanged and both misses are listed as open in signoff/pending. The record, with its run and the attempts, is doc/element-spread.md.

## Burst waveform

![Drain and element voltage of a burst at tt](burst_tt.png)

doc/burst_tt.png shows D2 and the element of the 45 % burst at tt. It is drawn by `make burst-tt` (measure/plot.py) from one burst with the output core extracted, and the committed picture was made on commit 6505a4b. In the first pulses after wake the drain and gate peaks differ from their steady values because both chokes start from zero current. The burst testbench prints the drain and gate peak of each of the first twelve pulses.

## Records of the model

The Verilog-A model, compiled by OpenVAF, replaces M1, M2 and the two clamps with smooth switches whose channel (on-resistance against gate voltage and threshold), drain charge and gate charge with its gate-drain part are fitted to block runs of the cells at the same corner. Cp1, Cp2, R1 and the board network stay as they are. The model bench runs one burst of the chain on the model and on the transistors at every corner of the sign-off run, and the two agree within 0.18 % on the steady element amplitude (the specification allows 8 %) and within 0.29 % on the D1 peak (electrical characteristics). The records below are runs of the model at tt, made by `make model-load`, `make model-spectrum` and `make model-cp2-split` on commit fa3eb7f, with the chain fed through the power-down block. The reference of the model, its parameters at every corner and the full tables are in doc/model.md.

### Efficiency against load

Rm of the element is swept from 1 to 4 kohm with the rest of the board network fixed. The load at the drain is what the series resonator, the L-match and the element present at 33 MHz.

| Rm (kohm) | Load at the drain, R (ohm) | Efficiency (%) | Element amplitude (V) |
|---|---|---|---|
| 1 | 369 | 70.2 | 4.18 |
| 1.5 | 292 | 70.8 | 5.85 |
| 2 | 241 | 68.4 | 7.34 |
| 3 | 181 | 62.0 | 9.80 |
| 4 | 149 | 56.0 | 11.72 |

![Efficiency and element amplitude against the load, model at tt](model_load.png)

Efficiency stays above the specification's 50 % over the whole range. An element below about 1.4 kohm would get less than 5.5 V at tt (5.05 V at 1.25 kohm).

### Burst spectrum

The spectrum of the element voltage is taken over a 32-pulse burst with its ring-down, and the harmonics over the steady window, each with a Hann window.

| Harmonic | Model (dBc) | Transistors (dBc) |
|---|---|---|
| 2nd (66 MHz) | -30.0 | -30.0 |
| 3rd (99 MHz) | -49.4 | -49.3 |
| 5th (165 MHz) | -68.6 | -68.5 |

![Spectrum of a 32-pulse burst at the element, model at tt](model_spectrum.png)

The transistor column is the transistor burst of the model bench at tt.

### Cp2 split

Part of Cp2 is the nonlinear drain junction of M2, which can shift the Class E tuning and raise the drain peak. As drawn, the drain diffusion is 1.5 % of the 9.80 pF on D2 at VDD2. The record moves Cp2 from MIM to drain diffusion with the total at VDD2 held, up to a 60 % junction share, and two transistor runs on the extracted core with a scaled drain diffusion anchor the curve at 20 % and 50 %.

| Junction share (%) | Steady drain peak (V) | Drain at M2 turn-on (V) | Efficiency (%) | Ldc2 at the least turn-on voltage (uH) |
|---|---|---|---|---|
| 1.5 (as drawn) | 7.06 | 0.42 | 68.4 | 1.374 |
| 20 | 7.12 | 0.42 | 68.4 | 1.372 |
| 20, transistors | 7.13 | 0.44 | 68.5 | |
| 50 | 7.22 | 0.42 | 68.4 | 1.367 |
| 50, transistors | 7.23 | 0.44 | 68.4 | |
| 60 | 7.26 | 0.42 | 68.3 | 1.365 |

![Drain peak, tuning point and efficiency against the junction share, model at tt with two transistor runs](model_cp2_split.png)

With the total held at its VDD2 value, a 60 % junction share raises the steady drain peak by 0.20 V (3 %) and barely moves the tuning point, so at this Cp2 the split is a weak lever. The margin of the drain peak at ff_cold (8.56 V against 10 V) is far larger than what the split moves at tt. The Cp2 value itself was set by the output tuning in doc/notes/output-tuning.md.
