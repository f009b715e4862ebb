# Trigger stops and long trigger phases

The watchdog compares every phase of TRIGD, high and low, with the previous trigger period and trips when a phase passes 0.62 to 0.75 of that period. PD must then be high within 2.5 ns. TIMEOUT stays latched until EN falls, so no pulse passes after a trip until EN falls and rises again, and the next burst is a full one. Three benches drive the whole macro through these events: trig_stuck_high and trig_stuck_low on transistors, and the sequencer bench with the chain model around the sequencer.

## Stuck-trigger benches

Both decks run TRIG at 33 MHz and 50 % duty from 50 ohm. EN rises 1 ns after rising edge 2, so pulses 1 to 16 pass on rising edges 4 to 19 of a burst of 32.

| Deck | Burst | TRIG | EN | Rows |
|---|---|---|---|---|
| trig_stuck_high | first | stays high from rising edge 20, falls 3.5 periods after EN | falls 0.5 period after rising edge 20 | stuck_high_en_gate, _drain, _lx1, _lx2 |
| trig_stuck_high | second | stays high from rising edge 20 | stays high | stuck_high_gate, _drain, _lx1, _lx2, _reclamp, _supply |
| trig_stuck_low | only | stays low from falling edge 19 | stays high | stuck_low_gate, _drain, _lx1, _lx2, _reclamp, _supply, and stuck_low_reclamp_mismatch |

In the first burst EN falls where the ordinary falling edge would have come. This is short of the earliest trip at 0.62 period (18.8 ns), so the burst reads the clamp order of EN low with TRIG still high. measure.stuck fails a burst in which EN falls 0.62 period or more after the last TRIG edge while PD is still low, because the watchdog may then have made the clamp. D1, D2, LX1 and LX2 are read over the whole burst, through the clamp, up to the next EN edge. The supply current is the sum of the mean of each supply over 0.25 us, starting 1 us after PD rises.

The re-clamp delay is read from the last TRIG edge of either kind to PD at half of VDD2. Its least value of 17 ns guards the longest ordinary phase, which is 16.7 ns for a high phase at 55 % duty and one point more with the trim's duty shift. Its largest value of 25.2 ns is the latest trip at 0.75 period plus the 2.5 ns allowed from the trip to PD high.

## Sequencer bench cases

The sequencer bench keeps its stuck cases and its timeout_again case, and adds two faults inside a running burst of 8. Each is followed by three periods of TRIG with EN high, EN low for three periods and a second burst of 8.

| Case | TRIG | Checked |
|---|---|---|
| stuck_high, timeout_n63 | stops high in pulse 6 (pulse 2 for N = 63) for 5 periods | 6 (2) pulses, timeout re-clamp, no pulse after the stop |
| stuck_low | stops low after pulse 6 for 5 periods | the same |
| timeout_again | stops low after pulse 1, runs 3 periods, EN falls and rises | 1 pulse, timeout re-clamp, then a full burst of 3 |
| long_high | pulse 3 is high for 1.5 periods, then TRIG runs on | 3 pulses, timeout re-clamp, no pulse until EN falls and rises, then a full burst of 8 |
| missing_rise | the rising edge after pulse 3 is missing (low for 1.5 periods), then TRIG runs on | the same |

The timeout re-clamp must come 17 to 25.2 ns after the last TRIG edge, as in the stuck-trigger rows. A trigger that stops low is timed from its falling edge, where the watchdog starts to measure the low phase. The pulse that TRIG holds high ends at the re-clamp and is exempt from the width check.

## Results

The stuck-trigger figures come from `signoff sim signoff/yanpuls.toml trig_stuck_high --corner CORNER --samples 0 -j 1` and the same for trig_stuck_low, on the tree of commit 6607ea7 with the bench time-outs of the commit that adds this note. The output core is extracted and the other cells are schematics.

| Figure | stuck high, tt | stuck high, ff_cold | stuck low, tt | stuck low, ff_cold |
|---|---|---|---|---|
| EN first: D1 peak (V) | 4.391 | 4.602 | n/a | n/a |
| EN first: D2 peak (V) | 7.179 | 8.445 | n/a | n/a |
| EN first: LX1 least (V) | -0.190 | -0.240 | n/a | n/a |
| EN first: LX2 least (V) | -0.045 | -0.067 | n/a | n/a |
| watchdog: D1 peak (V) | 4.392 | 4.603 | 4.391 | 4.602 |
| watchdog: D2 peak (V) | 7.263 | 8.534 | 7.179 | 8.445 |
| watchdog: LX1 least (V) | -0.191 | -0.239 | -0.191 | -0.239 |
| watchdog: LX2 least (V) | -0.044 | -0.067 | -0.103 | -0.108 |
| last TRIG edge to PD high (ns) | 23.35 | 23.29 | 23.32 | 23.19 |
| supply current 1 us after the re-clamp (uA) | 0.00198 | 0.00205 | 0.00195 | 0.00192 |
| wall time of the run (s) | 1673 | 1314 | 833 | 764 |

