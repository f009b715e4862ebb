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

All figures come from the schematic (xschem leaf cells with junction areas and wire-load estimates, kit standard cells around the sequencer, the sequencer itself in d_cosim). They were made by one `signoff run signoff/yanpuls.toml` on this tree. The burst runs two bursts of 32 pulses from power-down, the first at 45 % and the second at 55 % TRIG duty, and each figure is the worse of the two.

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| Element peak (V) | at least 5.5 | 7.19 | 6.43 | 6.41 | 7.65 |
| Drain peak (V) | at most 10.0 | 8.77 | 7.46 | 7.33 | **10.11** |
| Gate peak (V) | at most 5.5 | 5.25 | 4.67 | 4.76 | **5.62** |
| Efficiency (%) | at least 50 | 66.1 | 67.5 | 67.1 | 64.0 |
| Wake (cycles) | at most 10 | 5 | 5 | 5 | 4 |
| Standby (uA) | at most 1.0 | 0.0003 | 0.0001 | 0.0008 | 0.0052 |
| Power-up, worst window (uA) | at most 1.0 | 0.026 | 0.025 | 0.027 | 0.026 |
| Burst power (mW) | at most 35 at tt | 23.4 | | | |
| Trigger to peak delay (ns) | spread at most 1 (stretch) | 14.42 | 15.10 | 15.10 | 13.99 |

Wake under mismatch (8 samples at ss_cold) is 5 cycles in every sample. The drain and gate peaks at ff_hot miss their limits and stand in signoff/pending. The standby and power-up figures leave out the sequencer's own flops, which run in d_cosim and draw no supply current; that gap is listed too.

The output stage uses 7.27 pF of MIM for Cp2 (four 30 um by 30 um units). The M2 drain junction adds about 0.35 pF over the swing (0.42 pF at 0 V, 0.27 pF at 10 V), the pin 0.2 pF and the wiring about 0.1 pF, so the junction is under 5 % of Cp2. With Ldc2 at 2.04 uH this puts ω²·Ldc2·Cp2 at about 0.70 against the finite-feed point of 0.7436. At tt the drain sits at 0.23 V when M2 turns on at 45 % duty and at 2.3 V at 55 % duty. Closing the tuning, with the drain peak at ff_hot, is the next step.

## Use

`signoff` is a tool that the project needs; it is installed on the build machine and is not part of this repository. Its last line is the verdict, and only SIGNOFF PASS is signed off. The current verdict is SIGNOFF OPEN, with every open item in signoff/pending.

Run one burst at the typical corner and print its figures:

    make burst-tt

The tests of the measurement package and the sequencer's Icarus bench:

    make test

No waveform plot is committed yet.

## Layout of the repository

| Path | Content |
|---|---|
| xschem/ | leaf cells: trig_buffer, driver_stage, output_core, power_down |
| spice/ | the assembly yanpuls and the sequencer's d_cosim wrapper |
| rtl/ | the burst sequencer in SystemVerilog |
| benches/ | ngspice decks and the off-chip network |
| measure/ | the measurements, a Python package |
| tests/ | tests of the measurements and of the sequencer |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review and design notes |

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
