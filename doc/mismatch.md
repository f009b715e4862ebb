# Mismatch at ss_cold

Wake-up under mismatch is bound at ss_cold, where the level shifter's ratioed flip and the header turn-on are weakest. CI runs the row wake_mismatch with 8 samples. A longer record of 30 samples of the burst is kept here, with the trigger-to-peak delay beside the wake.

## Running

    make mismatch-ss-cold

The target runs `signoff sim signoff/yanpuls.toml burst --corner ss_cold --samples 30 -j 3` into build/mismatch_ss_cold/runs. Samples use the kit's mismatch models (MC_MM_SWITCH = 1) with seeds 1 to 30, and the nominal ss_cold burst runs beside them. `python3 -m measure.crossings samples` then reads each sample's printed figures into build/mismatch_ss_cold/table.md. A sample that ran but misses wake_mismatch stays in the statistics and is named, and a sample with no figure makes the target fail.

## Results

The run below is `make mismatch-ss-cold`, started on 2026-12-22 at 19:48 UTC and finished 14 min 38 s later on three cores. The tree was commit 322b593 with uncommitted changes in measure/burst.py, signoff/yanpuls.toml, signoff/yanpuls.limits.toml, spice/yanpuls.spice, xschem/driver_stage.sch and xschem/output_core.sch, with power_down.sch as committed (before the LX clamp change). Every block is the schematic. The standard deviation is that of the 30 samples (n - 1).

| Figure | Nominal | Samples | Mean | Standard deviation | Least | Most |
|---|---|---|---|---|---|---|
| wake_cycles | 5 | 30 | 5 | 0 | 5 | 5 |
| delay_ns | 15.4 | 30 | 15.403 | 0.00542 | 15.394 | 15.415 |

All 30 samples ran and printed their figures. Every sample wakes in 5 cycles in both the 45 % and the 55 % burst, against the row's 10, so no sample fails. The delay moves by 21 ps from the least to the most, which is small against its 0.85 ns spread over the corner crossings (doc/crossings.md), so the delay spread is set by process, supply and temperature rather than by matching.