The D1 and D2 peaks over the whole burst are those of the first pulses after wake. The trig_stuck_high waveforms were also read after each clamp:

| Figure | tt | ff_cold |
|---|---|---|
| EN first: stop to EN falling (ns) | 15.15 | 15.15 |
| EN first: EN falling to PD high (ns) | 2.80 | 2.23 |
| EN first: D1 peak after EN falls (V) | 0.48 | 0.10 |
| EN first: D2 peak after EN falls (V) | 0.98 | 0.87 |
| watchdog: D1 peak after the stop (V) | 2.30 | 2.22 |
| watchdog: D2 peak after the stop (V) | 7.02 | 8.26 |

Mismatch samples (row stuck_low_reclamp_mismatch) were not run.

## Run time

Every run here shared the machine with other simulations (a load of 8 to 18 on 8 cores), so its time is a guide only. At tt, trig_stuck_high ran past the former time-out of 15 minutes, and both stuck benches now have 40 minutes. The trig_stuck_low run at tt used 13.5 minutes of CPU for 2.09 us, about 6.5 minutes a microsecond.

The sequencer bench (`signoff sim signoff/yanpuls.toml sequencer --corner tt --samples 0 -j 1`, tree of commit 6607ea7) did not finish. The chain run of 9.18 us was stopped by the time-out after 25 minutes, and again after 60 minutes, each time with ngspice at nearly a whole core. Its figures are therefore missing, and the new cases have been checked only on the synthetic waveforms of the bench's tests. Before the watchdog compared phases, the same bench ran 7.6 us in 688 s of CPU. The two new cases add 1.58 us, so most of the increase comes from each time step, and the time-out of 60 minutes is not known to be enough.

## EN falling just after a TRIG falling edge

`signoff sim signoff/yanpuls.toml burst_en_falling --corner tt --samples 0 -j 1` and the same at ss_cold (tree of commit 6607ea7) both stopped at the bench's time-out of 15 minutes (906 s and 904 s of wall time), so no wake cycles or other figures were obtained. The deck runs 3.43 us, and at the rate of the trig_stuck_low run it needs about 22 minutes of CPU, so the burst bench of the locked rows, which shares the deck and the time-out, is at the same risk.

## TRIG running in power-down

`signoff sim signoff/yanpuls.toml standby_trig --corner ss_hot --samples 0 -j 1` and the same at ff_hot (tree of commit 6607ea7) both stopped at the bench's time-out of 10 minutes (610 s and 606 s of wall time) and gave no standby_trig_ua.

## Stop before a period is held

A trigger that stops after its first passed pulse leaves no period on the watchdog's capacitors, so only the backstop timer can end the burst, 64 to 131 ns after the last TRIG edge over the corners. benches/trig_backstop.sp is the stuck-low deck with five trigger cycles in place of twenty (the two share benches/trig_stop_low.inc): pulse 1 passes on rising edge 4 and TRIG stays low. It runs as the record trig_backstop (`make trig-backstop`, signoff/records.toml), outside CI, and met its rows at every corner on the circuits of commit 18164d6: D1 at most 4.63 V (ff_hot), D2 at most 7.22 V (ff_hot), LX1 and LX2 at least -0.24 V, and the supply 1 us after the re-clamp at most 0.011 uA (the datasheet, Response to malformed trigger patterns). The long wait for the backstop took no node past its rating at any corner.

## Design failures

### EN-first burst after the watchdog's trip

The first burst of trig_stuck_high let EN fall 1.5 periods after TRIG stopped, which was ahead of a watchdog that waited 2 to 5 periods. The watchdog now trips at 0.62 to 0.75 period, so the trip comes first in that burst and it would read a second watchdog re-clamp in place of the clamp order of EN low (measure.stuck then fails on two bursts of the kind stuck_high). EN now falls 0.5 period after the stop, and measure.stuck fails any burst in which EN falls 0.62 period or more after the last TRIG edge with PD still low.

### Timeout re-clamp read from the wrong edge

