# Yanpuls transmit pulser datasheet

Yanpuls is an analog hard macro on SKY130 that drives one CMUT element of a two-dimensional array with a 33 MHz burst of at least 5.5 V peak, from supplies of at most 2.4 V. A 1.8 V trigger buffer switches a Class E driver stage, whose resonant drain swing (D1) is the gate drive of the Class E output switch M2. The output stage feeds an off-chip series resonator and an L-match, which step the drain fundamental up to the element. Between bursts pFET headers cut both choke feeds, and nFET clamps hold D1, D2, LX1 and LX2 at VSS. A burst sequencer, clocked by TRIG, wakes the macro, passes exactly N trigger pulses and clamps it again. Burst length N is set on the static pins NB[5:0].

```
 TRIG ──┬──────────────► trig_buffer ──G1──► driver_stage ──D1──► output_core ──D2──┬─ Ldc2 ─ LX2
        │        FIRE ──►(AND, taper)       M1, Cp1, R1    │      M2, Cp2, clamps   │
 EN ────┤                                   Ldc1 ─ LX1 ────┘          ▲             └─ L0 C0 ─ L-match ─ element
 NB[5:0]┴─► sequencer ──WAKE──► power_down ──PD (VDD2 level)──────────┘
                                 level shifter, headers HP1 (VDD1→LX1), HP2 (VDD2→LX2)
```

Every device of the macro is from the SKY130 PDK. M1, M2, the clamps and the headers are g5v0d10v5 devices, the shunt capacitors Cp1 and Cp2 and the LX decaps are cap_mim_m3_1, and R1 is res_high_po. The output core (M2, Cp2 and the D1 and D2 clamps) is drawn, and measures 233.5 um by 46.5 um. The inductors, the resonator, the L-match and the element are off-chip.

![Layout of the output core](output_core.png)

doc/output_core.png is drawn by `make layout-png` from the layout of `make layout`.

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| TRIG | in | VDDL | 33 MHz trigger, clock of the sequencer |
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
| D2, output-switch drain | at most 10.0 V | the specification's drain peak row |
| D1, output-switch gate | at most 5.5 V | the specification's gate peak row |
| LX1, LX2 | at least -0.5 V, at re-clamp and when EN falls mid-burst | the project's own rows, where the pads' ESD diodes would begin to conduct |

The highest simulated values are in the electrical characteristics below.

## Recommended operating conditions

| Parameter | Least | Typical | Most | Unit |
|---|---|---|---|---|
| VDDL | 1.62 | 1.8 | 1.98 | V |
| VDD1 | 1.2 | 1.3 | 1.4 | V |
| VDD2 | 2.0 | 2.2 | 2.4 | V |
| Temperature | 0 | 27 | 70 | C |
| TRIG frequency | | 33 | | MHz |
| TRIG duty | 45 | | 55 | % |
| NB | 1 | 32 | 63 | pulses |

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

- TRIG must run at 45 to 55 % duty from the EN rising edge until one cycle after the N-th fired pulse. A trigger that stops high or low while EN is high is never re-clamped by the macro (see Stuck trigger).
- EN must be low while VDDL ramps, so that PD holds the macro clamped while the supplies come up.
- Power-down is EN low with TRIG held low. With TRIG running in power-down the sequencer's flops draw current that no testbench has measured.
- NB[5:0] must be static while EN is high.
- EN low clamps the macro at once and resets the sequencer, also in the middle of a burst.

## Operation

EN passes two flops, the first on the rising edge of TRIG and the second on the falling edge. At that falling edge WAKE rises, PD falls through the level shifter (headers on, clamps released) and FIRE opens the trigger gate. The gate passes exactly N rising edges of TRIG. At the falling edge that ends the N-th pulse, FIRE closes and PD rises, so the drain is clamped while M2 turns on at zero voltage and the resonator and element ring down into the clamp. FIRE and WAKE change only while TRIG is low, so the gated trigger carries no runt pulse.

With EN rising just after a TRIG rising edge, the first pulse fires 2.0 trigger periods after EN, and with EN just after a falling edge 1.5 periods after it. Both phases fire their first pulse on the same rising edge of TRIG, and `make burst-en-falling` on commit 6505a4b gave the same burst figures within 0.01 %.

### Sequencer

The burst sequencer is synthesisable SystemVerilog (rtl/sequencer.sv) with 10 flip-flops, placed and routed by the stock OpenROAD flow on sky130hd (`make flow`) into 54 kit cells with a buf_2 on every pin. The flow times TRIG as a clock of 27.27 ns with a 13.64 ns high phase, so that every half-cycle path sees the shortest phase of a 45 % duty, at the ss_n40C_1v60 and ff_n40C_1v95 libraries with a 5 % derate. EN and NB carry no hold check, because EN is released through the first synchronizer stage and NB is static. The routed netlist has no routing violation, a worst setup slack of 8.79 ns and a worst hold slack of 0.14 ns (doc/notes/sequencer-flow.md).

