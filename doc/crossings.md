# Corner crossings

The five sign-off corners pair slow devices with the lowest supplies and high passives, and fast devices with the highest supplies and low passives. The specification's ranges also allow the crossings of those settings, and the pulser is run once at each of them outside CI. signoff/crossings.toml includes signoff/yanpuls.toml and adds six corners, so every bench, block and measurement is that of sign-off.

| Crossing | Devices | Passives | VDDL (V) | VDD1 (V) | VDD2 (V) | Temperature (C) | Aimed at |
|---|---|---|---|---|---|---|---|
| ss_cold_hv | ss | high | 1.98 | 1.4 | 2.4 | 0 | the level shifter flipping the largest VDD2 with weak devices, gate and drain peaks |
| ff_hot_lv | ff | low | 1.62 | 1.2 | 2.0 | 70 | element peak, efficiency and standby with the leakiest devices and the least drive |
| ss_cold_rc_low | ss | low | 1.62 | 1.2 | 2.0 | 0 | element peak, efficiency and wake with the weakest switch, a low R1 and a low MIM shunt |
| ss_hot_rc_low | ss | low | 1.62 | 1.2 | 2.0 | 70 | as above, with the on-resistance of the hot end |
| ff_cold_rc_high | ff | high | 1.98 | 1.4 | 2.4 | 0 | gate and drain peaks with a high R1, which damps D1 least |
| ff_hot_rc_high | ff | high | 1.98 | 1.4 | 2.4 | 70 | as above, and leakage |

## Running

    make crossings

