# Yanpuls

Yanpuls is a transmit-pulser hard macro on SKY130 for a two-dimensional CMUT array, one per element. A two-stage Class E chain drives a 33 MHz burst into the element from supplies of at most 2.4 V. The macro powers down between bursts, with both choke feeds cut and the output gate and drain clamped, and wakes within ten trigger cycles of the enable edge. A watchdog clamps it when the trigger stops while EN is high.

```
 TRIG ─► trig_delay ─TRIGD─┬─────────► trig_buffer ──G1──► driver_stage ──D1──► output_core ──D2──┬─ Ldc2 ─ LX2
         (EN, TIMEOUT gate) │  FIRE, ARM, PD ─►(gate, hold, taper)  M1, Cp1, R1  │    M2, Cp2, clamps  │
 EN ────────────────────────┤                                Ldc1 ─ LX1 ───────┘          ▲          └─ L0 C0 ─ L-match ─ element
 NB[5:0] ─► sequencer ◄─────┤ ──WAKE──► power_down ──PD (VDD2 level)───────────────────────┘
              ▲      └─WAKE─► watchdog ◄─ TRIGD, EN     level shifter, headers HP1 (VDD1→LX1), HP2 (VDD2→LX2)
              └──TIMEOUT─────┘   └─ARM─► trig_buffer
```

## Results

The output core (M2, Cp2 and the two clamps) is drawn and extracted, and every figure below is simulated with that extraction. The trigger buffer, TRIG gate, driver stage, power-down block and watchdog are xschem schematics with junction areas, and the runs between the blocks and to the pads are wire-load estimates in the assembly. In the burst benches the sequencer runs in d_cosim behind kit-cell pin buffers. In the standby and powerup benches it is the routed netlist of its stock flow as kit-cell transistors on VDDL, so those two figures hold its leakage. The figures come from `signoff run signoff/yanpuls.toml` and `signoff run signoff/output_core.toml` in .ci/run on a clean clone of commit bd26091 (2026-12-25), where both ended SIGNOFF PASS. The commits after it change documents only. signoff labels the pulser's rows "met on the schematic" because the blocks around the core are not drawn. The burst bench runs two bursts of 32 pulses from power-down, the first at 45 % and the second at 55 % TRIG duty, and each figure is the worse of the two.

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

The core bench row comes from signoff/output_core.toml, which drives the drawn core through the trigger buffer and driver stage and feeds it through the power-down block (all three schematics) into the board network, for 16 pulses at 45 % duty from the clamped state. WAKE and FIRE come from 50 ohm in place of the sequencer. Its verdict is SIGNOFF PASS: zero DRC errors in Magic's full rules and the kit's KLayout deck, an LVS match, the extraction, the row at every corner, and the planted layout fault caught by LVS. Rows marked "own row" belong to the project's configuration, not to the specification.

Wake under mismatch (8 samples at ss_cold) is 6 cycles in every sample, and 30 samples at ss_cold give the same (doc/mismatch.md). The delay spread misses its stretch goal, which gates nothing: 1.30 ns, from 14.82 ns at ff_cold to 16.13 ns at ss_cold. The model rows compare the smooth-switch Verilog-A model with the transistors on the steady element amplitude and on the D1 peak, at every corner, from block runs of the same corner (doc/model.md). The sequencer rows come from its self-checking bench around the model in ngspice, its reset test in Icarus and the stock OpenROAD flow on sky130hd (doc/notes/sequencer-flow.md). The run also plants three faults, each a patch in tests/faults applied to a copy, and each is caught: the VDD2 header's gate on the complement of PD fails powerup, R1 placed from the 0.35 um resistor fails driver_gate (16 pulses at 55 % duty from the clamped state, the driver stage into the core and the board network), and a burst that closes one trigger period late fails the sequencer's Icarus bench (make sequencer-check). The faults are aimed at short benches, because a fault reruns its bench at every corner.

