# Yanpuls

Yanpuls is a transmit-pulser hard macro on SKY130 for a two-dimensional CMUT array, one per element. A two-stage Class E chain drives a 33 MHz burst into the element from supplies of at most 2.4 V. The macro powers down between bursts, with both choke feeds cut and the output gate and drain clamped, and wakes within ten trigger cycles of the enable edge.

```
 TRIG ──┬──────────────► trig_buffer ──G1──► driver_stage ──D1──► output_core ──D2──┬─ Ldc2 ─ LX2
        │        FIRE ──►(AND, taper)       M1, Cp1, R1    │      M2, Cp2, clamps   │
 EN ────┤                                   Ldc1 ─ LX1 ────┘          ▲             └─ L0 C0 ─ L-match ─ element
 NB[5:0]┴─► sequencer ──WAKE──► power_down ──PD (VDD2 level)──────────┘
                                 level shifter, headers HP1 (VDD1→LX1), HP2 (VDD2→LX2)
```

## Results

The output core (M2, Cp2 and the two clamps) is drawn and extracted, and every figure below is simulated with that extraction. The trigger buffer, driver stage and power-down block are xschem schematics with junction areas, the runs between the blocks and to the pads are wire-load estimates in the assembly, the sequencer's pin buffers are kit standard cells, and the sequencer itself runs in d_cosim. The figures come from `signoff run signoff/yanpuls.toml` and `signoff run signoff/output_core.toml` on commit a24f0fb (2026-12-22), whose circuits, benches and measurements are those described here, and .ci/run on a clean clone of 6547b0a printed the same values. signoff labels the pulser's rows "met on the schematic" because the blocks around the core are not drawn. The burst bench runs two bursts of 32 pulses from power-down, the first at 45 % and the second at 55 % TRIG duty, and each figure is the worse of the two.

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| Element peak (V) | at least 5.5 | 7.31 | 6.43 | 6.38 | 8.20 | 8.27 |
| Drain peak (V) | at most 10.0 | 7.48 | 6.72 | 6.54 | 8.69 | 8.79 |
| Gate peak (V) | at most 5.5 | 4.65 | 4.14 | 4.24 | 4.94 | 4.91 |
| Efficiency (%) | at least 50 | 70.0 | 70.3 | 69.7 | 69.0 | 69.6 |
| Wake (cycles) | at most 10 | 5 | 5 | 5 | 5 | 5 |
| Standby (uA) | at most 1.0 | 0.0003 | 0.0001 | 0.0010 | 0.0066 | 0.0003 |
| Power-up, worst window (uA) | at most 1.0 | 0.058 | 0.048 | 0.064 | 0.068 | 0.053 |
| Burst power (mW) | at most 35 at tt | 22.7 | | | | |
| Trigger to peak delay (ns) | spread at most 1 (stretch) | 14.99 | 15.68 | 15.68 | 14.49 | 14.47 |
| LX1 least after re-clamp (V) | at least -0.5 (own row) | -0.05 | -0.06 | -0.05 | -0.05 | -0.05 |
| LX2 least after re-clamp (V) | at least -0.5 (own row) | -0.10 | -0.10 | -0.13 | -0.12 | -0.10 |
| LX1 least, EN falling at peak choke current (V) | at least -0.5 (own row) | -0.009 | -0.031 | -0.019 | -0.004 | -0.005 |
| LX2 least, EN falling at peak choke current (V) | at least -0.5 (own row) | -0.28 | -0.26 | -0.30 | -0.32 | -0.27 |
| Core bench drain peak (V) | at most 10.0 | 7.67 | 6.53 | 6.48 | 8.89 | 8.96 |

The core bench row comes from signoff/output_core.toml, which drives the drawn core alone through the driver stage and trigger buffer (schematics) into the board network for 16 pulses at 45 % duty, starting from the clamped state. Its verdict is SIGNOFF PASS: zero DRC errors in Magic's full rules and the kit's KLayout deck, an LVS match, the extraction, the row at every corner, and the planted layout fault caught by LVS. Rows marked "own row" belong to the project's configuration, not to the specification.

Wake under mismatch (8 samples at ss_cold) is 5 cycles in every sample, and 30 samples at ss_cold give the same (doc/mismatch.md). The delay spread of 1.21 ns misses its stretch goal, which gates nothing. The standby and power-up figures leave out the sequencer's own flops, which run in d_cosim and draw no supply current, and that gap stands in signoff/pending.

The element amplitude is half the peak-to-peak voltage of each trigger cycle, so a DC offset on the element does not count. In the first cycles of a burst the element amplitude overshoots to about 1.6 times its steady value (12.1 V at tt, 13.5 V at ff_hot and 13.6 V at ff_cold, read from the burst waveforms of the same run), because the motional branch of the element builds its current over about 145 ns. The envelope then swings back to about 0.9 of steady around cycle 17. At the crossing ff_cold_rc_high that swing-back falls to 0.897 of steady, so wake reads 19 cycles there; the case stands in signoff/pending and is described in doc/notes/wake-undershoot.md.

