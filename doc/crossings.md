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

The run below is `make crossings`, started on 2026-12-22 at 23:02 UTC and finished about 13 minutes later on five cores, beside other runs. The tree was commit 6505a4b with only documents, the datasheet generator and its tests uncommitted. The output core is its drawn layout, extracted, and every other block is the schematic. The standby and powerup benches hold the sequencer as its routed kit cells, and the other benches hold it in d_cosim. The rows below the locked ones (lx1_reclamp to lx2_en_drop) are the project's own, from signoff/yanpuls.toml, and core_drain_peak is the row of the drawn core.

| Row | Figure | Limit | ss_cold_hv | ff_hot_lv | ss_cold_rc_low | ss_hot_rc_low | ff_cold_rc_high | ff_hot_rc_high |
|---|---|---|---|---|---|---|---|---|
| element_peak_tt | burst.element_peak_v | at least 5.5 V at tt | 7.531 not bound | 6.547 not bound | 6.463 not bound | 6.419 not bound | 7.609 not bound | 7.567 not bound |
| element_peak | burst.element_peak_v | at least 5.5 V | 7.531 met | 6.547 met | 6.463 met | 6.419 met | 7.609 met | 7.567 met |
| drain_peak | burst.drain_peak_v | at most 10 V | 7.565 met | 6.963 met | 6.966 met | 6.87 met | 7.643 met | 7.571 met |
| gate_peak | burst.gate_peak_v | at most 5.5 V | 5.084 met | 4.164 met | 3.973 met | 4.07 met | 5.122 met | 5.139 met |
| efficiency | burst.efficiency_pct | at least 50 % | 68.89 met | 66.46 met | 66.05 met | 65.44 met | 69.29 met | 68.67 met |
| wake | burst.wake_cycles | at most 10 cycles | 5 met | 5 met | 5 met | 5 met | 5 met | 5 met |
| standby | standby.standby_ua | at most 1 uA | 0.001459 met | 0.008141 met | 0.0009217 met | 0.001914 met | 0.001809 met | 0.01119 met |
| burst_power | burst.supply_power_mw | at most 35 mW at tt | 24.68 not bound | 19.19 not bound | 19.2 not bound | 19.01 not bound | 24.91 not bound | 24.77 not bound |
| powerup | powerup.powerup_ua | at most 1 uA | 0.05175 met | 0.07053 met | 0.04809 met | 0.06516 met | 0.05699 met | 0.07401 met |
| efficiency_tt | burst.efficiency_pct | at least 65 % at tt | 68.89 not bound | 66.46 not bound | 66.05 not bound | 65.44 not bound | 69.29 not bound | 68.67 not bound |
| delay_latest | burst.delay_ns | at most 30.3 ns | 15.52 met (stretch) | 14.74 met (stretch) | 14.76 met (stretch) | 14.75 met (stretch) | 15.5 met (stretch) | 15.52 met (stretch) |
| delay_earliest | burst.delay_ns | at least 0 ns | 15.52 met (stretch) | 14.74 met (stretch) | 14.76 met (stretch) | 14.75 met (stretch) | 15.5 met (stretch) | 15.52 met (stretch) |
| lx1_reclamp | burst.lx1_min_v | at least -0.5 V | -0.05 met | -0.0483 met | -0.3457 met | -0.04737 met | -0.04652 met | -0.05336 met |
| lx2_reclamp | burst.lx2_min_v | at least -0.5 V | -0.08099 met | -0.1245 met | -0.1181 met | -0.1527 met | -0.06608 met | -0.08216 met |
| lx1_en_drop | en_drop.lx1_min_v | at least -0.5 V | -0.006594 met | -0.01075 met | -0.03195 met | -0.02361 met | -0.001871 met | -0.001414 met |
| lx2_en_drop | en_drop.lx2_min_v | at least -0.5 V | -0.269 met | -0.3046 met | -0.2708 met | -0.3156 met | -0.2473 met | -0.2956 met |
| core_drain_peak | core.drain_peak_v | at most 10 V | 7.604 met | 6.966 met | 6.98 met | 6.873 met | 7.6 met | 7.549 met |

Delay spread over these corners: 0.781 ns.

The core_drain_peak row is from a later run of the core bench alone, `signoff sim signoff/crossings.toml core --corner` (the six crossings) `--samples 0` on commit fa3eb7f, after the bench was changed to feed the core through the power-down block instead of ideal sources. The same row read 7.055 to 7.904 V on commit 6505a4b.

Every row is met at every crossing, and no block stops working. Each burst fires all 32 pulses in both its 45 % and its 55 % half.

## Reading

Wake is 5 cycles at every crossing. The element amplitude overshoots to 1.45 to 1.48 times its steady value around cycle 8, because the motional branch of the element builds its current over about 145 ns, and then swings back to between 0.923 (ff_cold_rc_high) and 0.943 (ss_hot_rc_low) of steady around cycle 19, read from the 45 % bursts' waveforms. The burst counts wake up to the last cycle under 90 % of steady, so this swing-back sets the count's margin. The first run of the crossings, on commit 7796654 with the series resonator at 2.8 uH and 10.3 pF, gave a swing-back of 0.897 at ff_cold_rc_high and a wake of 19 cycles there. The resonator is now 4.0 uH and 6.73 pF at the same excess reactance, which damps the swing-back and costs about 4 % of element amplitude and 2 points of efficiency. The note on the wake undershoot has the attempt and its figures, and the burst rows above equal those of a run on commit de5665e, which holds only that change.

The gate peak follows VDD1 rather than the device corner. The three crossings at VDD1 = 1.4 V reach 5.08 to 5.14 V, and those at 1.2 V reach 3.97 to 4.16 V. The highest, 5.139 V at ff_hot_rc_high, leaves 0.36 V to the 5.5 V row.

The drain peak stays under 7.7 V in the burst and in the core bench. Efficiency is least at ss_hot_rc_low, 65.4 %. Standby is highest at the hot crossings, 0.011 uA at ff_hot_rc_high with the sequencer's cells, and power-up at most 0.074 uA.

The delay follows the passive corner. High passives give 15.50 to 15.52 ns and low passives 14.74 to 14.76 ns, whatever the supply.
