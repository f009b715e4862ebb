# Design failure: the output gate flying at a re-clamp after a stuck trigger

With TRIG stopped high, M1 stays on and Ldc1 charges towards VDD1 over its series resistance, to 24.5 mA at ff_cold. When EN then fell, FIRE took G1 low at once, while PD still had the level shifter and the buffers of the power-down block to pass (2.2 ns at ff_cold, 3.6 ns at ss_cold from EN at the pin). M1 opened before the D1 clamp M4 closed, and the choke current flew D1, the output switch's gate, to 8.03 V at ff_cold and 5.10 V at ss_cold, about 2.5 ns after EN (the trig_stuck bench before it was split into trig_stuck_high and trig_stuck_low, at ff_cold, D1 read from its waveform after EN falls). measure.stuck read D1 only until EN fell, so no figure showed it. A watchdog trip clears FIRE in the same way and cuts 16.7 to 20 mA.

## Why M4 first is not enough

M4 is 30 um in the drawn core. With its gate at VDD2 it saturates at 4.1 mA (ss_cold), 3.7 mA (ss_hot), 5.2 mA (tt) and 6.9 mA (ff_cold) with 4 V on D1, far below the stuck current. A trial trigger buffer that held G1 until a VDDL copy of PD read high, and then let it fall, opened M1 with M4 fully on and still took D1 to 7.64 V at ff_cold. D1 then sits near 7.5 V, where M4 and M1 conduct by impact ionisation, until Ldc1 has lost the current that M4 cannot take. M1 must therefore stay on until the choke current has decayed, and the choke can only lose its current once HP1 is off and the LX1 clamp carries it.

## Fix

G1 is now TRIG and (FIRE or (G1 and (LONG or not PDL))):

| Event | G1 |
|---|---|
| FIRE high | follows TRIG, as before |
| end of a burst (FIRE falls on the TRIG falling edge) | already low, as before |
| EN low or a watchdog trip during an ordinary trigger pulse | held until PDL reads high, then falls (M4 is then on) |
| the same during a pulse that has lasted longer than LONG's delay | held until TRIG falls |
| FIRE low | no new pulse |

PDL is read inside the trigger buffer from PD itself, by an inverter of thick-oxide devices on VDDL (M17, M18), because PD swings to VDD2. The weak pull-down puts its trip at 1.85 to 2.07 V of PD over the corners, 0.25 to 0.55 ns after PD crosses half of VDD2, when M4 is well on. With PD at VDD2 the pFET has its gate above its source, so the sense draws no static current in power-down, and with VDD2 absent PD stays low and reads as not clamped, which holds nothing that is not already high.

LONG comes from a timer that charges 0.3 pF of MIM through 120 kohm of res_high_po while TRIG is high and resets it while TRIG is low. LONG rises 17.4 ns (ff_cold) to 31.9 ns (ss_hot) into a high TRIG, just beyond the 16.7 ns of a 55 % trigger pulse, where the timer reaches at most 0.87 V against a threshold near half of VDDL, and before the earliest trip of the watchdog that watches every phase (0.62 period, 18.8 ns at 33 MHz) only at the fast corners. After a trip the pulse is therefore held until TRIG falls at ff_cold, which can come before PD is high, and until PDL reads high at ss_hot. A high phase that ends just after the trip has charged Ldc1 for only about 21 ns, and D1 then stayed at 2.30 V at ff_cold (trig_faults, the phase ending 0.5 ns after the trip, commit a64a971). A pulse cut early, as the sequencer bench cuts one a quarter period in, still ends at PDL. LONG need not stay low through a whole ordinary pulse, because a pulse held to its TRIG falling edge costs nothing but a few ns of M1 on behind a closed clamp. In the stuck-high case M1 is therefore held after the re-clamp, HP1 opens and the LX1 clamp closes, and Ldc1 decays through the LX1 clamp and M1 with a time constant of about 80 ns. When TRIG finally falls, M1 opens on a small current with M4 on. An ordinary pulse cut by EN still ends 3.4 to 4.0 ns after FIRE falls (block bench below), inside the sequencer bench's bound of 5 ns after EN.

The trigger gate is a complex gate ahead of the existing taper, with INV1 fed back as the hold term. A G1 pulse that FIRE passes keeps the width of its TRIG pulse (16.7 ns at 55 % duty at every corner). The timer adds an inverter of 1.5 um of gate width on TRIG.

The block was checked on a bench of the trigger buffer alone (driver stage as load, TRIG from 50 ohm): six pulses at 55 % with FIRE high, one pulse cut by FIRE a quarter period in with PD 2.5 ns later, a 200 ns high TRIG with FIRE falling 150 ns in, and TRIG running with FIRE low.

