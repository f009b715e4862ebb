# Wake and element peak over the element's spread

With the element's Rm at 1.6 kohm instead of 2 kohm, the network of commit 1654098 (L0 4.0 uH, C0 6.73 pF, L-match 2.85 uH and 5.5 pF) missed two rows. The runs of the design review's third round read wake_cycles 22 at tt, ss_cold, ss_hot and ff_cold and 21 at ff_hot, and element_peak_v 5.28 V at ss_hot and 5.30 V at ss_cold. Rm 1.8 kohm met every row at tt and ff_cold, and Rm 2.4 kohm met every row at ff_cold with the drain at 8.57 V.

## Efficiency read with the wrong Rm

The first run with Rm as a deck parameter read efficiency_pct 88.2 % at tt with Rm 1.6 kohm, against 67.9 % at 2 kohm. The post still computed the power in Rm as 2 kohm times the mean square of the motional current, so the figure was 2.0/1.6 times too high. The burst deck now writes the resistance of its motional branch to burst_rm.txt, and measure.burst takes Rm from there. It fails when the file is missing or garbled, when --rm disagrees with it, and when signoff's SIGNOFF_RM disagrees with it, which would mean that a .param in the deck overrode the swept value. The run was `signoff sim signoff/yanpuls.toml burst --corner tt --samples 0 --at rm=1600` on the work tree of commit 1654098 with benches/board.sp reading `{rm}`, and it also gave element_peak_v 6.11 V and wake_cycles 22.

Note that signoff writes the `--at` parameter both before and after the deck, so the last `.param rm` in the flattened deck is signoff's. The run folders are named CORNER_rm_1600.0.

## Cause

The L-match presents Rm/(1 + Q²) to the series resonator, with Q = ωC·Rm and C the 7.5 pF of the element's own 2 pF and the match capacitor. Q is 3.1 at 2 kohm, so the load at the drain moves the wrong way with Rm: 280 + j138 ohm at 1.6 kohm, 241 + j112 ohm at 2 kohm and 212 + j97 ohm at 2.4 kohm (linear analysis of benches/board.sp at 33 MHz). The Class E stage delivers about 1.08·VDD²/R, so the element amplitude falls almost in proportion to Rm. At start-up the motional branch carries no current and the element node sees only its capacitance, whatever Rm is, so the overshoot over steady grows as Rm falls, and the swing-back that follows near cycle 19 falls to 0.86 of steady.

## Sweep of the network

An ideal-switch stand-in for the output stage (an ngspice switch of 2.5 ohm with 10.3 pF on the drain, Ldc2 1.78 uH from 2.2 V, the network of benches/board.sp, 40 cycles at 50 % duty) was swept in a scratch Python script that is not kept in the repository. On the network of commit 1654098 it gave a steady drain peak of 7.27 V (7.27 V in the transistor burst at tt), a least swing-back of 0.861 of steady at 1.6 kohm and 0.924 at 2 kohm, and an element amplitude at 1.6 kohm of 0.841 times that at 2 kohm (0.866 in the transistor burst at tt).

Only the total series inductance (L0 plus the match inductor), the series capacitance and the shunt capacitance count, since L0, C0 and the match inductor are in series. In the table, L is the total series inductance, X the reactance of the load at the drain at 2 kohm, amplitude the steady element amplitude over that of the 1654098 network at 2 kohm, and efficiency the power in Rm over the supply power of the stand-in.

| L (uH) | Match C (pF) | X (ohm) | Amplitude at 1.6 kohm | Swing-back at 1.6 kohm | Drain at 2.4 kohm (V) | Efficiency at 2 / 2.4 kohm |
|---|---|---|---|---|---|---|
| 6.85 | 5.5 | 112 | 0.841 | 0.861 | 7.32 | 0.721 / 0.690 |
| 4.5 | 6.5 | 112 | 0.950 | 0.844 | 8.13 | 0.733 / 0.702 |
| 8.0 | 7.0 | 95 | 0.897 | 0.938 | 7.52 | 0.627 / 0.591 |
| 6.85 | 7.0 | 80 | 0.937 | 0.926 | 7.39 | 0.651 / 0.614 |
| 5.5 | 7.5 | 75 | 1.002 | 0.920 | 7.63 | 0.662 / 0.625 |
| 6.2 | 7.5 | 95 | 0.968 | 0.925 | 7.95 | 0.647 / 0.611 |
| 6.2 | 7.5 | 75 | 0.979 | 0.931 | 7.53 | 0.644 / 0.607 |

