# Element spread

The element's motional resistance Rm spreads from element to element over an array and moves with bias, and its motional capacitance Cm moves the motional resonance away from the 33 MHz drive. The burst is run at the five corners in six cases of the element, and every row of the specification that reads the burst, with the project's rows lx1_reclamp and lx2_reclamp, is judged at its own corners. The rows bound at tt alone (element_peak_tt, burst_power, efficiency_tt) are printed at the other corners and marked "not bound" there.

| Case | Rm (kohm) | Cm (pF) | Motional reactance at 33 MHz (ohm) | Load at the drain, linear at 33 MHz (ohm) |
|---|---|---|---|---|
| nominal | 2.0 | 0.161 | +109 | 241 + j112 |
| low Rm | 1.6 | 0.161 | +109 | 280 + j138 |
| high Rm | 2.4 | 0.161 | +109 | 212 + j97 |
| resonance 2.6 % high | 2.0 | 0.153 | -1457 | 146 + j164 |
| resonance 2.4 % low | 2.0 | 0.169 | +1527 | 221 - j16 |
| high Rm, resonance high | 2.4 | 0.153 | -1457 | 145 + j146 |

## Network

The network is the signed-off one. The inductors carry their Q = 30 loss (ωL/30 in series).

| Part | Value |
|---|---|
| Ldc2 | 1.78 uH |
| L0, C0 (series resonator) | 4.0 uH, 6.73 pF |
| L-match inductor | 2.85 uH |
| L-match capacitor | 5.5 pF |

The L-match steps Rm down by 1 + Q², with Q = ωC·Rm about 3.1 at 2 kohm, so the resistance at the drain rises as Rm falls and the element amplitude falls almost in proportion to Rm. At start-up the motional branch carries no current, so the element node sees only its capacitance whatever Rm is. The envelope's overshoot over steady therefore grows as Rm falls, and so does the swing-back that follows near cycle 19.

The motional inductance of 145 uH has a reactance of 30 kohm at 33 MHz, so a shift of Cm by 5 % puts about 1.5 kohm of reactance in series with Rm. A network of nearly lossless parts keeps the size of that change relative to Rm, so no choice of its parts can narrow the spread of the load at the drain. With Cm at 0.153 pF the excess reactance at the drain rises to 1.1 times its resistance (0.47 at nominal), the drain peak rises, and in the 45 % burst the drain swings down to ground before M2 turns on. With Cm at 0.169 pF the excess reactance is about zero, the drain is still high when M2 turns on, and the efficiency falls.

## Running it

    make element-spread

Rm and Cm are the parameters rm and cm of benches/board.sp. The target writes a configuration into its build folder (build/element_spread/element_spread.toml) that includes signoff/yanpuls.toml and sets patience, and runs `signoff sim` with it on the burst bench at the five corners, three simulations at once, one run for each group of cases: the high-Rm case with the high resonance first, then the two values of Cm at 2 kohm, then the three values of Rm. The fast corners run first in each group, because the drain is sized there. It then writes build/element_spread/table.md with one table for each case, the worst bound corner of each case, the commit and the changed files of the work tree. The target fails when a bound row is missed or a run left no figure. The exit status of signoff sim is not used, because `--corner` replaces each row's own corners, so signoff also fails burst_power and efficiency_tt away from tt.

Note that one burst takes far longer than the bench's 15 minute time-out. On commit dc9a168 a burst took 39 to 43 minutes of wall time at tt, ff_hot and ff_cold (about 34 minutes of one core), and the two runs at ss_hot and ss_cold were stopped by the 45 minute time-out of patience 3. The target therefore sets patience 6, and the whole record of 30 bursts takes about seven hours with three runs at once.

The burst deck writes the resistance and capacitance of its motional branch to burst_rm.txt and burst_cm.txt beside its data. measure.burst computes the efficiency with that resistance, and fails when either file is missing or unreadable, or disagrees with `--rm` or with the value that signoff swept.

## Results

The record of commit dc9a168 is incomplete. `make element-spread ELEMENT_SPREAD_JOBS=3` (patience 3) ran the first group, where the bursts at tt, ff_hot and ff_cold finished and those at ss_hot and ss_cold timed out. It was then stopped, and the drain's other sizing case was run alone with the configuration that the target had written:

    signoff sim build/element_spread/element_spread.toml burst --corner ff_cold --samples 0 -j 1 --at cm=1.53e-13 --at rm=2000

