# Restart after a short pause

EN low clamps the chain at once: PD rises, the headers open and the clamps pull D1, D2, LX1 and LX2 to VSS. The energy of the burst is not gone at that point. Current still circulates through Ldc2 and the clamps, and the series resonator, the L-match and the element's motional branch go on ringing. Ldc2 at a Q of 30 (L/R = Q/ω) and the motional branch (2 Lm/Rm) both decay with a time constant of about 145 ns. A burst that starts while the network still rings switches M2 at a phase that the new burst does not set, and its first pulses overshoot the drain. With EN low for 2 trigger periods after a whole burst, D2 read 12.16 V at ff_cold in the first pulse of the second burst, and the network still swung the element by 4.3 V when EN rose again (`signoff sim signoff/records.toml restart --corner ff_cold --samples 0` on commit e56482a, row restart_record_drain missed, every other record row met).

The fix is an input rule, since the macro cannot shorten the ring-down of the off-chip network. EN must stay low for at least 0.3 us (10 trigger periods at 33 MHz) before it rises again, after a burst and after EN falls in the middle of one. The datasheet states the rule in its input rules.

## Sweep of the EN-low time

The record bench restart (benches/restart.sp, signoff/records.toml) runs a burst of 32 from power-down with TRIG at 33 MHz and 45 % duty from 50 ohm throughout, lets EN fall at TRIG rising edge `enfall`, holds it low for `enlow` trigger periods, and runs a second burst of 32. measure.restart reads D1, D2, LX1 and LX2 from the second EN rising edge to the end of the run. EN rises 1 ns after rising edge 2, so pulse k passes on rising edge k + 3. Three EN falls were run:

| enfall | EN falls | Clamp |
|---|---|---|
| 16.934 | 2 ns before rising edge 17, after pulse 13, at the peak Ldc2 current (the en_drop timing) | at EN falling |
| 19.6 | 0.6 period after the edge of pulse 16 | at EN falling |
| 37.6 | 2.6 periods after the edge of pulse 32 | 2.15 periods before EN falls, when the sequencer ends the burst |

D2 peak over the second burst (V) at ff_cold, output core extracted. These are the runs of `make restart-sweep`, made before that target existed as three `signoff sim ... restart --at enfall=... --at enlow=...` calls (the sweep, then enlow 7 and 9.9) through a scratch configuration that included signoff/yanpuls.toml and added the restart bench with the same deck and post, on the circuits and record deck of commit ba0728f. The target itself has not been run whole:

| EN low (periods) | EN low (ns) | enfall 16.934 | enfall 19.6 | enfall 37.6 |
|---|---|---|---|---|
| 2 | 61 | 12.50 | 12.46 | 12.16 |
| 4 | 121 | 12.58 | 12.24 | 10.55 |
| 6 | 182 | 10.81 | 10.55 | 8.69 |
| 7 | 212 | 9.67 | 9.48 | 8.67 |
| 8 | 242 | 8.71 | 8.69 | 8.65 |
| 9.9 | 300 | 8.66 | 8.65 | 8.61 |
| 10 | 303 | 8.66 | 8.65 | 8.61 |
| 12 | 364 | 8.61 | 8.61 | 8.57 |
| 16 | 485 | 8.55 | 8.55 | 8.55 |

A burst from rest reads 8.57 V at ff_cold (the burst bench). The same sweep at tt, EN low for 2, 6 and 10 periods, made in the same way:

| EN low (periods) | enfall 16.934 | enfall 19.6 | enfall 37.6 |
|---|---|---|---|
| 2 | 10.29 | 10.29 | 10.22 |
| 6 | 9.02 | 8.75 | 7.37 |
| 10 | 7.36 | 7.36 | 7.33 |

D1 stayed at most 4.29 V, LX1 at least -0.25 V and LX2 at least -0.13 V in every run.

The ring-down runs from the clamp, not from EN falling. After a whole burst the sequencer has clamped 2.15 periods before EN falls, so that column reads like the others shifted by about two periods. A burst cut by EN is therefore the harder case, and the EN fall at the peak Ldc2 current was the worst of the three at every pause. At ff_cold D2 crosses 10 V between 6 and 7 periods (182 and 212 ns). At 0.3 us it is within 0.1 V of a burst from rest in every column, 1.34 V under the rating and three periods past the crossing.

## The row in CI

The en_drop bench keeps its EN fall at the peak Ldc2 current after 13 pulses, raises EN again exactly 0.3 us later, and runs a burst of N = 16. Its re-clamp rows read from EN falling until EN rises again, and the rows restart_gate, restart_drain, restart_lx1, restart_lx2 and restart_pulses read the second burst from its EN rising edge to the end of the run, at every corner. At ff_cold the restart reads D2 8.66 V with N = 16, as with N = 32 in the sweep. The network has rung down to a few percent by pulse 16, and the burst bench holds the later pulses of a burst of 32 at every corner. A second burst of 32 made the bench 3.5 times as long as before at tt (606 against 174 s, the two runs started together with six others running). With N = 16 it takes 2.6 times as long (492 against 192 s, the two started together with nothing else running). In the CI run of commit 6e0e04b its five runs took 62 core-minutes, against 31 to 39 in the CI runs of f03fd6a and 923a688 (the note Sign-off run time).

Figures of `signoff sim signoff/yanpuls.toml en_drop --corner tt,ff_cold,ss_cold,ss_hot,ff_hot --samples 0 -j 5` on the benches and circuits of commit ba0728f, which .ci/run on a clean clone of commit 6e0e04b read again to the last digit that it prints:

| Figure | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| D1 peak over the second burst (V) | 4.11 | 3.77 | 3.82 | 4.31 | 4.29 |
| D2 peak over the second burst (V) | 7.36 | 6.67 | 6.34 | 8.56 | 8.66 |
| LX1 least over the second burst (V) | -0.19 | -0.15 | -0.13 | -0.20 | -0.24 |
| LX2 least over the second burst (V) | -0.044 | -0.037 | -0.041 | -0.057 | -0.067 |
| Fired pulses of the second burst | 16 | 16 | 16 | 16 | 16 |
| Element swing left when EN rises again (V) | 1.32 | 1.14 | 1.03 | 1.48 | 1.61 |

In the run started beside the earlier bench at tt, the re-clamp figures of the first burst match that bench's within 0.3 mV and 0.01 mA (D2 1.2375 against 1.2372 V, D1 2.3925 against 2.3926 V, LX2 -0.1465 against -0.1464 V, Ldc2 19.062 against 19.064 mA at the clamp), and LX1 reads -1.2 mV against -0.7 mV, with TRIG now running through the pause.