TRIG enters through a gate (xschem/trig_delay.sch) that passes it only while EN is high and TIMEOUT low, through a latch that is transparent while TRIG is low, so a pulse that has begun ends on its own falling edge and a trigger shared with other elements toggles nothing in power-down. The watchdog compares every TRIG phase, high and low, with the previous period held on matched capacitors, and latches TIMEOUT when a phase passes 0.62 to 0.75 of it, which clears the sequencer like EN low until EN falls. The same capacitors arm the trigger buffer: a rising edge passes only once about 0.37 to 0.42 of the period has passed since the last passed pulse fell, so an extra or early edge is dropped and the burst goes on. An RC timer stays as the backstop for a trigger that stops before a period is held (doc/notes/watchdog.md). Every re-clamp turns the D1 clamp on before M1 can open on more than its running current: the trigger buffer holds a pulse that is high when FIRE falls until it reads PD high, and a pulse longer than an ordinary trigger pulse until TRIG falls, so that Ldc1 loses its current through M1 and the LX1 clamp instead of flying D1 (doc/notes/clamp-order.md). The LX clamps are sized and timed for the stuck currents, up to 24.5 mA in Ldc1 and 46.8 mA in Ldc2 (doc/notes/lx-clamps.md). The benches trig_stuck_high and trig_stuck_low stop TRIG high or low after pulse 16 and read D1, D2, LX1 and LX2 over the whole burst through both clamps, the time from the last TRIG edge to PD high, and the supply current 1 us after the re-clamp with EN still high. The rows named "TRIG stuck" above are theirs, and the datasheet describes them.