| Sequence | Checked by the sequencer testbench |
|---|---|
| N = 0 | no G1 pulse, PD never released, element under 0.1 V peak to peak |
| N = 1, 2, 32, 63 | exactly N full-width G1 pulses and N drain pulses, PD released before the first pulse and raised within 5 ns of the TRIG falling edge that ends pulse N |
| EN just after a TRIG rising or falling edge | the first G1 pulse on the rising edge that the synchronizer allows |
| EN falling mid-burst | PD raised at once, no further G1 pulse |
| EN raised again after a burst | a second full burst |

The testbench runs the sequencer in d_cosim around the model of the chain with the trigger buffer and power-down block as transistors, at tt, and a reset test in Icarus checks that no output is unknown after EN falls from an unknown state, on the RTL and on the routed netlist.

## Electrical characteristics

The figures come from `signoff run signoff/yanpuls.toml` and `signoff run signoff/output_core.toml` on commit fa3eb7f. The rows other than the model's and the core bench's printed the same values on commit 6505a4b and in .ci/run on clean clones of 7be9ec8 and de466a8. The output core is extracted from its layout in both runs. The trigger buffer, driver stage and power-down block are xschem schematics with junction areas. In the burst testbenches the sequencer runs in d_cosim behind kit-cell pin buffers, and in the standby and powerup testbenches it is the routed netlist of the stock flow, 54 kit cells (744 transistors) on VDDL. The model rows compare the smooth-switch model with the transistors (doc/model.md), and the sequencer rows come from its self-checking testbench around the model, its reset test in Icarus and its flow on sky130hd. signoff labels the pulser's rows "met on the schematic" because those blocks are not drawn. The burst testbench runs two bursts of N = 32 from power-down, the first at 45 % and the second at 55 % TRIG duty, with EN just after a TRIG rising edge, and each figure is the worse of the two. The corners are listed under Corners.

`make datasheet-tables` renders the tables marked as generated in this datasheet and the results table of the README from the runs' spec/values.csv. After a new sign-off run the commit named above must change with them.

<!-- generated: electrical, by make datasheet-tables (measure/datasheet.py) from build/signoff/yanpuls/spec/values.csv build/signoff/output_core/spec/values.csv; edit the generator, not this region -->

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| Element peak (V) | at least 5.5 | 7.06 | 6.18 | 6.15 | 7.95 | 8.01 |
| Drain peak (V) | at most 10.0 | 7.27 | 6.57 | 6.25 | 8.48 | 8.56 |
| Gate peak (V) | at most 5.5 | 4.64 | 4.14 | 4.24 | 4.94 | 4.92 |
| Efficiency (%) | at least 50 | 67.9 | 68.1 | 67.5 | 67.2 | 67.8 |
| Wake (cycles) | at most 10 | 5 | 6 | 6 | 5 | 5 |
| Standby (uA) | at most 1.0 | 0.0014 | 0.0009 | 0.0018 | 0.0111 | 0.0018 |
| Power-up, worst window (uA) | at most 1.0 | 0.058 | 0.049 | 0.066 | 0.074 | 0.056 |
| Burst power (mW) | at most 35 at tt | 21.9 | | | | |
| Trigger to peak delay (ns) | spread at most 1 (stretch) | 15.08 | 15.76 | 15.76 | 14.57 | 14.57 |
| LX1 least after re-clamp (V) | at least -0.5 (own row) | -0.05 | -0.06 | -0.05 | -0.05 | -0.05 |
| LX2 least after re-clamp (V) | at least -0.5 (own row) | -0.10 | -0.09 | -0.12 | -0.11 | -0.09 |
| LX1 least, EN falling at peak choke current (V) | at least -0.5 (own row) | -0.009 | -0.031 | -0.019 | -0.004 | -0.005 |
| LX2 least, EN falling at peak choke current (V) | at least -0.5 (own row) | -0.28 | -0.26 | -0.30 | -0.33 | -0.28 |
| Core bench drain peak (V) | at most 10.0 | 7.29 | 6.84 | 6.34 | 8.47 | 8.56 |
| Model against transistors, element amplitude (%) | at most 8 | 0.14 | 0.12 | 0.13 | 0.18 | 0.18 |
| Model against transistors, D1 peak (%) | at most 5 (own row) | 0.24 | 0.26 | 0.28 | 0.20 | 0.19 |
| Sequencer bench failures | at most 0 at tt | 0 | | | | |
| Sequencer unknown outputs after reset | at most 0 at tt | 0 | | | | |
| Sequencer routing violations | at most 0 at tt | 0 | | | | |
| Sequencer setup slack, slow and fast, 5 % derate (ns) | at least 0 at tt | 8.79 | | | | |
| Sequencer hold slack, slow and fast, 5 % derate (ns) | at least 0 at tt | 0.14 | | | | |