### Output stage tuning

Cp2 is 9.1 pF of MIM (five 30 um by 30 um units). The M2 drain junction adds about 0.35 pF over the swing (0.42 pF at 0 V, 0.27 pF at 10 V), the pin 0.2 pF, and the drawn core's extraction 0.62 pF from D2 to VSS (0.40 pF of it extracted between the MIM plates beside the MIM devices, the rest in the D2 band), so the junction is under 4 % of the 10.3 pF on the drain. The split favours MIM, so the nonlinear junction, which shifts the tuning and raises the drain peak, is a small part of Cp2, at the price of MIM area. With Ldc2 at 1.78 uH, ω²·Ldc2·Cp2 is 0.745 on the schematic's 9.7 pF against the finite-feed point of 0.7436, and ωCp2·R is 0.46 at the 227 ohm that the match and the inductor losses present to the drain. The extracted capacitance moves both up by about 6 %. The drain peak at ff_cold read 9.17 V with the schematic core, before the LX clamps were added (`signoff sim signoff/yanpuls.toml burst --corner ff_cold --samples 0`), against 8.79 V on the extraction. The tuning attempts are in doc/notes/output-tuning.md.

### Layout

![Layout of the output core](doc/output_core.png)

The output core is 233.5 um by 46.5 um (10,858 um²). M2 is one row of 40 fingers of 20 um inside its p+ guard ring, with an n-well ring on VSS around it that collects what the drain junction injects when D2 rings below ground. The D2 and VSS bands are 6 um of metal 3 under 6 um of metal 4. The gate is strapped at both ends of the fingers and fed from both sides. M3 sits between M2 and Cp2, M4 beside the gate feed, and the five Cp2 units in a row with their top plates rising into the D2 band. layout/output_core.tcl draws it with the kit's device generators (`make layout`, into build/layout), and doc/output_core.png is generated by `make layout-png` (layout/render.py) and committed. The drawing failures met on the way are in doc/notes/core-layout.md.

### Recorded runs

| Run | Command | Result |
|---|---|---|
| Corner crossings (six), extracted core | `make crossings` | every row met except wake at ff_cold_rc_high (19 cycles, listed as open); tables in doc/crossings.md |
| 30 mismatch samples of the burst at ss_cold, extracted core | `make mismatch-ss-cold` | wake 5 cycles in every sample; delay 15.678 ns mean, 0.006 ns standard deviation; doc/mismatch.md |
| Burst with EN just after a TRIG falling edge, tt, extracted core | `make burst-en-falling` | every row figure equal to the signed-off burst within 0.02 %, wake 5 cycles, since both phases of EN fire their first pulse on the same rising edge |
| TRIG stuck high, then low, after pulse 16, ss_cold, ff_hot and ff_cold, extracted core | `make trig-stuck` | drain at most 8.48 V; stuck high draws 24.5 mA from VDD1 and stuck low 46.8 mA from VDD2 at ff_cold |

The crossing, mismatch and stuck-trigger runs used commits 7796654 and b433e97, whose circuits are those of a24f0fb. The figures of the stuck-trigger runs are tabulated in doc/design_review.rst.

## Use

`signoff` is a tool that the project needs; it is installed on the build machine and is not part of this repository. Its last line is the verdict, and only SIGNOFF PASS is signed off. The current verdict of signoff/yanpuls.toml is SIGNOFF OPEN, with every open item in signoff/pending, and that of signoff/output_core.toml is SIGNOFF PASS. .ci/run builds the netlists, the sequencer and the layout, runs `make test`, and runs both configurations.

Draw the output core into build/layout, and check it while drawing (seconds):

    make layout
    signoff extract signoff/output_core.toml output_core

Run one burst at the typical corner, print its figures and redraw doc/burst_tt.png (drain and element of the 45 % burst) from it:

    make burst-tt

The tests of the measurement package and the sequencer's Icarus bench:

    make test

![Drain and element voltage of a burst at tt](doc/burst_tt.png)

doc/burst_tt.png is generated by `make burst-tt` (measure/plot.py) and committed.

## Layout of the repository

| Path | Content |
|---|---|
| xschem/ | leaf cells: trig_buffer, driver_stage, output_core, power_down |
| layout/ | the Magic script that draws output_core, and the renderer of its picture |
| spice/ | the assembly yanpuls and the sequencer's d_cosim wrapper |
| rtl/ | the burst sequencer in SystemVerilog |
| benches/ | ngspice decks and the off-chip network |
| measure/ | the measurements, a Python package |
| tests/ | tests of the measurements and of the sequencer |
| signoff/ | sign-off configurations (the pulser, the drawn core, the crossings), the locked limits and the pending list |
| doc/ | design review, design notes, crossing and mismatch records |
| mk/ | make rules of the sequencer, the layout and the crossings |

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

TRIG must run from the EN edge until one cycle after the N-th pulse, and EN must be low while VDDL ramps. Power-down is EN low with TRIG held low.
