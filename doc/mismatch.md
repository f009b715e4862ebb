# Mismatch at ss_cold

Wake-up under mismatch is bound at ss_cold, where the level shifter's ratioed flip and the header turn-on are weakest. CI runs the row wake_mismatch with 8 samples. A longer record of 30 samples of the burst is kept here, with the trigger-to-peak delay beside the wake.

## Running

    make mismatch-ss-cold

The target runs `signoff sim signoff/yanpuls.toml burst --corner ss_cold --samples 30 -j 3` into build/mismatch_ss_cold/runs. Samples use the kit's mismatch models (MC_MM_SWITCH = 1) with seeds 1 to 30, and the nominal ss_cold burst runs beside them. `python3 -m measure.crossings samples` then reads each sample's printed figures into build/mismatch_ss_cold/table.md. A sample that ran but misses wake_mismatch stays in the statistics and is named, and a sample with no figure makes the target fail.

## Results

The run below is `make mismatch-ss-cold`, started on 2026-12-22 at 22:21 UTC on three cores beside other runs, on commit de5665e with a clean tree (series resonator of 4.0 uH and 6.73 pF). The output core is its drawn layout, extracted, and every other block is the schematic. The standard deviation is that of the 30 samples (n - 1).

| Figure | Nominal | Samples | Mean | Standard deviation | Least | Most |
|---|---|---|---|---|---|---|
| wake_cycles | 6 | 30 | 6 | 0 | 6 | 6 |
| delay_ns | 15.761 | 30 | 15.761 | 0.00503 | 15.749 | 15.770 |

All 30 samples ran and printed their figures. Every sample wakes in 6 cycles, against the row's 10, so no sample fails. The delay moves by 21 ps from the least to the most, which is small against its 0.78 ns spread over the corner crossings (doc/crossings.md), so the delay spread is set by process, supply and temperature rather than by matching.

Wake counts the last cycle whose element amplitude is under 90 % of steady. At this corner the 55 % burst's fifth cycle reaches 0.87 of steady in the nominal run, so the count is 6, and the envelope's swing-back after the start-up overshoot stays at 0.93 of steady or above (note on the wake undershoot). Only the nominal run's envelope was read cycle by cycle, and the samples were judged by their wake count alone.

The same record on commit b433e97, before the series resonator was raised from 2.8 uH to 4.0 uH, gave a wake of 5 cycles in every sample and a delay of 15.678 ns mean with a standard deviation of 0.006 ns.