<!-- end generated: electrical -->

The element amplitude is half the peak-to-peak element voltage of each trigger cycle, taken over the last ten cycles before the re-clamp, and the element peak is the least of those ten. Efficiency is the power in Rm over the VDD2 power in the same window. Burst power is the power from all three supplies in that window. Wake is the trigger cycle, counted from the one in which EN rises, from which every cycle's element amplitude is at least 90 % of steady. The trigger to peak delay runs from a TRIG rising edge at VDDL/2 to the element maximum within the following period, averaged over the steady window and over both bursts. The core bench row drives the drawn core through the trigger buffer and driver stage and feeds it through the power-down block for 16 pulses at 45 % duty, starting from the clamped state, with WAKE and FIRE from 50 ohm in place of the sequencer. Rows marked "own row" belong to the project's configuration, not to the specification.

The netlists of each run, as read from its run folder:

<!-- generated: netlists, by make datasheet-tables (measure/datasheet.py) from build/signoff/yanpuls/spec/values.csv build/signoff/output_core/spec/values.csv; edit the generator, not this region -->

| Values | Extracted from the layout | Schematic | Kit cells |
|---|---|---|---|
| build/signoff/yanpuls/spec/values.csv | output_core | driver_stage, power_down, trig_buffer | sky130_fd_sc_hd__a21o_1, sky130_fd_sc_hd__a21oi_1, sky130_fd_sc_hd__a31oi_1, sky130_fd_sc_hd__buf_1, sky130_fd_sc_hd__buf_2, sky130_fd_sc_hd__buf_4, sky130_fd_sc_hd__clkbuf_1, sky130_fd_sc_hd__clkbuf_16, sky130_fd_sc_hd__conb_1, sky130_fd_sc_hd__dfrtn_1, sky130_fd_sc_hd__dfrtp_1, sky130_fd_sc_hd__ha_1, sky130_fd_sc_hd__inv_1, sky130_fd_sc_hd__mux2_2, sky130_fd_sc_hd__nand2_1, sky130_fd_sc_hd__nand3_1, sky130_fd_sc_hd__nor2_1, sky130_fd_sc_hd__nor4_1, sky130_fd_sc_hd__nor4_2, sky130_fd_sc_hd__o21ai_0, sky130_fd_sc_hd__xnor2_1, sky130_fd_sc_hd__xor2_1 |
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
| Trigger to peak delay, earliest corner (ns) | 14.57 at ff_cold | |
| Trigger to peak delay, latest corner (ns) | 15.76 at ss_cold | |
| Trigger to peak delay, spread over the corners (ns) | 1.20, missed | at most 1 (stretch) |

<!-- end generated: timing -->

The delay follows the passive corner rather than the devices or the supplies. Over the six crossings it spans 14.74 to 14.76 ns with low passives and 15.50 to 15.52 ns with high passives, a spread of 0.78 ns (`make crossings`, commit 6505a4b), and at the sign-off corners the high passives of ss_cold and ss_hot give the latest delay. A longer mismatch record at ss_cold, 30 samples of the burst (`make mismatch-ss-cold` on commit de5665e, output core extracted), gives a wake of 6 cycles in every sample and a delay of 15.761 ns mean with a standard deviation of 0.005 ns (least 15.749 ns, most 15.770 ns). Matching therefore moves the delay by about 20 ps, small against its spread over the corners. The record is doc/mismatch.md.

## Power-down and power-up

Standby is the current from all supplies, averaged over the last microsecond of 2 us with EN and TRIG low after a two-pulse burst. Power-up is the largest current with EN low in three windows: VDD1 and VDD2 up with VDDL at 0, VDD1 and VDDL up with VDD2 at 0, and all supplies up. Both are in the electrical characteristics, against the specification's 1 uA at every corner.

Both figures include the sequencer's own cells. In these two testbenches the sequencer is the flow's routed netlist, written as SPICE of the kit cells, so its leakage on VDDL enters both figures. The highest standby current, 0.011 uA at ff_hot, is about 1 % of the specification's 1 uA.

## Stuck trigger

`make trig-stuck` runs a burst of 32 in which TRIG stops high after rising edge 17, and one in which it stops low after pulse 16. EN falls 16 periods later. Currents are averaged over the last three periods before EN falls, and the clamped drain is the highest D2 between one and three periods after it. The figures come from `make trig-stuck` on commit de5665e, with the output core extracted and the other blocks as schematics.