A larger match capacitor lowers the resistance at the drain, which raises the drive, and its stored energy damps the swing-back. A longer series inductance damps it too, but costs its Q = 30 loss. Both cost efficiency, because the current in the series inductors grows. A lower X raises the drive and lowers the drain peak, but the drain no longer falls to zero before M2 turns on. A shorter L alone (4.5 uH) raises the drive but deepens the swing-back.

## Attempt 1: match capacitor 7.5 pF, L0 3.35 uH, C0 6.63 pF

The last row of the sweep: L0 3.35 uH (6.2 uH in series with the match inductor), C0 6.63 pF for X = 75 ohm at 2 kohm, and the match capacitor 7.5 pF. The drain then sees 195 + j88 ohm at 1.6 kohm, 167 + j75 ohm at 2 kohm and 148 + j68 ohm at 2.4 kohm. Runs of `signoff sim signoff/yanpuls.toml burst --corner CORNER --samples 0 --at rm=RM` on the work tree of commit 1654098:

| Case | element_peak_v | drain_peak_v | gate_peak_v | efficiency_pct | wake_cycles | drain_at_turn_on_v |
|---|---|---|---|---|---|---|
| tt, Rm 1.6 kohm | 6.50 | 7.33 | 4.65 | 63.5 | 5 | 2.06 |
| ss_hot, Rm 1.6 kohm | 5.70 | 6.23 | 4.24 | 63.5 | 6 | 1.59 |
| ff_cold, Rm 2.4 kohm | 8.90 | 8.63 | 4.91 | 52.5 | 6 | 3.86 |

The wake is mended and the element peak at ss_hot has 0.20 V over its limit. The transistors gain less drive than the stand-in (6.3 % at tt against 16 %), and the efficiency at Rm 2.4 kohm and ff_cold keeps only 2.5 points over its limit, because the drain sits 3.9 V above ground when M2 turns on.

`make element-spread ELEMENT_SPREAD_BUILD=/tmp/runs/spread/es1` then ran the burst at the five corners with Rm at 1.6, 2.0 and 2.4 kohm on the same network, on commit 1654098 with uncommitted changes (the network, the Rm parameter, and the missing-trigger watchdog in the assembly). Every bound row was met in all 15 runs. The least figures against their limits were:

| Figure | Worst case | Value | Limit |
|---|---|---|---|
| element_peak_v | ss_hot, Rm 1.6 kohm | 5.70 V | at least 5.5 V |
| wake_cycles | several | 6 | at most 10 |
| drain_peak_v | ff_cold, Rm 2.4 kohm | 8.63 V | at most 10 V |
| gate_peak_v | ff_hot | 4.94 V | at most 5.5 V |
| efficiency_pct | ff_hot, Rm 2.4 kohm | 52.0 % | at least 50 % |
| efficiency_pct at tt, Rm 2 kohm | tt | 58.0 % | at least 65 % (stretch) |
| supply_power_mw at tt, Rm 2 kohm | tt | 29.7 mW | at most 35 mW |

The stretch row on efficiency at tt, met at 67.9 % with the replaced network, is now missed. In the sweep every network that held the swing-back above 0.92 of steady at 1.6 kohm cost 6 to 9 points of efficiency at 2 kohm against the replaced network, so no choice of these three parts keeps it.

The larger drive also raises the Ldc2 current that the LX2 clamp takes when EN falls. `signoff sim signoff/yanpuls.toml en_drop --corner CORNER --samples 0` on the same tree, at the nominal element:

| Corner | choke2_at_clamp_ma | lx2_min_v | lx1_min_v |
|---|---|---|---|
| ff_cold | 27.1 | -0.34 | -0.009 |
| ff_hot | 26.9 | -0.40 | -0.009 |
| ss_hot | 20.9 | -0.37 | -0.018 |