The other cases of Cm, the three cases of Rm and the slow corners were not run on this tree. Every figure below is from the transistor burst with the drawn output core extracted.

| Figure | Limit | Rm 2.4 kohm, Cm 0.153 pF, tt | ff_hot | ff_cold | Rm 2.0 kohm, Cm 0.153 pF, ff_cold |
|---|---|---|---|---|---|
| Element peak (V) | at least 5.5 | 9.36 | 10.16 | 10.29 | 9.70 |
| Drain peak (V) | at most 10.0 | 8.44 | 9.74 | 9.857 | 9.998 |
| Gate peak (V) | at most 5.5 | 4.64 | 4.92 | 4.90 | 4.90 |
| Efficiency (%) | at least 50 | 54.6 | 53.9 | 54.5 | 55.1 |
| Wake (cycles) | at most 10 | 6 | 6 | 6 | 6 |
| Burst power at tt (mW) | at most 35 at tt | 27.0 | not bound | not bound | not bound |
| Efficiency at tt (%) | at least 65 at tt (stretch) | 54.6, missed | not bound | not bound | not bound |
| LX1 least after re-clamp (V) | at least -0.5 (own row) | -0.043 | -0.050 | -0.043 | -0.043 |
| LX2 least after re-clamp (V) | at least -0.5 (own row) | -0.080 | -0.085 | -0.068 | -0.066 |

| Case | Worst element peak | Worst drain peak | Worst gate peak | Worst efficiency | Worst wake |
|---|---|---|---|---|---|
| Rm 2.4 kohm, Cm 0.153 pF (tt, ff_hot, ff_cold) | 9.36 V at tt | 9.857 V at ff_cold | 4.92 V at ff_hot | 53.9 % at ff_hot | 6 at tt |
| Rm 2.0 kohm, Cm 0.153 pF (ff_cold) | 9.70 V | 9.998 V | 4.90 V | 55.1 % | 6 |

The drain row holds in both sizing cases, by 1.7 mV at Rm 2.0 kohm. The peak falls in the 45 % burst, 0.2 V over its steady value near cycle 16 as the envelope settles, and the 55 % burst reads 9.80 V. The lower Rm gives the higher drain peak, because it moves the load at the drain furthest toward a high excess reactance. The stretch row efficiency_tt misses with the high resonance (54.6 % at tt), because the resistance at the drain falls to 146 ohm and the larger current loses more in the series inductors.

### Transistor chain at the cases not run

The chain of the model bench on transistors (trigger buffer, driver stage, extracted output core, power-down block and benches/board.sp, 32 pulses from the clamped state, without the TRIG gate, the watchdog and the sequencer) was run by a scratch script that is not kept in the repository, with the Chain class of the model bench and the corner's models and cells of the runs above. A run took under a minute of one core. It agrees with the burst at ff_cold: 9.860 V against 9.857 V at Rm 2.4 kohm and 9.998 V against 9.998 V at Rm 2.0 kohm in the 45 % burst, with the element amplitude within 0.2 % and the efficiency within 0.03 points. It gives no wake figure. At Rm 2.0 kohm:

| Case | Corner | Duty (%) | Element amplitude (V) | Drain peak (V) | Efficiency (%) |
|---|---|---|---|---|---|
| Cm 0.153 pF | ff_hot | 45 | 9.66 | 9.89 | 54.6 |
| Cm 0.153 pF | ff_hot | 55 | 9.55 | 9.68 | 54.5 |
| Cm 0.169 pF | ff_cold | 45 | 10.33 | 7.93 | 62.8 |
| Cm 0.169 pF | ff_cold | 55 | 8.82 | 7.82 | 58.9 |
| Cm 0.169 pF | tt | 55 | 7.94 | 6.69 | 58.4 |
| Cm 0.169 pF | ss_hot | 45 | 7.99 | 6.20 | 59.5 |

With Cm 0.169 pF the drain has more than 2 V of margin and the element peak more than 2 V, and the stretch row efficiency_tt would miss at 58.4 %.

## Earlier record at the nominal Cm

`make element-spread` ran the three values of Rm at the nominal Cm on commit 7335424 with uncommitted changes, among them the trigger buffer and power-down schematics and the assembly, whose netlists the target rebuilt. At Rm 2.0 and 2.4 kohm every bound row is met at every corner. At Rm 1.6 kohm the wake misses at every corner and the element peak misses at ss_cold and ss_hot. The stretch row efficiency_tt is met at 1.6 and 2.0 kohm and missed at 2.4 kohm.