| Corner | LONG delay | Timer peak, 55 % pulse | Cut pulse ends after FIRE | G1 with FIRE low |
|---|---|---|---|---|
| tt | 23.4 ns | 0.64 V | 3.60 ns | under 6 uV |
| ss_cold | 31.0 ns | 0.49 V | 4.05 ns | under 6 uV |
| ss_hot | 31.9 ns | 0.47 V | 4.03 ns | under 6 uV |
| ff_hot | 18.7 ns | 0.85 V | 3.40 ns | under 6 uV |
| ff_cold | 17.4 ns | 0.87 V | 3.36 ns | under 6 uV |

## Results

The figures come from the trig_stuck bench as it stood before the split (`signoff sim signoff/yanpuls.toml trig_stuck --corner C --samples 0`): TRIG stops high after pulse 16, EN falls 16 periods later and TRIG 3 periods after that, then a second burst stops low and EN falls 16 periods later. The drawn output core is extracted, the other cells are schematics, and the watchdog is not yet in the assembly, so EN makes both re-clamps. For these runs measure.stuck read D1, D2, LX1 and LX2 from the moment TRIG stops, through the EN fall and the TRIG release, to the end of that burst's window. The split benches read them over the whole burst and through both clamps (the electrical characteristics of the datasheet). The stuck currents are averaged over the last three periods before EN falls.

| Corner | stuck high: VDD1 | D1 | D2 | D1 after EN | stuck low: VDD2 | D1 | D2 |
|---|---|---|---|---|---|---|---|
| tt | 19.3 mA | 2.25 V | 7.02 V | 1.24 V | 29.8 mA | 3.29 V | 6.94 V |
| ss_cold | 9.5 mA | 2.25 V | 5.99 V | 0.39 V | 15.1 mA | 2.98 V | 5.89 V |
| ss_hot | 13.4 mA | 2.27 V | 5.94 V | 0.67 V | 16.9 mA | 3.00 V | 5.85 V |
| ff_hot | 22.6 mA | 2.19 V | 8.44 V | 1.43 V | 44.0 mA | 3.55 V | 7.24 V |
| ff_cold | 24.5 mA | 2.17 V | 8.49 V | 1.80 V | 46.8 mA | 3.55 V | 7.74 V |

D1 after EN is the largest D1 from EN falling to the end of the window, where the trigger buffer's old order gave 8.03 V at ff_cold and 5.10 V at ss_cold. It now peaks about 95 ns after EN, when TRIG falls and M1 opens on the 9 mA (ff_cold) that Ldc1 still carries, with M4 on. The D2 peak of the stuck-high case is the ring after the stop, before the re-clamp, as before the fix. The LX figures of the same runs are in doc/notes/lx-clamps.md.

The en_drop bench (EN falling 2 ns before a rising edge, TRIG low) prints d1_after_en_peak_v, the largest D1 from EN falling to the end of the run:

| Corner | D1 after EN | LX1 least | LX2 least | Ldc2 at PD rise |
|---|---|---|---|---|
| tt | 2.35 V | -0.001 V | -0.148 V | 19.2 mA |
| ss_cold | 2.31 V | -0.001 V | -0.137 V | 17.2 mA |
| ss_hot | 2.33 V | -0.001 V | -0.164 V | 17.0 mA |
| ff_hot | 2.31 V | -0.001 V | -0.168 V | 21.7 mA |
| ff_cold | 2.30 V | -0.001 V | -0.139 V | 21.8 mA |

The rows that the fix must not move were run on the same netlists: the burst at tt and ff_cold (every locked row and the LX rows met, element 7.06 V and 8.02 V, drain 7.27 V and 8.56 V, gate 4.64 V and 4.91 V, delay 15.11 ns and 14.60 ns against 15.08 ns and 14.57 ns before), standby at ff_hot (0.012 uA), powerup at ff_hot (0.088 uA in its largest window, the one with VDD2 at 0, against 0.074 uA before), the core bench at ff_cold (drain 8.56 V) and the model bench at tt (0.14 % on the element amplitude, 0.24 % on the D1 peak). The sequencer bench at tt reports no failure, without the watchdog and again with it; its pulse cut by EN a quarter period in ends 3.82 ns after EN, against its bound of 5 ns. The burst was not rerun at ss_cold, ss_hot and ff_hot.

With the watchdog in the assembly, the same bench at ff_cold and ss_hot is re-clamped by the timeout 79 ns and 143 ns after TRIG stops high, with M1 held on, and D1 stays below 0.21 V and 0.52 V for the 150 ns after the trip. Over both windows D1 reaches at most 3.55 V, D2 8.49 V, and LX1 and LX2 stay above -0.25 V and -0.20 V. Its supply-current figures then read the clamped macro, since the last three periods before EN falls come after the trip.

## Not covered

A trigger that falls soon after a re-clamp that ended a long high pulse opens M1 on the current that Ldc1 still carries, and a trigger that resumes while EN is high after being stuck high opens M1 at the full stuck current with M4 off. Both fly D1 as in the original fault. No bench drives either sequence, and the architecture's input rules exclude the second. The timer and the PD sense were not run under mismatch or at the corner crossings.