| Figure | ss_cold | ff_hot | ff_cold |
|---|---|---|---|
| Stuck high, highest gate D1 (V) | 2.25 | 2.18 | 2.17 |
| Stuck high, highest drain D2 (V) | 5.98 | 8.44 | 8.49 |
| Stuck high, VDD1 current (mA) | 9.49 | 22.7 | 24.5 |
| Stuck high, drain after EN falls (V) | 0.12 | 0.11 | 0.09 |
| Stuck low, highest gate D1 (V) | 2.99 | 3.55 | 3.55 |
| Stuck low, highest drain D2 (V) | 5.90 | 7.26 | 7.75 |
| Stuck low, VDD2 current (mA) | 15.1 | 44.0 | 46.8 |
| Stuck low, drain after EN falls (V) | 0.21 | 0.23 | 0.23 |

The drain stays below 10 V in these runs, but a stuck trigger holds its current until EN falls. TRIG stuck high draws up to 24.5 mA from VDD1. With TRIG stuck low, D1 rests at VDD1 and M2 is half on, which draws up to 46.8 mA from VDD2. EN low clamps the macro in both cases.

## Start-up

The element amplitude does not rise monotonically from the enable edge. The motional branch of the element starts with no current and builds it over about 145 ns (2 Lm/Rm), and until then the L-match sees a light load, so the element amplitude overshoots to about 1.5 times steady. The envelope then swings back below steady, to about 0.93 of it, and settles. The wake count relies on that overshoot to pass 90 % of steady early, and no row of the specification bounds the overshoot.

![Element amplitude of each trigger cycle of the first burst at tt](wake_tt.png)

doc/wake_tt.png is drawn by `make wake-tt`, which runs one burst at tt (`signoff sim signoff/yanpuls.toml burst --corner tt --samples 0 --out build/datasheet/burst_tt`) and plots the first burst of its burst.dat with measure.envelope. The run was made on commit 6505a4b with the output core extracted and the other blocks as schematics. Its figures equal those of the sign-off run at tt. Cycle 1 is the trigger cycle in which EN rises, as in the wake count, and the steady window is shaded.

The table below gives the overshoot and swing-back at every corner, the worse of the two bursts for each figure, from the burst waveforms of the sign-off run.

<!-- generated: startup, by make datasheet-tables (measure/datasheet.py) from build/signoff/yanpuls/spec/burst/CORNER/burst.dat; edit the generator, not this region -->

| Figure | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| Steady amplitude, burst of the largest overshoot (V) | 7.50 | 6.58 | 6.53 | 8.45 | 8.52 |
| Largest amplitude at start-up (V) | 11.05 | 9.81 | 9.67 | 12.34 | 12.48 |
| Largest amplitude over steady | 1.47 | 1.49 | 1.48 | 1.46 | 1.46 |
| Cycle of the largest amplitude | 8 | 9 | 9 | 8 | 8 |
| Least amplitude after it, over steady | 0.934 | 0.932 | 0.935 | 0.936 | 0.934 |
| Cycle of the least amplitude | 19 | 20 | 19 | 19 | 19 |

<!-- end generated: startup -->

The swing-back sets the margin of the wake count, which counts to the last cycle under 90 % of steady. With the series resonator at 2.8 uH and 10.3 pF it fell to 0.897 of steady at the crossing ff_cold_rc_high, and wake read 19 cycles there (`make crossings`, commit 7796654). The resonator was raised to 4.0 uH and 6.73 pF at the same excess reactance, which slows the drive to the L-match and damps the ring between the match and the motional branch. The least swing-back is now 0.923 of steady at that crossing, at a cost of about 4 % of element amplitude and 2 points of efficiency (doc/notes/wake-undershoot.md).

## Burst waveform

![Drain and element voltage of a burst at tt](burst_tt.png)

doc/burst_tt.png shows D2 and the element of the 45 % burst at tt. It is drawn by `make burst-tt` (measure/plot.py) from one burst with the output core extracted, and the committed picture was made on commit 6505a4b. In the first pulses after wake the drain and gate peaks differ from their steady values because both chokes start from zero current. The burst testbench prints the drain and gate peak of each of the first twelve pulses.

## Records of the model

The Verilog-A model, compiled by OpenVAF, replaces M1, M2 and the two clamps with smooth switches whose channel (on-resistance against gate voltage and threshold), drain charge and gate charge with its gate-drain part are fitted to block runs of the cells at the same corner. Cp1, Cp2, R1 and the board network stay as they are. The model bench runs one burst of the chain on the model and on the transistors at every corner of the sign-off run, and the two agree within 0.18 % on the steady element amplitude (the specification allows 8 %) and within 0.28 % on the D1 peak (electrical characteristics). The records below are runs of the model at tt, made by `make model-load`, `make model-spectrum` and `make model-cp2-split` on commit fa3eb7f, with the chain fed through the power-down block. The reference of the model, its parameters at every corner and the full tables are in doc/model.md.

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
