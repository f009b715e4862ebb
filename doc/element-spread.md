# Element spread

The element's motional resistance Rm spreads from element to element over an array and moves with bias. The burst is therefore run with Rm at 1.6, 2.0 and 2.4 kohm at the five corners, and every row of the specification that reads the burst, with the project's rows lx1_reclamp and lx2_reclamp, is judged at its own corners. The rows bound at tt alone (element_peak_tt, burst_power, efficiency_tt) are printed at the other corners and marked "not bound" there.

## Network

The network is the signed-off one. The inductors carry their Q = 30 loss (ωL/30 in series).

| Part | Value |
|---|---|
| Ldc2 | 1.78 uH |
| L0, C0 (series resonator) | 4.0 uH, 6.73 pF |
| L-match inductor | 2.85 uH |
| L-match capacitor | 5.5 pF |

| Rm (kohm) | Load at the drain, linear at 33 MHz (ohm) |
|---|---|
| 1.6 | 280 + j138 |
| 2.0 | 241 + j112 |
| 2.4 | 212 + j97 |

The L-match steps Rm down by 1 + Q², with Q = ωC·Rm about 3.1 at 2 kohm, so the resistance at the drain rises as Rm falls and the element amplitude falls almost in proportion to Rm. At start-up the motional branch carries no current, so the element node sees only its capacitance whatever Rm is. The envelope's overshoot over steady therefore grows as Rm falls, and so does the swing-back that follows near cycle 19.

## Running it

    make element-spread

Rm is the parameter rm of benches/board.sp, 2 kohm by default. The target runs `signoff sim signoff/yanpuls.toml burst` at tt, ss_cold, ss_hot, ff_hot and ff_cold with `--at rm=1600,2000,2400`, three simulations at once, into build/element_spread/runs (run folders CORNER_rm_1600.0 and so on). It then writes build/element_spread/table.md, one table for each Rm with the commit and the changed files of the work tree. The target fails when a bound row is missed or a run left no figure. The exit status of signoff sim is not used, because `--corner` replaces each row's own corners, so signoff also fails burst_power and efficiency_tt away from tt.

The burst deck writes the resistance of its motional branch to burst_rm.txt beside its data, and measure.burst computes the efficiency with that value. The measurement fails when the file is missing or unreadable, when `--rm` is given and disagrees with it, and when signoff's SIGNOFF_RM disagrees with it.

## Results

`make element-spread` ran on commit 7335424 with uncommitted changes, among them the trigger buffer and power-down schematics and the assembly, whose netlists the target rebuilt. At Rm 2.0 and 2.4 kohm every bound row is met at every corner. At Rm 1.6 kohm the wake misses at every corner and the element peak misses at ss_cold and ss_hot. The stretch row efficiency_tt is met at 1.6 and 2.0 kohm and missed at 2.4 kohm.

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