The rows lx1_en_drop and lx2_en_drop are met, with LX2 about 0.07 V lower than the -0.28 to -0.33 V signed off on the replaced network. The bench drops EN at a time chosen on the replaced network, and was not run with Rm moved.

The drawn core's own bench reads the same network. `signoff sim signoff/output_core.toml core --corner ff_cold --samples 0` on the same tree gave core_drain_peak 8.61 V (limit 10 V), against 8.56 V signed off on the replaced network.


## Attempt 2: shorter series inductance, match capacitor 7.5 pF, Ldc2 2.1 uH

Attempt 1 lost its efficiency in the Q = 30 loss of 6.2 uH of series inductance at a drain resistance of 167 ohm. Attempt 2 kept the larger match capacitor for its damping and drive, and cut the total series inductance to 4.5 uH (L0 1.65 uH, C0 13.78 pF, match inductor 2.85 uH), with X at 100 ohm at 2 kohm. The load at the drain is 183 + j113 ohm at 1.6 kohm, 155 + j100 ohm at 2 kohm and 136 + j93 ohm at 2.4 kohm. Ldc2 went from 1.78 to 2.1 uH, which lowered the start-up drain peak in the sweep.

Candidates came from two scratch tools that are not kept in the repository. The first is a new ideal-switch stand-in in ngspice (2.5 ohm switch with a diode to VSS, 10.3 pF on the drain, Ldc2 from 2.2 V, the network of benches/board.sp, 32 pulses at 50 % duty), swept over total series inductance, match capacitor, X and Ldc2. On the network of commit 1654098 it read a least swing-back of 0.845 at 1.6 kohm. The second runs the smooth-switch model's chain (the Chain class of the model bench, trigger buffer to board) with the network as .param lines after board.sp, from the parameters of `signoff sim signoff/yanpuls.toml model --corner CORNER --samples 0` at tt, ss_hot and ff_cold. At Rm 1.6 kohm on the signed-off network the model chain read 5.36 V at ss_hot and a swing-back of 0.873 near cycle 17, against 5.28 V and 0.86 from the burst.

At 45 % duty the model chain gave 6.08 V at ss_hot and Rm 1.6 kohm with a swing-back of 0.914, 65.7 % at tt and 2 kohm, and a drain peak of 9.50 V at ff_cold and 2.4 kohm. The bursts, on commit 7335424 with the network set by `--at`:

    signoff sim signoff/yanpuls.toml burst --corner CORNER --samples 0 --at rm=RM \
      --at lres=1.65e-6 --at cres=13.78e-12 --at cmatch=7.5e-12 --at lchoke2=2.1e-6

| Case | element_peak_v | drain_peak_v | gate_peak_v | efficiency_pct | wake_cycles | supply_power_mw | drain_at_turn_on_v |
|---|---|---|---|---|---|---|---|
| tt, Rm 2 kohm | 7.72 | 8.11 | 4.65 | 63.2 | 5 | 28.9 | 2.13 |
| ss_hot, Rm 1.6 kohm | 5.87 | 6.74 | 4.24 | 67.8 | 5 | 19.3 | 1.29 |
| ff_cold, Rm 2.4 kohm | 9.46 | 9.58 | 4.91 | 58.0 | 5 | 41.5 | 3.34 |

Wake and the element peak are mended, but efficiency_tt misses at 63.2 %. The 45 % burst at tt reads 65.8 % with 0.37 V on the drain at M2 turn-on, and the 55 % burst 63.2 % with 2.13 V. The longer TRIG high time delays the M2 turn-on, and at 155 ohm ωCp2·R is 0.33, well under the finite-feed 0.456, so the drain has already swung back up when M2 closes. The model chain at 55 % duty read 63.1 % at tt, in agreement with the burst, so every later candidate was judged at both duties.

## Attempt 3: more excess reactance, Ldc2 2.6 uH

A larger X moves the turn-on of M2 toward zero volts at 55 % duty. It also raises the reactance that the drain sees before the motional current has built up, which lowers the start-up overshoot. Its cost is the drain peak. The model chain, at 55 % duty for tt and ss_hot and 45 % for ff_cold (the duty that gave the higher drain peak), read:

| L total (uH) | Match C (pF) | X at 2 kohm (ohm) | Ldc2 (uH) | Efficiency, tt, 2 kohm (%) | Element, ss_hot, 1.6 kohm (V) | Swing-back, ss_hot, 1.6 kohm | Drain, ff_cold, 2.4 kohm (V) |
|---|---|---|---|---|---|---|---|
| 4.5 | 7.5 | 100 | 2.1 | 63.1 | | | 9.50 |
| 4.5 | 6.5 | 180 | 2.4 | 71.2 | 5.32 | 0.873 | 10.45 |
| 4.0 | 7.0 | 140 | 2.4 | 69.1 | 5.70 | 0.889 | 10.22 |
| 5.0 | 6.5 | 160 | 2.4 | 69.3 | 5.26 | 0.870 | 9.84 |
| 4.0 | 7.5 | 120 | 2.4 | 66.0 | 5.81 | 0.921 | 10.01 |
| 4.0 | 7.5 | 120 | 2.6 | 66.1 | 5.70 | 0.915 | 9.74 |

A smaller match capacitor buys efficiency but loses the swing-back at 1.6 kohm, and the larger X that keeps it raises the drain peak past 10 V. Attempt 3 is the last row: L0 1.15 uH, C0 21.3 pF, the match inductor 2.85 uH, the match capacitor 7.5 pF and Ldc2 2.6 uH. The load at the drain is 179 + j133 ohm at 1.6 kohm, 152 + j120 ohm at 2 kohm and 132 + j113 ohm at 2.4 kohm.

With that network in benches/board.sp, `make element-spread` ran on commit 7335424 with uncommitted changes (the network, and signoff/yanpuls.toml). It was stopped after the nine runs at tt, ss_cold and ss_hot, since two of them had already missed, so the fast corners were not run on this network.

| Case | element_peak_v | drain_peak_v | gate_peak_v | efficiency_pct | wake_cycles | supply_power_mw |
|---|---|---|---|---|---|---|
| tt, Rm 1.6 kohm | 6.52 | 8.25 | 4.65 | 70.1 | 5 | 22.5 |
| tt, Rm 2 kohm | 7.63 | 8.30 | 4.65 | 66.2 | 5 | 25.9 |
| tt, Rm 2.4 kohm | 8.59 | 8.33 | 4.65 | 62.4 | 5 | 28.8 |
| ss_cold, Rm 1.6 kohm | 5.72 | 6.93 | 4.14 | 70.3 | 21 | 17.5 |
| ss_cold, Rm 2 kohm | 6.73 | 6.97 | 4.14 | 66.7 | 5 | 20.1 |
| ss_cold, Rm 2.4 kohm | 7.62 | 7.03 | 4.14 | 63.3 | 6 | 22.4 |
| ss_hot, Rm 1.6 kohm | 5.69 | 6.80 | 4.25 | 69.7 | 21 | 17.4 |
| ss_hot, Rm 2 kohm | 6.69 | 6.84 | 4.25 | 66.1 | 5 | 19.9 |
| ss_hot, Rm 2.4 kohm | 7.56 | 6.88 | 4.25 | 62.6 | 6 | 22.1 |

The efficiency at tt and 2 kohm is back over the stretch limit (66.2 %, 67.5 % in the 45 % burst), and the element peak at the slow corners with Rm 1.6 kohm has 0.19 V of margin. The wake misses at ss_cold and ss_hot with Rm 1.6 kohm, at 21 cycles, in the 45 % burst alone (the 55 % burst reads 5). The envelope of the 45 % burst at ss_cold overshoots to 1.66 times steady and swings back to 0.893 of steady at cycle 19, against 0.910 in the 55 % burst and 0.902 in the 45 % burst at tt. The model chain that chose the network had judged the swing-back at 55 % duty only, where it read 0.915 at ss_hot.

## Where the three attempts leave the network