The element amplitude is half the peak-to-peak voltage of each trigger cycle, so a DC offset on the element does not count. In the first cycles of a burst the element amplitude overshoots to about 1.5 times its steady value (11.1 V at tt and 12.5 V at ff_cold, read from the burst waveforms of the sign-off run on commit fa3eb7f, and tabulated for the present run in the datasheet's start-up section), because the motional branch of the element builds its current over about 145 ns. The envelope then swings back to about 0.93 of steady around cycle 19 and settles. With the series resonator at 2.8 uH that swing-back fell to 0.897 of steady at the crossing ff_cold_rc_high, where wake read 19 cycles. The resonator is now 4.0 uH with 6.73 pF at the same excess reactance, which damps the swing-back at a cost of about 4 % of element amplitude and 2 points of efficiency (doc/notes/wake-undershoot.md).

### Output stage tuning

Cp2 is 9.1 pF of MIM (five 30 um by 30 um units). The M2 drain junction adds about 0.35 pF over the swing (0.42 pF at 0 V, 0.27 pF at 10 V), the pin 0.2 pF, and the drawn core's extraction 0.62 pF from D2 to VSS (0.40 pF of it extracted between the MIM plates beside the MIM devices, the rest in the D2 band), so the junction is under 4 % of the 10.3 pF on the drain. The split favours MIM, so the nonlinear junction, which shifts the tuning and raises the drain peak, is a small part of Cp2, at the price of MIM area. The model's record of the split (doc/model.md, `make model-cp2-split`) shows that with the total Cp2 at VDD2 held, even a 60 % junction share raises the steady drain peak by only 0.20 V at tt and barely moves the tuning, so at this Cp2 the split is a weak lever. With Ldc2 at 1.78 uH, ω²·Ldc2·Cp2 is 0.745 on the schematic's 9.7 pF against the finite-feed point of 0.7436, and ωCp2·R was 0.46 at the 227 ohm that the match and the inductor losses presented to the drain with the first series resonator (2.8 uH). The extracted capacitance moves both up by about 6 %. The drain peak at ff_cold read 9.17 V with the schematic core, before the LX clamps were added (`signoff sim signoff/yanpuls.toml burst --corner ff_cold --samples 0`), against 8.79 V on the extraction. The series resonator was later raised to 4.0 uH and 6.73 pF at the same excess reactance, to damp the element's envelope, and its larger loss lowered the drain peak at ff_cold to 8.56 V. The tuning attempts are in doc/notes/output-tuning.md.

### Layout

![Layout of the output core](doc/output_core.png)

The output core is 233.5 um by 46.5 um (10,858 um²). M2 is one row of 40 fingers of 20 um inside its p+ guard ring, with an n-well ring on VSS around it that collects what the drain junction injects when D2 rings below ground. The D2 and VSS bands are 6 um of metal 3 under 6 um of metal 4. The gate is strapped at both ends of the fingers and fed from both sides. M3 sits between M2 and Cp2, M4 beside the gate feed, and the five Cp2 units in a row with their top plates rising into the D2 band. layout/output_core.tcl draws it with the kit's device generators (`make layout`, into build/layout), and doc/output_core.png is generated by `make layout-png` (layout/render.py) and committed. The drawing failures met on the way are in doc/notes/core-layout.md.

### Recorded runs

| Run | Command | Result |
|---|---|---|
| Corner crossings (six), extracted core | `make crossings` | every row met at every crossing, wake 5 cycles, least swing-back of the element envelope 0.923 of steady; tables in doc/crossings.md |
| 30 mismatch samples of the burst at ss_cold, extracted core | `make mismatch-ss-cold` | wake 6 cycles in every sample; delay 15.761 ns mean, 0.005 ns standard deviation; doc/mismatch.md |
| Burst with EN just after a TRIG falling edge, tt, extracted core | `make burst-en-falling` | every row figure equal to the signed-off burst within 0.01 %, wake 5 cycles, since both phases of EN fire their first pulse on the same rising edge |
| Burst with the element's Rm at 1.6, 2.0 and 2.4 kohm, five corners, extracted core | `make element-spread` | every bound row met at 2.0 and 2.4 kohm; at 1.6 kohm wake 21 to 22 cycles at every corner and element peak 5.28 V at ss_hot, both open in signoff/pending after three recorded attempts; doc/element-spread.md |
| Trigger faults, 24 patterns, five corners, extracted core | `make trig-faults` (one pattern: `signoff sim signoff/records.toml trig_faults --corner ff_cold --at pattern=N --samples 0`) | every row met at tt, ss_cold and ss_hot (pattern 1 read there for D2 only); at ff_cold and ff_hot a single period 6 % or more longer than the others passes and takes D2 to 10.05 to 11.22 V (patterns 1, 21, 23), open in signoff/pending with one recorded attempt; the datasheet, Response to malformed trigger patterns |
| Restart after EN low for 2 to 16 trigger periods, EN falling at three points of a burst, ff_cold and tt, extracted core | `make restart-sweep` | D2 over 10 V with EN low for 6 periods or less at ff_cold (10.81 V at 6 periods, EN falling at the peak Ldc2 current) and for 2 periods at tt (10.29 V); 8.66 V at 0.3 us, the least EN-low time of the input rules; the failing record stands in signoff/pending; doc/notes/restart.md |
| TRIG stopping after the first passed pulse, five corners, extracted core | `make trig-backstop` | re-clamped by the backstop 64 to 131 ns after the last edge, every row met (D2 at most 7.22 V); the datasheet, Response to malformed trigger patterns |
| Efficiency against load, model at tt | `make model-load` | at least 56.0 % from Rm of 1 to 4 kohm; the element gets 5.5 V from about 1.4 kohm up; doc/model.md |
| Spectrum of a 32-pulse burst, model at tt | `make model-spectrum` | third harmonic -49.4 dBc (transistors -49.3 dBc), second -30.0 dBc; doc/model.md |
| Split of Cp2 between junction and MIM, model at tt with two transistor runs | `make model-cp2-split` | a 60 % junction share at the same Cp2 raises the steady drain peak by 0.20 V; transistor runs within 0.011 V of the model; doc/model.md |

The crossings ran on commit 6505a4b, and the core bench at the crossings again on fa3eb7f. The burst with EN after a falling edge ran on the working tree of 6505a4b. The mismatch run used commit de5665e, and the model records ran on commit fa3eb7f. The circuits of de5665e are those of fa3eb7f. These four records predate the watchdog, the clamp order and the new LX clamp drive, and they were not rerun on them. The trigger-fault and backstop records ran on the circuits of commit 18164d6. The restart record ran on the circuits and benches of commit ba0728f, through a scratch configuration with the same bench, in the cases that `make restart-sweep` lists; the target has not been run whole. The element spread ran on the working tree of commit 7335424 with the trigger buffer and power-down block of commit f51814b, as doc/element-spread.md states.

## Use

`signoff` is a tool that the project needs; it is installed on the build machine and is not part of this repository. Its last line is the verdict, and only SIGNOFF PASS is signed off. The generated tables above come from .ci/run on a clean clone of commit bd26091, where both signoff/yanpuls.toml and signoff/output_core.toml ended SIGNOFF PASS. CI passed on commit ed11489 in 6546 s, nearly twice the 60 minutes that a CI run may take on 8 cores; its figures were not kept. After the changes that the note Sign-off run time (doc/notes/signoff-time.md) gives, a 0.2 ns largest step in the transistor decks, faults aimed at short benches and the two configurations side by side, .ci/run on a clean clone of commit f03fd6a with an empty HOME ended SIGNOFF PASS for both configurations in 4285 s (71 minutes), on a clean clone of commit 923a688, with the same circuits and benches, in 4734 s (79 minutes), and on clean clones of commits 6e0e04b and bd26091, whose en_drop bench adds a second burst after EN has been low for 0.3 us, in 3886 s (65 minutes) and 3489 s (58 minutes), and on a clean clone of commit 82129bb, which differs from bd26091 in documents only, in 3642 s (61 minutes), so the 60 minutes are met in one of three runs of the same circuits and benches; the slowest bench is the burst, 13 runs and about 40 % of the run. signoff/pending lists what is still open: the two misses of the element spread and its incomplete record over Cm, the CI time over 60 minutes, the restart record with EN low for less than the input rules allow, the trigger-fault rows that run outside CI, with the single periods 6 % or more longer than the others that take D2 past 10 V at the fast corners, the arming under mismatch away from ff_cold, and the cells that the lock lists as drawn but that are still schematics. .ci/run builds the netlists, the sequencer, the layout, the model and the sequencer's flow, runs `make test`, and runs both configurations. The datasheet is doc/datasheet.md, and the model's reference is doc/model.md.

Draw the output core into build/layout, and check it while drawing (seconds):

    make layout
    signoff extract signoff/output_core.toml output_core

Run one burst at the typical corner, print its figures and redraw doc/burst_tt.png (drain and element of the 45 % burst) from it:

    make burst-tt

Compile the Verilog-A model with OpenVAF, and take the sequencer through the stock OpenROAD flow on sky130hd (about 75 s), which also writes its routed netlist as SPICE of the kit cells for the standby and powerup benches:

    make model
    make flow

The model's records at tt (efficiency against load, the spectrum of a 32-pulse burst, the split of Cp2), each printing its figures and redrawing its picture in doc/:

    make model-load model-spectrum model-cp2-split

The burst at the five corners with the element's Rm at 1.6, 2.0 and 2.4 kohm and Cm at 0.153 and 0.169 pF, three simulations at once, with its table in build/element_spread/table.md; it fails while a row is missed:

    make element-spread

Every malformed TRIG pattern at every corner (signoff/records.toml, outside CI, about 9 core-hours), with its runs in build/trig_faults:

    make trig-faults

The EN-low time before a second burst at ff_cold and tt (signoff/records.toml, outside CI, 36 runs of about 10 minutes of one core), with its tables in build/restart; it fails, because the short pauses miss the drain rating:

    make restart-sweep

The tables of the datasheet and of this README, from the last `signoff run` of both configurations, and the wake-up envelope of doc/wake_tt.png:

    make datasheet-tables
    make wake-tt

The tests of the measurement package, the model's fits and the sequencer's Icarus benches:

    make test

![Drain and element voltage of a burst at tt](doc/burst_tt.png)

doc/burst_tt.png is generated by `make burst-tt` (measure/plot.py) and committed.

## Layout of the repository

| Path | Content |
|---|---|
| xschem/ | leaf cells: trig_delay, trig_buffer, driver_stage, output_core, power_down, watchdog |
| layout/ | the Magic script that draws output_core, and the renderer of its picture |
| spice/ | the assembly yanpuls, the sequencer's d_cosim wrapper and the wrapper of its routed netlist |
| rtl/ | the burst sequencer in SystemVerilog |
| flow/ | the sequencer's configuration, constraints and scripts for the stock OpenROAD flow |
| model/ | the smooth-switch Verilog-A model, its model cells, characterisation, bench and records |
| benches/ | ngspice decks, the off-chip network and the sequencer bench's deck |
| measure/ | the measurements, the sequencer and flow benches and the datasheet tables, a Python package |
| tests/ | tests of the measurements, the model and the sequencer, and the planted faults |
| signoff/ | sign-off configurations (the pulser, the drawn core, the crossings, the trigger faults), the locked limits and the pending list |
| doc/ | datasheet, model reference, design review, design notes, crossing and mismatch records |
| mk/ | make rules of the sequencer and its flow, the layout, the model, the datasheet, the crossings, the element spread and the trigger faults |

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| TRIG | in | VDDL | 33 MHz trigger, duty 45 to 55 % |
| EN | in | VDDL | burst enable, low is power-down and sequencer reset |
| NB[5:0] | in | VDDL | burst length, static, 0 never wakes |
| VDDL | supply | 1.62 to 1.98 V | trigger buffer, level shifter input, sequencer |
| VDD1 | supply | 1.2 to 1.4 V | driver stage through HP1 |
| VDD2 | supply | 2.0 to 2.4 V | output stage through HP2 |
| VSS | ground | | |
| LX1, LX2 | out | | header outputs to the chokes |
| D1 | inout | up to 5.5 V | driver drain and output-switch gate |
| D2 | inout | up to 10 V | output-switch drain |

TRIG must run from the EN edge until one cycle after the N-th pulse, and EN must be low while VDDL ramps. Between bursts, and after EN falls in the middle of one, EN must stay low for the least EN-low time of the datasheet's input rules, or D2 passes its rating in the next burst. TRIG may keep running in power-down. A trigger phase longer than 0.62 to 0.75 of the previous period while EN is high is clamped by the watchdog, and nothing fires until EN falls and rises again. An extra rising edge up to 0.35 period after a passed pulse falls is dropped.
