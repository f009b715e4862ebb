# Mismatch at ss_cold

Wake-up under mismatch is bound at ss_cold, where the level shifter's ratioed flip and the header turn-on are weakest. CI runs the row wake_mismatch with 8 samples. A longer record of 30 samples of the burst is kept here, with the trigger-to-peak delay beside the wake.

## Running

    make mismatch-ss-cold

The target runs `signoff sim signoff/yanpuls.toml burst --corner ss_cold --samples 30 -j 3` into build/mismatch_ss_cold/runs. Samples use the kit's mismatch models (MC_MM_SWITCH = 1) with seeds 1 to 30, and the nominal ss_cold burst runs beside them. `python3 -m measure.crossings samples` then reads each sample's printed figures into build/mismatch_ss_cold/table.md. A sample that ran but misses wake_mismatch stays in the statistics and is named, and a sample with no figure makes the target fail.

## Results

The run below is `make mismatch-ss-cold`, started on 2026-12-22 at 20:30 UTC and finished 31 min 49 s later on three cores, beside other runs. The tree was commit b433e97 with only doc/crossings.md and doc/mismatch.md uncommitted. The output core is its drawn layout, extracted, and every other block is the schematic. The standard deviation is that of the 30 samples (n - 1).

| Figure | Nominal | Samples | Mean | Standard deviation | Least | Most |
|---|---|---|---|---|---|---|
| wake_cycles | 5 | 30 | 5 | 0 | 5 | 5 |
| delay_ns | 15.676 | 30 | 15.678 | 0.00582 | 15.665 | 15.695 |

All 30 samples ran and printed their figures. Every sample wakes in 5 cycles, against the row's 10, so no sample fails. The delay moves by 30 ps from the least to the most, which is small against its 0.80 ns spread over the corner crossings (doc/crossings.md), so the delay spread is set by process, supply and temperature rather than by matching.

Wake counts the last cycle whose element amplitude is under 90 % of steady, and in the 45 % burst the envelope swings back to about 0.905 of steady at cycle 17 at this corner (note on the wake undershoot). Mismatch did not move that cycle under 0.9 in any sample.