| Figure | Limit | Rm 1.6 kohm | Rm 2.0 kohm | Rm 2.4 kohm |
|---|---|---|---|---|
| Element peak, least (V) | at least 5.5 | 5.28 (ss_hot), missed | 6.15 (ss_hot) | 6.91 (ss_hot) |
| Drain peak, most (V) | at most 10.0 | 8.56 (ff_cold) | 8.56 (ff_cold) | 8.57 (ff_cold) |
| Gate peak, most (V) | at most 5.5 | 4.94 (ff_hot) | 4.94 (ff_hot) | 4.94 (ff_hot) |
| Efficiency, least (%) | at least 50 | 69.8 (ss_hot) | 67.2 (ff_hot) | 63.5 (ff_hot) |
| Wake, most (cycles) | at most 10 | 22, missed | 6 | 6 |
| Burst power at tt (mW) | at most 35 at tt | 19.1 | 21.9 | 24.5 |
| Efficiency at tt (%) | at least 65 at tt (stretch) | 70.6 | 68.0 | 64.4, missed |
| LX1 least after re-clamp (V) | at least -0.5 (own row) | -0.051 (ff_hot) | -0.051 (ff_hot) | -0.051 (ff_hot) |
| LX2 least after re-clamp (V) | at least -0.5 (own row) | -0.060 (ss_hot) | -0.067 (ss_hot) | -0.073 (ss_hot) |

The misses at Rm 1.6 kohm, at each corner:

| Figure | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| Element peak (V) | 6.12 | 5.30 | 5.28 | 6.96 | 7.01 |
| Wake (cycles) | 22 | 22 | 22 | 21 | 22 |
| Envelope overshoot over steady, 45 % burst | 1.69 | 1.72 | 1.70 | 1.67 | 1.68 |
| Least envelope after cycle 8 over steady, 45 % burst | 0.872 | 0.868 | 0.872 | 0.875 | 0.870 |

The envelope figures were read from the run's burst waveforms. The least point falls at cycle 18 or 19 in every burst, and the 55 % burst swings back less (0.918 to 0.944 of steady), so the wake is set by the 45 % burst. At Rm 2 kohm the least envelope at ss_hot is 0.935 of steady.

The element peak at Rm 1.6 kohm falls 0.22 V short at ss_hot, because the amplitude follows Rm (5.28, 6.15 and 6.91 V at ss_hot). The efficiency falls as Rm rises, since the lower resistance at the drain carries more current through the series inductors and their Q = 30 loss, which is why efficiency_tt misses at 2.4 kohm (64.4 %).

## Attempts at a wider network

Three networks were tried for a design that holds every row met at 2 kohm, the stretch row efficiency_tt included, and every bound row at 1.6 and 2.4 kohm. None met all of them, so the signed-off network stays. Each attempt, with its figures and commands, is in the design notes "Wake and element peak over the element's spread", sections "Attempt 1" to "Attempt 3".

| Attempt | Network (L0, C0, match capacitor, Ldc2) | Met | Missed |
|---|---|---|---|
| 1 | 3.35 uH, 6.63 pF, 7.5 pF, 1.78 uH | every bound row at the three Rm, 5.70 V least element peak | efficiency_tt, 58.0 % at 2 kohm |
| 2 | 1.65 uH, 13.78 pF, 7.5 pF, 2.1 uH | wake 5 and 5.87 V at ss_hot with Rm 1.6 kohm, drain 9.58 V at ff_cold with Rm 2.4 kohm | efficiency_tt, 63.2 % at 2 kohm (65.8 % in the 45 % burst, 63.2 % in the 55 % burst) |
| 3 | 1.15 uH, 21.3 pF, 7.5 pF, 2.6 uH | efficiency_tt 66.2 %, 5.69 V least element peak at Rm 1.6 kohm | wake, 21 cycles at ss_cold and ss_hot with Rm 1.6 kohm (swing-back 0.893 of steady in the 45 % burst at ss_cold) |

Attempt 2 was run at three cases, and attempt 3 at tt, ss_cold and ss_hot with the three Rm values. Neither was run at the other corners.

The three attempts trade the same figures. Damping the swing-back at 1.6 kohm needs a match capacitor of about 7.5 pF or a longer series inductance. The efficiency at tt needs a short series inductance and enough excess reactance for M2 to turn on near zero volts at 55 % trigger duty. More excess reactance, or less Ldc2, then raises the start-up drain peak at ff_cold with Rm 2.4 kohm past 10 V.