The sequencer bench read a timeout re-clamp from the last rising edge of TRIG, where the former RC timer started, also for a trigger that stops low. The phase watchdog measures a low phase from its falling edge, so a stop low read from the rising edge would come half a period late against the 25.2 ns bound. The bench now reads a stop low from its falling edge, and a test fails a re-clamp read from the rising edge.

### A high phase of 0.6 period passes and overshoots the drain

In the trigger-fault record at ff_cold on the circuits of commit 18164d6, one high phase of 0.6 period passed whole and D2 reached 11.08 V three periods later, and 10.37 V two periods after that, as the output network recovered; ff_hot read 10.96 V and tt 9.39 V. The phase is longer than any ordinary phase (0.56 period with the trim's duty shift) and shorter than the watchdog's trip (0.62 to 0.75 period, 0.664 at ff_cold), so neither the watchdog nor the trigger buffer acts on it. The row trig_faults_drain stands in signoff/pending.

**Cause, as measured.** The first reading was that M1 conducting for 0.6 period overdrives the chain. The runs below show that the overshoot follows the step in the trigger's period instead. In the bench a long phase is followed by an ordinary half period, so every later edge of the train comes later by the excess of the phase; a long low phase moves the train in the same way with G1 unchanged. All runs are `signoff sim signoff/records.toml trig_faults --corner ff_cold --at pattern=N --samples 0 -j 1` on scratch clones of commit 360bf72 (circuits of commit 18164d6), whose measure/faults.py held the phases of patterns 20 to 24 under other numbers with the same plan code, and the phases of 0.57 and 0.58 period, which the bench does not hold; pattern 1 is the figure of the record:

| Odd phase in a burst at 50 % duty, ff_cold | Period step | D2 peak (V) |
|---|---|---|
| high phase of 0.45 period (pattern 24) | 5 % short | 9.47 |
| high phase of 0.55 period (pattern 20) | 5 % long | 9.88 |
| low phase of 0.55 period (pattern 22) | 5 % long | 9.94 |
| high phase of 0.56 period (pattern 21) | 6 % long | 10.15 |
| high phase of 0.57 period | 7 % long | 10.41 |
| high phase of 0.58 period | 8 % long | 10.65 |
| high phase of 0.6 period (pattern 1) | 10 % long | 11.08 |
| low phase of 0.6 period (pattern 23) | 10 % long | 11.22 |

None of these tripped or dropped an edge, and D1 stayed at or below 4.0 V. Before the odd phase D2 reads 8.45 V, and it dips for two periods and overshoots on the third, so D2 rises by about 0.27 V for each point of period step, whichever phase carries it. The likely mechanism, not simulated apart: the element's motional branch (Lm 145 uH, Rm 2 kohm) has a Q of about 15 at 33 MHz, so its current keeps the old phase for several periods while the drive moves to the new one, and the Class E drain switches into a load out of phase until they meet again.

**Attempt 1: end the passed G1 pulse at about half the period.** The watchdog gained a fourth ramp (r8, 229 um of res_high_po_0p69 into 0.4 pF, 0.426 of the period legs, fed while PASS is high), a comparator and second stage like the high-phase ones, and a NAND of its output with WATCH giving CUTB; the trigger buffer gained an nFET in series with its TRIG pull-down and a pFET pull-up, both on CUTB, so a passed pulse ends at the cut and stays off until TRIGD falls. The watchdog bench read the cut at 0.494 period at ff_cold, 0.496 at tt and 0.516 at ss_cold, with the trip and arming fractions within 0.004 of the table in the note Trigger watchdog (no run without the cut was made beside them). In the whole macro at ff_cold G1 then lasted 0.49 period in every pulse, the odd one included, and D2 read 11.25 V with the high phase of 0.6 period and 10.02 V with the phase of 0.55 period, no better than without the cut. The change was not kept. The runs were made on a scratch clone of commit 360bf72 with the change, at ff_cold (trig_faults) and at tt, ff_cold and ss_cold (watchdog).

**What is left.** Any period step of about 6 % or more takes D2 past 10 V at ff_cold, a long high phase and a long low phase alike, and no phase up to 0.62 period trips the watchdog. A trip on so small a step would have to compare each phase with the last within about 4 %, against a spread of the present comparison of about 3 % of the period under mismatch alone. The remaining levers lie in the output stage: a lower steady drain swing at the fast corners, where D2 has 1.4 V of headroom in the steady burst (8.57 V, burst at ff_cold) and needs 2.8 V for a step of 10 %, or a clamp on D2 between the steady peak of 8.6 V and 10 V. The datasheet's input rules now give the period step as a limit of the TRIG input.