Every network tried trades the same three figures against each other. The wake at Rm 1.6 kohm needs the match capacitor at 7.5 pF or more, or a longer series inductance, to damp the swing-back. The efficiency at tt needs a short series inductance and enough excess reactance for zero-voltage turn-on at 55 % duty. Excess reactance beyond about 120 ohm, or less Ldc2, then lifts the start-up drain peak at ff_cold and 2.4 kohm past 10 V. Attempts 2 and 3 each missed one row by a small amount (efficiency_tt 63.2 %, a swing-back of 0.893 against 0.9), and in the model chains every network with more efficiency than attempt 3 lost the swing-back or the drain peak.

The signed-off network stays in benches/board.sp. The driver stage was not changed in any attempt, because the slow-corner element peak was met in attempts 1 to 3 without it and the misses were in the efficiency and the wake.

The signed-off network was then run once more by `make element-spread` on commit 7335424 with uncommitted changes (among them the trigger buffer and power-down schematics). Its tables are in the document "Element spread", section "Results": wake 21 to 22 cycles at every corner and the element peak at 5.28 V (ss_hot) and 5.30 V (ss_cold) with Rm 1.6 kohm, every bound row met at 2.0 and 2.4 kohm.

## Drain margin with the motional resonance 2.6 % high

With Cm at 0.153 pF the motional branch carries -1457 ohm of reactance at 33 MHz, and the load at the drain moves from 241 + j112 ohm to 146 + j164 ohm at Rm 2.0 kohm and 145 + j146 ohm at Rm 2.4 kohm (linear analysis of benches/board.sp). The drain peak is then set by the steady swing, about 4.1 times VDD2 at ff_cold, with 0.2 V more where the envelope settles near cycle 16 of the 45 % burst.

The transistor bursts on commit dc9a168 read 9.857 V at ff_cold with Rm 2.4 kohm (`make element-spread`, first group) and 9.998 V at ff_cold with Rm 2.0 kohm (`signoff sim build/element_spread/element_spread.toml burst --corner ff_cold --samples 0 -j 1 --at cm=1.53e-13 --at rm=2000`). Both meet the 10 V row, so the network was not changed. The lower Rm is the worse case, because its excess reactance at the drain is the larger (1.12 times the resistance against 1.0).

The chain of the model bench on transistors reproduces these bursts to within 3 mV of drain peak and takes under a minute a run, against about 40 minutes for a burst, so it serves as the screen for the drain. It was run by a scratch script that is not kept in the repository, with the corner's header and cells taken from the burst runs above and the network as .param lines after benches/board.sp. With Ldc2 at 2.0 uH instead of 1.78 uH it read:

| Case | Ldc2 1.78 uH | Ldc2 2.0 uH |
|---|---|---|
| Drain peak, ff_cold, Rm 2.0 kohm, Cm 0.153 pF, 45 % (V) | 9.998 | 9.614 |
| Drain peak, ff_cold, Rm 2.0 kohm, nominal Cm, 45 % (V) | 8.563 | 8.182 |
| Element amplitude, ss_hot, Rm 1.6 kohm, 45 % (V) | 5.370 | 5.227 |
| Element amplitude, ss_hot, Rm 2.0 kohm, 45 % (V) | 6.401 | 6.237 |
| Efficiency, ss_hot, Rm 2.0 kohm, 45 % (%) | 67.6 | 67.5 |
| Efficiency, tt, Rm 2.0 kohm, 55 % (%) | no figure | 68.2 |

The chain at tt and 1.78 uH stopped on a repeated time point in its data file and was not rerun. A larger Ldc2 is the lever if the drain row needs margin, at a cost of about 0.15 V of element amplitude at ss_hot, which deepens the miss of the element peak at Rm 1.6 kohm. It was not run as a burst, nor on en_drop, trig_stuck_high, trig_stuck_low or the drawn core's bench, which all read Ldc2.

## Run time of the burst

On commit dc9a168 a burst took 39 to 43 minutes of wall time at tt, ff_hot and ff_cold, about 34 minutes of one core, with three runs side by side on a shared machine. Both slow-corner runs of the first group were stopped by the 45 minute time-out of patience 3. The bench's own time-out is 15 minutes. make element-spread now runs its bursts with patience 6.