The target builds the netlists, the sequencer and the layout, then runs burst, en_drop, standby, powerup and the core bench at every crossing with one `signoff sim signoff/crossings.toml ... --samples 0 -j 3`. It writes build/crossings/: runs/ (each run's deck, log and post output), sim.log (what signoff printed), tree.txt (the commit and `git status --short` at the start) and table.md.

table.md is made by `python3 -m measure.crossings table`, which reads the figures that each run printed (post.log, and run.log for a deck's own measures) and judges them against the rows of signoff/yanpuls.limits.toml, signoff/yanpuls.toml and signoff/output_core.limits.toml. A run folder that is missing, or a row figure that is missing, not a number or printed twice with different values, is marked in the table and makes the target fail. A missed row fails the target through the exit status of signoff sim. The table is written in every case.

The benches are listed in CROSSING_BENCHES in mk/crossings.mk. The core bench of the drawn output core is defined in signoff/crossings.toml and is judged against the row core_drain_peak.

Rows that bind at tt alone (element_peak_tt, burst_power, efficiency_tt) are printed at the crossings as "not bound". The mismatch row wake_mismatch is left out here, and its run is described in doc/mismatch.md.

## Results

The run below is `make crossings`, started on 2026-12-22 at 20:30 UTC and finished 7 min 55 s later on three cores. The tree was commit 7796654 with only doc/crossings.md and doc/mismatch.md uncommitted. The output core is its drawn layout, extracted, and every other block is the schematic. The rows below the locked ones (lx1_reclamp to lx2_en_drop) are the project's own, from signoff/yanpuls.toml, and core_drain_peak is the row of the drawn core.

| Row | Figure | Limit | ss_cold_hv | ff_hot_lv | ss_cold_rc_low | ss_hot_rc_low | ff_cold_rc_high | ff_hot_rc_high |
|---|---|---|---|---|---|---|---|---|
| element_peak_tt | burst.element_peak_v | at least 5.5 V at tt | 7.822 not bound | 6.749 not bound | 6.657 not bound | 6.607 not bound | 7.912 not bound | 7.863 not bound |
| element_peak | burst.element_peak_v | at least 5.5 V | 7.822 met | 6.749 met | 6.657 met | 6.607 met | 7.912 met | 7.863 met |
| drain_peak | burst.drain_peak_v | at most 10 V | 7.76 met | 7.14 met | 7.141 met | 7.031 met | 7.897 met | 7.813 met |
| gate_peak | burst.gate_peak_v | at most 5.5 V | 5.084 met | 4.165 met | 3.973 met | 4.07 met | 5.122 met | 5.138 met |
| efficiency | burst.efficiency_pct | at least 50 % | 71.14 met | 68.22 met | 67.68 met | 67.06 met | 71.66 met | 71.12 met |
| wake | burst.wake_cycles | at most 10 cycles | 5 met | 5 met | 5 met | 5 met | 19 **missed** | 5 met |
| standby | standby.standby_ua | at most 1 uA | 0.0002332 met | 0.005448 met | 0.0001338 met | 0.0009827 met | 0.0003342 met | 0.006641 met |
| burst_power | burst.supply_power_mw | at most 35 mW at tt | 25.59 not bound | 19.93 not bound | 19.96 not bound | 19.73 not bound | 25.82 not bound | 25.66 not bound |
| powerup | powerup.powerup_ua | at most 1 uA | 0.05012 met | 0.06672 met | 0.04594 met | 0.06266 met | 0.05528 met | 0.06965 met |
| efficiency_tt | burst.efficiency_pct | at least 65 % at tt | 71.14 not bound | 68.22 not bound | 67.68 not bound | 67.06 not bound | 71.66 not bound | 71.12 not bound |
| delay_latest | burst.delay_ns | at most 30.3 ns | 15.44 met (stretch) | 14.64 met (stretch) | 14.67 met (stretch) | 14.66 met (stretch) | 15.43 met (stretch) | 15.44 met (stretch) |
| delay_earliest | burst.delay_ns | at least 0 ns | 15.44 met (stretch) | 14.64 met (stretch) | 14.67 met (stretch) | 14.66 met (stretch) | 15.43 met (stretch) | 15.44 met (stretch) |
| lx1_reclamp | burst.lx1_min_v | at least -0.5 V | -0.04998 met | -0.04831 met | -0.3461 met | -0.04725 met | -0.04652 met | -0.05337 met |
| lx2_reclamp | burst.lx2_min_v | at least -0.5 V | -0.08487 met | -0.1287 met | -0.1216 met | -0.1569 met | -0.07015 met | -0.08667 met |
| lx1_en_drop | en_drop.lx1_min_v | at least -0.5 V | -0.00672 met | -0.01085 met | -0.03203 met | -0.02371 met | -0.002064 met | -0.001599 met |
| lx2_en_drop | en_drop.lx2_min_v | at least -0.5 V | -0.2656 met | -0.3021 met | -0.2677 met | -0.3119 met | -0.2443 met | -0.2921 met |
| core_drain_peak | core.drain_peak_v | at most 10 V | 8 met | 7.317 met | 7.316 met | 7.237 met | 8.137 met | 8.097 met |

Delay spread over these corners: 0.797 ns.

Every row but one is met at every crossing, and no block stops working. Each burst fires all 32 pulses in both its 45 % and its 55 % half.

## Reading

wake misses at ff_cold_rc_high, with 19 cycles in the 45 % burst (5 in the 55 % burst). The element amplitude overshoots to 1.57 times its steady value at cycle 7, because the motional branch of the element builds its current over about 145 ns, and then swings back to 0.897 of steady at cycle 17. The burst counts wake up to the last cycle under 90 % of steady, so that one cycle at 0.897 sets the figure. The same undershoot sits just above 90 % at the other crossings (0.900 at ss_cold_hv, 0.901 at ff_hot_rc_high, 0.919 to 0.926 at the lowest supplies) and at the sign-off corners (0.905 at ss_cold and 0.910 at tt in the runs of this change). A soft start of the output stage would damp the undershoot but would also slow the rise, which now reaches 90 % of steady by the third or fourth cycle only through the overshoot. The case is not mended yet and stands in signoff/pending.

The gate peak follows VDD1 rather than the device corner. The three crossings at VDD1 = 1.4 V reach 5.08 to 5.14 V, and those at 1.2 V reach 3.97 to 4.17 V. The highest, 5.138 V at ff_hot_rc_high, leaves 0.36 V to the 5.5 V row.

The drain peak stays under 7.9 V in the burst and under 8.2 V in the core bench, which starts from the clamped state with full supplies and so has a larger first swing. Standby is highest at the hot crossings, 0.0066 uA at ff_hot_rc_high, and power-up at most 0.070 uA.

The LX clamps hold both LX nodes above -0.35 V at every crossing, in the burst and with EN falling at the peak Ldc2 current (18 to 20 mA). The least, -0.346 V on LX1 at ss_cold_rc_low, is in the burst.

The trigger-to-peak delay splits by supply, from 14.64 to 14.67 ns at the lowest supplies and from 15.43 to 15.44 ns at the highest, a spread of 0.80 ns over the crossings. The stretch bound of 1 ns gates nothing.
